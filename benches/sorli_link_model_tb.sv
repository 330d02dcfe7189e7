// SORLI link model testbench
`timescale 1ns / 1ps

module sorli_link_model_tb;

    localparam int  MAX_BITS  = 512;

    // The link stimulus ramps EN over 2 ns from its start and TXD over 2 ns from 5 ns after each
    // bit start. Each logic input switches at the middle of its ramp.
    localparam real EN_RAMP_NS = 1.0;
    localparam real LAUNCH_NS  = 6.0;

    logic       en = 1'b0;
    logic [2:0] code = 3'd5;
    logic       txclk = 1'b0;
    logic       txd = 1'b0;
    logic       rxclk;
    logic       rxd;

    sorli_link_model dut (.*);

    real period_ns;
    real enable_ns;
    real lead_ns;
    int  prbs_bits;
    int  code_value;
    real offset_value;
    int  lead_bits;
    int  total_bits;
    bit  bits [0:MAX_BITS-1];
    real end_ns;

    // Write RXCLK and RXD as a record that scripts/score_link.tcl reads, with two rows at each
    // change (the levels before it and after it) and the supply in the last column
    int   record = 0;
    logic rxclk_before = 1'b0;
    logic rxd_before = 1'b0;

    task automatic write_levels(logic clock, logic data);
        $fdisplay(record, "%.9e %.4f %.4f %.4f", $realtime * 1e-9, clock ? dut.vdd : 0.0,
                  data ? dut.vdd : 0.0, dut.vdd);
    endtask

    always @(rxclk or rxd) begin
        if (record != 0) begin
            write_levels(rxclk_before, rxd_before);
            write_levels(rxclk === 1'b1, rxd === 1'b1);
        end
        rxclk_before = rxclk === 1'b1;
        rxd_before = rxd === 1'b1;
    end

    // Build the burst as scripts/pattern.tcl does: an alternating lead-in from 0, then PRBS7
    // (x^7 + x^6 + 1) from the all-ones state
    task automatic build_bits();
        logic [6:0] state = 7'h7f;
        bit next;
        lead_bits = $rtoi(lead_ns / period_ns + 0.5);
        total_bits = lead_bits + prbs_bits;
        if (total_bits > MAX_BITS) $fatal(1, "sorli_link_model_tb: more than %0d bits", MAX_BITS);
        for (int i = 0; i < lead_bits; i++) bits[i] = i % 2;
        for (int i = 0; i < prbs_bits; i++) begin
            next = state[6] ^ state[5];
            bits[lead_bits + i] = next;
            state = {state[5:0], next};
        end
    endtask

    // drive EN, TXCLK and TXD
    task automatic drive_enable();
        #(enable_ns + EN_RAMP_NS) en = 1'b1;
    endtask

    task automatic drive_clock();
        for (int i = 0; i <= total_bits; i++) begin
            #(enable_ns + (i + 0.5) * period_ns - $realtime) txclk = 1'b1;
            #(enable_ns + (i + 1) * period_ns - $realtime) txclk = 1'b0;
        end
    endtask

    task automatic drive_data();
        for (int i = 0; i < total_bits; i++) begin
            if (bits[i] != txd) #(enable_ns + i * period_ns + LAUNCH_NS - $realtime) txd = bits[i];
        end
    endtask

    // Write time, VSW and both pin voltages every 10 ns
    task automatic write_wave(string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "sorli_link_model_tb: cannot write %s", path);
        $fdisplay(file, "time vsw clk_pin dat_pin");
        while ($realtime < end_ns) begin
            $fdisplay(file, "%.6e %.6e %.6e %.6e", $realtime * 1e-9, dut.vsw, dut.clk_pin, dut.dat_pin);
            #10;
        end
        $fclose(file);
    endtask

    initial begin
        real energy_start, energy_end, vsw_end;
        string wave, path;

        // options, every one given by the model bench from the link stimulus
        if (!$value$plusargs("period_ns=%f", period_ns) || period_ns <= 0.0)
            $fatal(1, "sorli_link_model_tb: +period_ns= must be given and positive");
        if (!$value$plusargs("enable_ns=%f", enable_ns) || enable_ns <= 0.0)
            $fatal(1, "sorli_link_model_tb: +enable_ns= must be given and positive");
        if (!$value$plusargs("lead_ns=%f", lead_ns) || lead_ns < 0.0)
            $fatal(1, "sorli_link_model_tb: +lead_ns= must be given and not negative");
        if (!$value$plusargs("prbs_bits=%d", prbs_bits) || prbs_bits <= 0)
            $fatal(1, "sorli_link_model_tb: +prbs_bits= must be given and positive");
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 7)
            $fatal(1, "sorli_link_model_tb: +code= must be given, 0 to 7");
        if (!$value$plusargs("edges=%s", path))
            $fatal(1, "sorli_link_model_tb: +edges= must name the record of RXCLK and RXD");
        code = code_value[2:0];
        build_bits();
        end_ns = enable_ns + (total_bits + 1) * period_ns;

        // open the record with the levels at time 0
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "sorli_link_model_tb: cannot write %s", path);
        $fdisplay(record, "time v(rxclk) v(rxd) v(vdd)");
        write_levels(1'b0, 1'b0);

        // offsets after the model's own initial values
        #0;
        if ($value$plusargs("offset_clk=%f", offset_value)) dut.offset_clk = offset_value;
        if ($value$plusargs("offset_dat=%f", offset_value)) dut.offset_dat = offset_value;
        $display("sorli_link_model_tb: code %0d, %0.1f ns bits, %0d lead-in and %0d PRBS7 bits",
                 code_value, period_ns, lead_bits, prbs_bits);

        fork
            drive_enable();
            drive_clock();
            drive_data();
            if ($value$plusargs("wave=%s", wave)) write_wave(wave);
            begin
                // energy from EN to the end of the last bit, as the link bench integrates it
                #(enable_ns - $realtime) energy_start = dut.energy;
                #(enable_ns + total_bits * period_ns - 1500.0 - $realtime) vsw_end = dut.vsw;
                #(1500.0) energy_end = dut.energy;
            end
        join

        // close the record at the end of the last bit's window
        write_levels(rxclk === 1'b1, rxd === 1'b1);
        $fclose(record);
        record = 0;
        $display("model_energy_pj = %.4f", (energy_end - energy_start) / prbs_bits * 1e12);
        $display("model_vsw_mv = %.2f", vsw_end * 1e3);
        $finish;
    end

endmodule
