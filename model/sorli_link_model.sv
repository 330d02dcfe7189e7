// SORLI link model
`timescale 1ns / 1ps

module sorli_link_model (
    input  logic       en,
    input  logic [2:0] code,
    input  logic       txclk,
    input  logic       txd,
    output logic       rxclk,
    output logic       rxd
);

    localparam int  SECTIONS       = 5;
    localparam real FINE_STEP_NS   = 1.0;
    localparam real COARSE_STEP_NS = 10.0;
    localparam real SLEEP_STEP_NS  = 1000.0;
    localparam real SETTLED_V      = 1e-4;
    localparam real HOLD_RATIO     = 10.0;
    localparam real SAME_TIME_NS   = 0.5e-3;
    localparam real LEAST_STEP_NS  = 1e-3;

    // parameters in SI units, every one from a plusarg
    real vdd, t_preset, c_res, r_line, c_line, c_pin, r_drive;
    real t_cmp, hyst, t_latch, e_latch, e_drive, vth_wake;
    real vs  [0:7];
    real vth [0:7];
    real tau [0:7];
    real tau_th [0:7];
    real i_tx_code [0:7];
    real i_rx_code [0:7];

    // receiver offsets, set by the testbench
    real offset_clk = 0.0;
    real offset_dat = 0.0;

    // receiver threshold as it settles after EN
    real vth_now = 0.0;

    // rail, pins and energy from VDD since time 0
    real vsw     = 0.0;
    real rail_target = 0.0;
    real rail_sag    = 0.0;
    real rail_hold   = 0.0;
    real clk_pin = 0.0;
    real dat_pin = 0.0;
    real energy  = 0.0;

    // ladder nodes, node SECTIONS is the receiver pin
    real clk_node [1:SECTIONS];
    real dat_node [1:SECTIONS];

    // inputs as last applied to the solution
    logic       applied_en  = 1'b0;
    logic       applied_clk = 1'b0;
    logic       applied_dat = 1'b0;
    logic [2:0] applied_code = 3'd0;

    real  solved_ns = 0.0;
    real  wake_ns   = 0.0;
    real  step_ns   = SLEEP_STEP_NS;
    logic comparator = 1'b0;

    // output changes waiting for their delay, a negative time when none waits
    real  clock_due_ns = -1.0;
    logic clock_next   = 1'b0;
    real  data_due_ns  = -1.0;
    logic data_next    = 1'b0;

    // backward Euler factors of one ladder and its solution for a unit drive
    real factor_dt = -1.0;
    real upper  [1:SECTIONS];
    real pivot  [1:SECTIONS];
    real unit   [1:SECTIONS];
    real rhs    [1:SECTIONS];
    real result [1:SECTIONS];

    function automatic real parameter_value(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "sorli_link_model: +%s= is missing", name);
        return value;
    endfunction

    // read the parameters
    initial begin
        vdd      = parameter_value("vdd");
        t_preset = parameter_value("t_preset");
        c_res    = parameter_value("c_res");
        r_line   = parameter_value("r_line");
        c_line   = parameter_value("c_line");
        c_pin    = parameter_value("c_pin");
        r_drive  = parameter_value("r_drive");
        t_cmp    = parameter_value("t_cmp");
        hyst     = parameter_value("hyst");
        t_latch  = parameter_value("t_latch");
        e_latch  = parameter_value("e_latch");
        e_drive  = parameter_value("e_drive");
        vth_wake = parameter_value("vth_wake");
        for (int c = 0; c < 8; c++) begin
            vs[c]  = parameter_value($sformatf("vs%0d", c));
            vth[c] = parameter_value($sformatf("vth%0d", c));
            tau[c] = parameter_value($sformatf("tau%0d", c));
            tau_th[c] = parameter_value($sformatf("tau_th%0d", c));
            i_tx_code[c] = parameter_value($sformatf("i_tx%0d", c));
            i_rx_code[c] = parameter_value($sformatf("i_rx%0d", c));
        end
        for (int i = 1; i <= SECTIONS; i++) begin
            clk_node[i] = 0.0;
            dat_node[i] = 0.0;
        end
        vth_now = vth_wake;
        rxclk = 1'b0;
        rxd   = 1'b0;
    end

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Factor the ladder for a step: the driver and the first section in series into node 1,
    // the pin capacitance on the last node
    task automatic factor(input real dt);
        real g_drive, g_line, cap, lower, diagonal, above;
        if (dt == factor_dt) return;
        factor_dt = dt;
        g_drive = 1.0 / (r_drive + r_line);
        g_line  = 1.0 / r_line;
        for (int i = 1; i <= SECTIONS; i++) begin
            cap      = (i == SECTIONS) ? c_line + c_pin : c_line;
            lower    = (i == 1) ? 0.0 : -g_line;
            above    = (i == SECTIONS) ? 0.0 : -g_line;
            diagonal = cap / dt + ((i == 1) ? g_drive : g_line) + ((i == SECTIONS) ? 0.0 : g_line);
            pivot[i] = diagonal - ((i == 1) ? 0.0 : lower * upper[i - 1]);
            upper[i] = above / pivot[i];
        end
        for (int i = 1; i <= SECTIONS; i++) rhs[i] = (i == 1) ? g_drive : 0.0;
        sweep();
        for (int i = 1; i <= SECTIONS; i++) unit[i] = result[i];
    endtask

    // Solve the factored ladder for rhs
    task automatic sweep();
        real g_line;
        g_line = 1.0 / r_line;
        result[1] = rhs[1] / pivot[1];
        for (int i = 2; i <= SECTIONS; i++) result[i] = (rhs[i] + g_line * result[i - 1]) / pivot[i];
        for (int i = SECTIONS - 1; i >= 1; i--) result[i] = result[i] - upper[i] * result[i + 1];
    endtask

    // Move the rail and both ladders over dt seconds with the applied inputs
    task automatic integrate(input real dt, input bit loop_on);
        real clk_free [1:SECTIONS];
        real dat_free [1:SECTIONS];
        real g_drive, level, rate, loop_current, clk_drive, dat_drive;
        real gain, hold_gain, target;
        real before_clk, before_dat;
        bit  clk_high, dat_high, moving;
        int  c;

        c = applied_code;
        g_drive = 1.0 / (r_drive + r_line);
        factor(dt);

        // ladders with their drivers at ground
        for (int i = 1; i <= SECTIONS; i++) rhs[i] = ((i == SECTIONS) ? c_line + c_pin : c_line) / dt * clk_node[i];
        sweep();
        for (int i = 1; i <= SECTIONS; i++) clk_free[i] = result[i];
        for (int i = 1; i <= SECTIONS; i++) rhs[i] = ((i == SECTIONS) ? c_line + c_pin : c_line) / dt * dat_node[i];
        sweep();
        for (int i = 1; i <= SECTIONS; i++) dat_free[i] = result[i];

        // Rail, VSW = target - sag. The target rises from 0 to V_S with tau after the preset.
        // The sag is the charge that the lines took from the reservoir. The loop returns it in
        // proportion to the sag, plus a held current that follows the lines' average draw, so
        // VSW settles at V_S under load as well. Node 1 of a driven ladder is free + unit x VSW.
        clk_high = applied_en && applied_clk;
        dat_high = applied_en && applied_dat;
        if (loop_on) begin
            gain = c_res / tau[c];
            hold_gain = gain * dt / (HOLD_RATIO * tau[c]);
            target = (rail_target + dt / tau[c] * vs[c]) / (1.0 + dt / tau[c]);
            level = c_res * (target - rail_sag) / dt + (gain + hold_gain) * target + rail_hold;
            rate  = c_res / dt + gain + hold_gain;
            if (clk_high) begin
                level += g_drive * clk_free[1];
                rate  += g_drive * (1.0 - unit[1]);
            end
            if (dat_high) begin
                level += g_drive * dat_free[1];
                rate  += g_drive * (1.0 - unit[1]);
            end
            vsw = level / rate;
            rail_sag = target - vsw;
            rail_hold += hold_gain * rail_sag;

            // The loop's current is all that the rail draws from VDD: the reservoir's fill and
            // every line charge, each once.
            loop_current = c_res * (target - rail_target) / dt + gain * rail_sag + rail_hold;
            rail_target = target;
            if (loop_current > 0.0) energy += loop_current * dt * vdd;
        end else begin
            vsw = 0.0;
            rail_target = 0.0;
            rail_sag = 0.0;
            rail_hold = 0.0;
        end

        // ladders with their drive
        clk_drive = clk_high ? vsw : 0.0;
        dat_drive = dat_high ? vsw : 0.0;
        moving = 1'b0;
        for (int i = 1; i <= SECTIONS; i++) begin
            before_clk = clk_node[i] - clk_drive;
            before_dat = dat_node[i] - dat_drive;
            clk_node[i] = clk_free[i] + unit[i] * clk_drive;
            dat_node[i] = dat_free[i] + unit[i] * dat_drive;
            if (magnitude(clk_node[i] - clk_drive - before_clk) > SETTLED_V ||
                magnitude(dat_node[i] - dat_drive - before_dat) > SETTLED_V) moving = 1'b1;
        end
        clk_pin = clk_node[SECTIONS];
        dat_pin = dat_node[SECTIONS];

        // Static current of both halves at the applied code. The rail's sink and the clock
        // comparator draw more as V_S and V_TH rise, so each code has its own figure.
        if (applied_en) energy += (i_tx_code[c] + i_rx_code[c]) * vdd * dt;

        // V_TH settles from its sleep level through the string onto C_TH
        if (applied_en) vth_now = vth[c] + (vth_now - vth[c]) * $exp(-dt / tau_th[c]);
        else vth_now = vth_wake;

        if (moving) step_ns = FINE_STEP_NS;
        else if (applied_en) step_ns = COARSE_STEP_NS;
        else step_ns = SLEEP_STEP_NS;
    endtask

    // Clock comparator: trips with hysteresis, the output follows t_cmp later. A trip back
    // inside t_cmp replaces the waiting change, as in a comparator too slow for the pulse.
    task automatic compare(input real start_ns, input real start_pin);
        real threshold, at_ns;
        bit  trip;
        if (!applied_en) return;
        threshold = vth_now + offset_clk + (comparator ? -hyst / 2.0 : hyst / 2.0);
        trip = comparator ? clk_pin < threshold : clk_pin > threshold;
        if (!trip) return;
        at_ns = $realtime;
        if (clk_pin != start_pin) at_ns = start_ns + (threshold - start_pin) / (clk_pin - start_pin) * ($realtime - start_ns);
        if (at_ns < start_ns) at_ns = start_ns;
        if (at_ns > $realtime) at_ns = $realtime;
        comparator = !comparator;
        clock_next = comparator;
        clock_due_ns = at_ns + t_cmp * 1e9;
        if (clock_due_ns < $realtime) clock_due_ns = $realtime;
    endtask

    // Apply the output changes that are due; the data latch decides at each rising RXCLK
    task automatic deliver();
        if (clock_due_ns >= 0.0 && clock_due_ns <= $realtime + SAME_TIME_NS) begin
            clock_due_ns = -1.0;
            if (clock_next && !rxclk) begin
                data_next = dat_pin > vth_now + offset_dat;
                data_due_ns = $realtime + t_latch * 1e9;
                energy += e_latch;
            end
            rxclk = clock_next;
        end
        if (data_due_ns >= 0.0 && data_due_ns <= $realtime + SAME_TIME_NS) begin
            data_due_ns = -1.0;
            rxd = data_next;
        end
    endtask

    // Bring the solution up to now, splitting the step at the end of the preset
    task automatic advance();
        real until_ns, preset_end_ns, start_pin;
        while ($realtime - solved_ns > SAME_TIME_NS) begin
            until_ns = $realtime;
            preset_end_ns = wake_ns + t_preset * 1e9;
            if (applied_en && solved_ns < preset_end_ns - SAME_TIME_NS && until_ns > preset_end_ns)
                until_ns = preset_end_ns;
            start_pin = clk_pin;
            integrate((until_ns - solved_ns) * 1e-9, applied_en && solved_ns > preset_end_ns - SAME_TIME_NS);
            compare(solved_ns, start_pin);
            solved_ns = until_ns;
        end
        solved_ns = $realtime;
        deliver();
    endtask

    // Return the time to the next solution: the step, cut at the end of the preset and at
    // every waiting output change
    function automatic real next_step();
        real step, preset_end_ns;
        step = step_ns;
        preset_end_ns = wake_ns + t_preset * 1e9;
        if (applied_en && preset_end_ns > $realtime + SAME_TIME_NS) step = (preset_end_ns - $realtime < step) ? preset_end_ns - $realtime : step;
        if (clock_due_ns >= 0.0 && clock_due_ns - $realtime < step) step = clock_due_ns - $realtime;
        if (data_due_ns >= 0.0 && data_due_ns - $realtime < step) step = data_due_ns - $realtime;
        return (step > LEAST_STEP_NS) ? step : LEAST_STEP_NS;
    endfunction

    always begin : stepper
        #(next_step());
        advance();
    end

    // Solve up to an input change with the old inputs, then apply it
    always @(en or code or txclk or txd) begin
        advance();
        if ((en === 1'b1) && !applied_en) begin
            wake_ns = $realtime;
        end
        if ((en !== 1'b1) && applied_en) begin
            // EN low empties the reservoir and clears the receiver
            vsw = 0.0;
            rail_target = 0.0;
            rail_sag = 0.0;
            rail_hold = 0.0;
            comparator = 1'b0;
            clock_due_ns = -1.0;
            data_due_ns = -1.0;
            rxclk = 1'b0;
            rxd = 1'b0;
        end
        if (en === 1'b1 && applied_en) begin
            if ((txclk === 1'b1) != applied_clk) energy += e_drive;
            if ((txd === 1'b1) != applied_dat) energy += e_drive;
        end
        applied_en   = en === 1'b1;
        applied_clk  = txclk === 1'b1;
        applied_dat  = txd === 1'b1;
        applied_code = $isunknown(code) ? 3'd0 : code;
        step_ns = FINE_STEP_NS;
        disable stepper;
    end

endmodule
