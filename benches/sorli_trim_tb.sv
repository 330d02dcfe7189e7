// SORLI trim engine testbench
`timescale 1ns / 1ps

module sorli_trim_tb #(
    parameter int PERIOD_NS = 500
);

    localparam int  SLEEP_CYCLES = (1000 + PERIOD_NS - 1) / PERIOD_NS;
    localparam int  WAKE_CYCLES  = (3000 + PERIOD_NS - 1) / PERIOD_NS;
    localparam int  BURST_BITS   = 31;
    localparam int  CASE_CYCLES  = 8 * (SLEEP_CYCLES + WAKE_CYCLES + BURST_BITS + 4) + 16;
    localparam int  CASES        = 10;
    localparam int  BENCH_CYCLES = 40 * CASE_CYCLES;
    localparam real MIN_MARGIN   = 2e-3;
    localparam real NONE_MARGIN  = 10e-3;

    localparam bit CLOCK = 1'b0;
    localparam bit DATA  = 1'b1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       rxclk;
    logic       rxd;
    logic       engine_en;
    logic [2:0] engine_code;
    logic       engine_txd;
    logic [2:0] fuse_code;
    logic       done;
    logic       fail;

    // the link's inputs come from the engine or from the bench's own per-code runs
    logic       use_engine = 1'b0;
    logic       bench_en = 1'b0;
    logic [2:0] bench_code = 3'd0;
    logic       bench_txd = 1'b0;
    wire        link_en   = use_engine ? engine_en : bench_en;
    wire  [2:0] link_code = use_engine ? engine_code : bench_code;
    wire        link_txd  = use_engine ? engine_txd : bench_txd;

    // A case can invert the last bit of every burst at the codes below flip_below, so that
    // only the engine's check of that bit tells the codes apart. Engine and bench read rx_seen.
    int         flip_below = 0;
    logic       flip_now = 1'b0;
    wire        rx_seen = rxd ^ flip_now;

    // The model takes the typical parameters that the logic bench passes as plusargs. This
    // bench tests the engine's sequence, not the link's figures.
    sorli_link_model link (
        .en(link_en), .code(link_code), .txclk(clk), .txd(link_txd), .rxclk(rxclk), .rxd(rxd)
    );

    sorli_trim #(.CLK_PERIOD_NS(PERIOD_NS)) engine (
        .clk(clk), .rst_n(rst_n), .start(start), .rx_d(rx_seen), .en(engine_en), .code(engine_code),
        .tx_d(engine_txd), .fuse_code(fuse_code), .done(done), .fail(fail)
    );

    // bit clock, falling at every bit start
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Stop a bench that runs past its cycle count
    int cycles = 0;

    always @(negedge clk) begin
        cycles++;
        if (cycles > BENCH_CYCLES) $fatal(1, "sorli_trim_tb: no end after %0d clock cycles", BENCH_CYCLES);
    end

    // Count unknown outputs at every clock edge while reset is released
    bit checking = 1'b0;
    int unknown_outputs = 0;

    always @(clk) begin
        if (checking) begin
            if ($isunknown(engine_en))   report_unknown("en");
            if ($isunknown(engine_code)) report_unknown("code");
            if ($isunknown(engine_txd))  report_unknown("tx_d");
            if ($isunknown(fuse_code))   report_unknown("fuse_code");
            if ($isunknown(done))        report_unknown("done");
            if ($isunknown(fail))        report_unknown("fail");
        end
    end

    task automatic report_unknown(string name);
        if (unknown_outputs < 20) $display("sorli_trim_tb: %s unknown at %0.1f ns", name, $realtime);
        unknown_outputs++;
    endtask

    // Invert the received last bit of a burst while it is read, one bit after its launch
    always @(posedge link_en) begin : last_bit
        for (int edges = 0; edges < WAKE_CYCLES + BURST_BITS - 1 && link_en === 1'b1; edges++)
            @(negedge clk);
        if (link_en === 1'b1 && link_code < flip_below) begin
            @(posedge clk) flip_now = 1'b1;
            @(posedge clk) flip_now = 1'b0;
        end
    end

    // Check every burst that the engine sends: EN stays high through the wait and the 31
    // launches on tx_d, each the next bit of PRBS5 (x^5 + x^3 + 1 from all ones). A reset
    // ends a burst without a verdict.
    int resets_seen = 0;
    int bursts_checked = 0;
    int burst_errors = 0;

    always @(negedge rst_n) resets_seen++;

    always @(posedge engine_en) if (use_engine) check_burst();

    task automatic check_burst();
        logic [4:0] state = 5'h1f;
        bit next;
        int resets;
        string problem;
        resets = resets_seen;
        problem = "";
        for (int edges = 0; edges < WAKE_CYCLES && problem == ""; edges++) begin
            @(negedge clk);
            if (resets_seen != resets) return;
            if (engine_en !== 1'b1) problem = $sformatf("en fell %0d clock cycles into the wait", edges + 1);
        end
        for (int launch = 0; launch < BURST_BITS && problem == ""; launch++) begin
            if (launch > 0) @(negedge clk);
            #(PERIOD_NS / 4.0);
            if (resets_seen != resets) return;
            next = state[4] ^ state[2];
            state = {state[3:0], next};
            if (engine_en !== 1'b1) problem = $sformatf("en fell before launch %0d of %0d", launch, BURST_BITS);
            else if (engine_txd !== next) problem = $sformatf("launch %0d is %b, PRBS5 has %b", launch, engine_txd, next);
        end
        if (problem != "") begin
            $display("sorli_trim_tb: burst at code %0d FAILS: %s", engine_code, problem);
            burst_errors++;
        end else begin
            bursts_checked++;
        end
    endtask

    // Assert and release reset a quarter period after a falling edge, over two falling edges
    task automatic assert_reset();
        checking = 1'b0;
        rst_n = 1'b0;
    endtask

    task automatic release_reset();
        @(negedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(negedge clk);
        #(PERIOD_NS / 4.0);
    endtask

    // Wait for the engine's EN to rise, at most one case's cycles
    task automatic wait_wake(output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < CASE_CYCLES && !seen; cycle++) begin
            @(negedge clk);
            #(PERIOD_NS / 4.0);
            seen = engine_en === 1'b1;
        end
        if (!seen) $display("sorli_trim_tb: the engine never raised en");
    endtask

    // Drive one per-code run of the model as the engine's sequence: EN low for 1 us, high for
    // 3 us, then 31 PRBS5 bits (x^5 + x^3 + 1 from all ones), each launched at a falling edge
    // and read at the next. Returns whether every bit came back.
    task automatic reference_run(input int code_value, output bit passes);
        logic [4:0] state = 5'h1f;
        bit next;
        int wrong = 0;
        @(negedge clk);
        bench_code = code_value[2:0];
        bench_en = 1'b0;
        bench_txd = 1'b0;
        repeat (SLEEP_CYCLES) @(negedge clk);
        bench_en = 1'b1;
        repeat (WAKE_CYCLES) @(negedge clk);
        for (int i = 0; i < BURST_BITS; i++) begin
            next = state[4] ^ state[2];
            state = {state[3:0], next};
            bench_txd = next;
            @(negedge clk);
            if (rx_seen !== next) wrong++;
        end
        bench_en = 1'b0;
        bench_txd = 1'b0;
        passes = wrong == 0;
    endtask

    // Return the lowest code at which the model alone passes, or 8 when none does
    task automatic lowest_passing(output int lowest);
        bit passes;
        use_engine = 1'b0;
        lowest = 8;
        for (int c = 0; c < 8; c++) begin
            reference_run(c, passes);
            if (passes) begin
                lowest = c;
                break;
            end
        end
    endtask

    // Start a trim and wait for done, at most CASE_CYCLES clock cycles
    task automatic start_and_wait(output bit finished);
        start = 1'b1;
        finished = 1'b0;
        for (int cycle = 0; cycle < CASE_CYCLES && !finished; cycle++) begin
            @(negedge clk);
            #(PERIOD_NS / 4.0);
            finished = done === 1'b1;
        end
        start = 1'b0;
    endtask

    // Run one trim from reset, stopping at done or after CASE_CYCLES clock cycles
    task automatic engine_run(output bit finished);
        use_engine = 1'b1;
        assert_reset();
        release_reset();
        start_and_wait(finished);
    endtask

    // Return the offset for a case from the model's own thresholds. A case holds one receiver's
    // offset between the level at which the code below fails and the level at which the wanted
    // code still passes. The passing side allows for the droop of both lines with no recovery,
    // and the clock comparator's side for half its hysteresis.
    task automatic case_offset(input int lowest, input bit receiver, input bit positive,
                               output real offset, output real low_bound, output real high_bound);
        real droop, half_hyst, high_level;
        int  below;
        droop = (5.0 * link.c_line + link.c_pin) / (5.0 * link.c_line + link.c_pin + link.c_res);
        half_hyst = (receiver == CLOCK) ? link.hyst / 2.0 : 0.0;

        // no code passes: the offset lies beyond the full swing of code 7
        if (lowest > 7) begin
            low_bound = positive ? link.vs[7] - link.vth[7] - half_hyst : -1.0;
            high_bound = positive ? 1.0 : half_hyst - link.vth[7];
            offset = positive ? low_bound + NONE_MARGIN : high_bound - NONE_MARGIN;
            return;
        end

        below = (lowest > 0) ? lowest - 1 : 0;
        high_level = (1.0 - 2.0 * droop) * link.vs[lowest];
        if (positive) begin
            low_bound = (lowest > 0) ? link.vs[below] - link.vth[below] - half_hyst : 0.0;
            high_bound = high_level - link.vth[lowest] - half_hyst;
        end else begin
            low_bound = half_hyst - link.vth[lowest];
            high_bound = (lowest > 0) ? half_hyst - link.vth[below] : 0.0;
        end
        offset = (low_bound + high_bound) / 2.0;
    endtask

    // Set both offsets for a case; the other receiver's offset is 0
    task automatic set_case(int lowest, bit receiver, bit positive, output bit sound);
        real offset, low_bound, high_bound;
        case_offset(lowest, receiver, positive, offset, low_bound, high_bound);
        sound = offset - low_bound >= MIN_MARGIN && high_bound - offset >= MIN_MARGIN;
        link.offset_clk = (receiver == CLOCK) ? offset : 0.0;
        link.offset_dat = (receiver == DATA) ? offset : 0.0;
        $display("sorli_trim_tb: %0s offset %+0.2f mV, bounds %+0.2f to %+0.2f mV",
                 (receiver == CLOCK) ? "clock comparator" : "data latch", offset * 1e3,
                 low_bound * 1e3, high_bound * 1e3);
    endtask

    // Run one case: the model alone, then the engine, and check fuse_code, fail and done,
    // every burst, and one burst for each code tried. A case with flip set has no offsets,
    // and the last bit of each burst is received wrong at the codes below lowest.
    task automatic run_case(int number, int lowest, bit receiver, bit positive, bit flip, output bit failed);
        bit sound, finished;
        int found, errors_before, bursts_before, want_bursts;
        logic [2:0] want_fuse;
        logic want_fail;

        if (lowest > 7) $display("sorli_trim_tb: case %0d, no passing code", number);
        else if (flip) $display("sorli_trim_tb: case %0d, lowest passing code %0d, the last bit wrong below it", number, lowest);
        else $display("sorli_trim_tb: case %0d, lowest passing code %0d", number, lowest);
        if (flip) begin
            link.offset_clk = 0.0;
            link.offset_dat = 0.0;
            flip_below = lowest;
            sound = 1'b1;
        end else begin
            flip_below = 0;
            set_case(lowest, receiver, positive, sound);
        end
        failed = 1'b0;

        // check that the model alone gives the intended lowest passing code
        lowest_passing(found);
        if (!sound) begin
            $display("sorli_trim_tb: case %0d is set wrongly: its offset lies within %0.1f mV of a bound",
                     number, MIN_MARGIN * 1e3);
            failed = 1'b1;
            return;
        end
        if (found != lowest) begin
            if (found > 7) $display("sorli_trim_tb: case %0d is set wrongly: the model alone passes at no code", number);
            else $display("sorli_trim_tb: case %0d is set wrongly: the model alone passes from code %0d", number, found);
            failed = 1'b1;
            return;
        end

        want_fuse = (lowest >= 7) ? 3'd7 : lowest + 1;
        want_fail = lowest > 7;
        want_bursts = (lowest > 7) ? 8 : lowest + 1;
        errors_before = burst_errors;
        bursts_before = bursts_checked;
        engine_run(finished);
        flip_below = 0;
        if (burst_errors != errors_before) begin
            $display("sorli_trim_tb: case %0d FAILS: %0d bursts differ from PRBS5", number, burst_errors - errors_before);
            failed = 1'b1;
        end else if (bursts_checked - bursts_before != want_bursts) begin
            $display("sorli_trim_tb: case %0d FAILS: %0d bursts sent, expected %0d", number,
                     bursts_checked - bursts_before, want_bursts);
            failed = 1'b1;
        end
        if (!finished) begin
            $display("sorli_trim_tb: case %0d FAILS: no done within %0d cycles", number, CASE_CYCLES);
            failed = 1'b1;
        end else if (fuse_code !== want_fuse || fail !== want_fail || done !== 1'b1) begin
            $display("sorli_trim_tb: case %0d FAILS: fuse_code %0d fail %b done %b, expected %0d, %b and 1",
                     number, fuse_code, fail, done, want_fuse, want_fail);
            failed = 1'b1;
        end else begin
            $display("sorli_trim_tb: case %0d passes: fuse_code %0d fail %b done %b",
                     number, fuse_code, fail, done);
        end
    endtask

    // Pulse reset where the test stands and count it
    task automatic reset_once(inout int resets);
        assert_reset();
        resets++;
        release_reset();
    endtask

    // Start a trim and wait for its first wake, counting a missing one as a failure
    task automatic start_to_wake(inout bit failed);
        bit seen;
        start = 1'b1;
        wait_wake(seen);
        start = 1'b0;
        if (!seen) failed = 1'b1;
    endtask

    // Reset at each point of a trim, and after the mid-burst reset run the trim to its end
    task automatic reset_test(output int resets, output bit failed);
        bit sound, finished;
        int errors_before;
        $display("sorli_trim_tb: reset test");
        errors_before = burst_errors;
        set_case(2, CLOCK, 1'b0, sound);
        use_engine = 1'b1;
        resets = 0;
        failed = !sound;
        assert_reset();
        release_reset();

        // before start
        wait_edges(4);
        reset_once(resets);

        // during sleep
        start = 1'b1;
        wait_edges(1);
        start = 1'b0;
        if (engine_en !== 1'b0) begin
            $display("sorli_trim_tb: en is not low in sleep");
            failed = 1'b1;
        end
        reset_once(resets);

        // during the wake wait
        start_to_wake(failed);
        wait_edges(1);
        reset_once(resets);

        // mid-burst
        start_to_wake(failed);
        wait_edges(WAKE_CYCLES + BURST_BITS / 2);
        reset_once(resets);

        // a whole trim after the mid-burst reset
        start_and_wait(finished);
        if (!finished || fuse_code !== 3'd3 || fail !== 1'b0) begin
            $display("sorli_trim_tb: the trim after the mid-burst reset FAILS: done %b fuse_code %0d fail %b, expected 1, 3 and 0",
                     done, fuse_code, fail);
            failed = 1'b1;
        end else begin
            $display("sorli_trim_tb: the trim after the mid-burst reset passes: fuse_code %0d", fuse_code);
        end

        // after done
        wait_edges(2);
        reset_once(resets);
        wait_edges(4);
        if (done !== 1'b0 || fail !== 1'b0 || engine_en !== 1'b0) begin
            $display("sorli_trim_tb: done, fail or en is not cleared by the reset after done");
            failed = 1'b1;
        end
        if (burst_errors != errors_before) begin
            $display("sorli_trim_tb: the reset test FAILS: %0d bursts differ from PRBS5", burst_errors - errors_before);
            failed = 1'b1;
        end
        assert_reset();
    endtask

    initial begin
        real offset;
        bit  single, failed, finished;
        int  case_failures, resets;

        // reset from time 0
        rst_n = 1'b0;
        #1;
        $display("sorli_trim_tb: %0d ns clock, %0d sleep and %0d wake cycles, %0d cycles per case",
                 PERIOD_NS, SLEEP_CYCLES, WAKE_CYCLES, CASE_CYCLES);

        // one trim at the given offsets, for a record outside CI
        single = 1'b0;
        if ($value$plusargs("offset_clk=%f", offset)) begin
            link.offset_clk = offset;
            single = 1'b1;
        end
        if ($value$plusargs("offset_dat=%f", offset)) begin
            link.offset_dat = offset;
            single = 1'b1;
        end
        if (single) begin
            engine_run(finished);
            $display("fuse_code = %0d", fuse_code);
            $display("fail = %0d", fail);
            $display("done = %0d", done);
            $finish;
        end

        // the cases: lowest passing code 0 to 7 from an offset, none, and 4 from the last bit
        case_failures = 0;
        for (int number = 0; number < CASES; number++) begin
            case (number)
                0: run_case(number, 0, CLOCK, 1'b1, 1'b0, failed);
                1: run_case(number, 1, DATA,  1'b0, 1'b0, failed);
                2: run_case(number, 2, CLOCK, 1'b0, 1'b0, failed);
                3: run_case(number, 3, DATA,  1'b0, 1'b0, failed);
                4: run_case(number, 4, CLOCK, 1'b0, 1'b0, failed);
                5: run_case(number, 5, DATA,  1'b0, 1'b0, failed);
                6: run_case(number, 6, CLOCK, 1'b0, 1'b0, failed);
                7: run_case(number, 8, DATA,  1'b1, 1'b0, failed);
                8: run_case(number, 7, CLOCK, 1'b0, 1'b0, failed);
                default: run_case(number, 4, DATA, 1'b0, 1'b1, failed);
            endcase
            if (failed) case_failures++;
        end

        reset_test(resets, failed);
        if (failed) case_failures++;

        $display("cases_run = %0d", CASES);
        $display("resets_run = %0d", resets);
        $display("case_failures = %0d", case_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
