/* three cells of the typical library, leakage in pW */
library (flow_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  default_cell_leakage_power : 0;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    leakage_power () {
      value : 82.469;
      when : "A&!Y";
    }
    leakage_power () {
      value : 43.5374;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 97,5;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("sg13g2_dfrbpq_1") {
    area : 48.9888;
    cell_leakage_power : 510.516;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
