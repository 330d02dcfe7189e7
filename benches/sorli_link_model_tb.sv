// SORLI link model testbench
`timescale 1ns / 1ps

module sorli_link_model_tb;

    localparam real ENABLE_NS = 1000.0;
    localparam real LEAD_NS   = 3000.0;
    localparam int  PRBS_BITS = 127;
    localparam int  MAX_BITS  = 512;
    localparam int  MAX_EDGES = 2048;

    // The link stimulus ramps EN over 2 ns from 1 us and TXD over 2 ns from 5 ns after each bit
    // start. Each logic input switches at the middle of its ramp.
    localparam real EN_AT_NS  = ENABLE_NS + 1.0;
    localparam real LAUNCH_NS = 6.0;

    logic       en = 1'b0;
    logic [2:0] code = 3'd5;
    logic       txclk = 1'b0;
    logic       txd = 1'b0;
    logic       rxclk;
    logic       rxd;

    sorli_link_model dut (.*);

    real period_ns = 500.0;
    int  code_value = 5;
    real offset_value;
    int  lead_bits;
    int  total_bits;
    bit  bits [0:MAX_BITS-1];
    real end_ns;

    // received clock edges and data changes
    real edge_ns [0:MAX_EDGES-1];
    int  edge_count = 0;
    real change_ns [0:MAX_EDGES-1];
    bit  change_value [0:MAX_EDGES-1];
    int  change_count = 0;

    always @(posedge rxclk) begin
        if (edge_count < MAX_EDGES) edge_ns[edge_count] = $realtime;
        edge_count++;
    end

    always @(rxd) begin
        if (change_count < MAX_EDGES) begin
            change_ns[change_count] = $realtime;
            change_value[change_count] = rxd === 1'b1;
        end
        change_count++;
    end

    // Return RXD at a time from its recorded changes
    function automatic bit rxd_at(real at_ns);
        bit value = 1'b0;
        for (int i = 0; i < change_count && i < MAX_EDGES; i++) begin
            if (change_ns[i] > at_ns) break;
            value = change_value[i];
        end
        return value;
    endfunction

    // Build the burst as scripts/pattern.tcl does: an alternating lead-in from 0, then PRBS7
    // (x^7 + x^6 + 1) from the all-ones state
    task automatic build_bits();
        logic [6:0] state = 7'h7f;
        bit next;
        lead_bits = $rtoi(LEAD_NS / period_ns + 0.5);
        total_bits = lead_bits + PRBS_BITS;
        for (int i = 0; i < lead_bits; i++) bits[i] = i % 2;
        for (int i = 0; i < PRBS_BITS; i++) begin
            next = state[6] ^ state[5];
            bits[lead_bits + i] = next;
            state = {state[5:0], next};
        end
    endtask

    // drive EN, TXCLK and TXD
    task automatic drive_enable();
        #(EN_AT_NS) en = 1'b1;
    endtask

    task automatic drive_clock();
        for (int i = 0; i <= total_bits; i++) begin
            #(ENABLE_NS + (i + 0.5) * period_ns - $realtime) txclk = 1'b1;
            #(ENABLE_NS + (i + 1) * period_ns - $realtime) txclk = 1'b0;
        end
    endtask

    task automatic drive_data();
        for (int i = 0; i < total_bits; i++) begin
            if (bits[i] != txd) #(ENABLE_NS + i * period_ns + LAUNCH_NS - $realtime) txd = bits[i];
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

    // Score every bit against the received clock as scripts/score_link.tcl does: one rising
    // RXCLK edge in the bit's window, RXD half a period after it
    task automatic score(output int errors, output real wake_ns);
        bit  wrong [0:MAX_BITS-1];
        real sampled [0:MAX_BITS-1];
        real nominal, edge_at;
        int  mine, first_good;
        if (edge_count > MAX_EDGES || change_count > MAX_EDGES)
            $fatal(1, "sorli_link_model_tb: more than %0d received edges", MAX_EDGES);
        errors = 0;
        first_good = 0;
        for (int i = 0; i < total_bits; i++) begin
            nominal = ENABLE_NS + (i + 0.5) * period_ns;
            mine = 0;
            for (int e = 0; e < edge_count; e++) begin
                if (edge_ns[e] > nominal - period_ns / 2.0 && edge_ns[e] <= nominal + period_ns / 2.0) begin
                    mine++;
                    edge_at = edge_ns[e];
                end
            end
            if (mine != 1) begin
                wrong[i] = 1'b1;
                sampled[i] = nominal;
            end else begin
                wrong[i] = rxd_at(edge_at + period_ns / 2.0) != bits[i];
                sampled[i] = edge_at;
            end
            if (wrong[i]) first_good = i + 1;
            if (i >= lead_bits && wrong[i]) errors++;
        end
        if (first_good >= total_bits) wake_ns = end_ns - ENABLE_NS;
        else wake_ns = sampled[first_good] - ENABLE_NS;
    endtask

    initial begin
        real energy_start, energy_end, vsw_end, wake_ns;
        string wave;
        int errors;

        // options
        if ($value$plusargs("period_ns=%f", period_ns) && period_ns <= 0.0)
            $fatal(1, "sorli_link_model_tb: +period_ns= must be positive");
        if ($value$plusargs("code=%d", code_value) && (code_value < 0 || code_value > 7))
            $fatal(1, "sorli_link_model_tb: +code= must be 0 to 7");
        code = code_value[2:0];
        build_bits();
        end_ns = ENABLE_NS + (total_bits + 1) * period_ns;

        // offsets after the model's own initial values
        #0;
        if ($value$plusargs("offset_clk=%f", offset_value)) dut.offset_clk = offset_value;
        if ($value$plusargs("offset_dat=%f", offset_value)) dut.offset_dat = offset_value;
        $display("sorli_link_model_tb: code %0d, %0.1f ns bits, %0d lead-in and %0d PRBS7 bits",
                 code_value, period_ns, lead_bits, PRBS_BITS);

        fork
            drive_enable();
            drive_clock();
            drive_data();
            if ($value$plusargs("wave=%s", wave)) write_wave(wave);
            begin
                // energy from EN to the end of the last bit, as the link bench integrates it
                #(ENABLE_NS - $realtime) energy_start = dut.energy;
                #(ENABLE_NS + total_bits * period_ns - 1500.0 - $realtime) vsw_end = dut.vsw;
                #(1500.0) energy_end = dut.energy;
            end
        join

        score(errors, wake_ns);
        $display("model_energy_pj = %.4f", (energy_end - energy_start) / PRBS_BITS * 1e12);
        $display("model_wake_us = %.4f", wake_ns * 1e-3);
        $display("model_errors = %0d", errors);
        $display("model_vsw_mv = %.2f", vsw_end * 1e3);
        $finish;
    end

endmodule
