module sorli_trim (clk,
    rst_n,
    tx_d);
 input clk;
 input rst_n;
 output tx_d;

 wire _000_;
 wire net1;

 sg13g2_dfrbpq_1 \state[0]$_DFF_NN0_  (.CLK(net1),
    .D(_000_),
    .Q(tx_d),
    .RESET_B(rst_n));
 sg13g2_inv_1 _254__61 (.A(clk),
    .Y(net1));
 sg13g2_nand2_1 _184_ (.A(tx_d),
    .B(rst_n),
    .Y(_000_));
 // a second inverter
 sg13g2_inv_1 _283_ (.A(tx_d),
    .Y());
endmodule
