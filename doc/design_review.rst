Design review
=============

Each fault below was shown with a concrete failing case and the plan was changed to remove it. R1
to R8, S1 and S2 were found before any circuit was drawn, by working cases through the plan's own
figures at the worst corner with real loads. C1 to C6 came from the same kind of reading of the
plan as the first-cut circuits changed it. Neither round ran a simulation. D1 to D3 came from a
reading of the first cut itself: its cells and benches, the rail bench's operating points and a
clean-clone CI run. E1 to E4 came from a reading of the change that lowered the static current for
the trimmed-code energy (1.6 Mohm strings, half the VBN branch current, a 1.6 uA sink). Their cases
were computed from the specification, the plan and the figures that the benches had already
measured on the changed design, and no simulation was run for them. P1 to P3 came from a reading of
the power-mode plan (a FAST pin for the comparator current and two off devices in series on every
sleep path) against the landed cells and the project's own crossing runs, computed with no
simulation. F1 to F4 came from a reading of the changed cells and their design notes, computed by
hand with no simulation. H1 came from runs of offset_clk's deck with its triangle slowed ten times,
which were not committed, and its fix is in the documents alone. No requirement was eased. The last
column names the bench or test that shows the fix holds. Where a case is left without a fix, the
Fix column gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 0 from an empty reservoir at typical: with 25 mV across its inputs a weak-inversion OTA
       slews the follower gate up from VSS at about 0.07 V/us, so VSW moves only after 3 us and the
       first trim bit (sampled at 3.25 us) fails on every die.
     - High
     - A one-shot presets the follower gate and the compensation node to a replica follower's V_GS
       for about 0.5 us after EN, so the OTA only moves the gate by V_S.
     - rail bench, settle_us at codes 0 and 7; trim bench at a low-offset sample
   * - R2
     - A lead-in counted as six bits lasts 3 us at 2 Mb/s, so wake_us can never pass, and only
       0.75 us at 8 Mb/s, so PRBS7 bits land on a rising rail.
     - High
     - The lead-in lasts 3 us from EN at every rate and is scored for wake_us only. The trim
       engine's EN-low time and wait are cycle counts from a clock-period parameter.
     - link bench wake_us; link8 bench errors (24-bit lead-in); logic bench, ten cases at each of
       the 500 and 125 ns clocks
   * - R3
     - In sleep the clamps pull IBIAS to VSS while the bench keeps sinking 0.5 uA from each half,
       about 1000 nA against 40 nA.
     - High
     - A series switch opens the IBIAS input in sleep. The bench sinks IBIAS through a real NMOS
       mirror, whose current stops when its drain is let go.
     - sleep bench idd_na, which contains the sink's current because it flows from the macro's VDD
   * - R4
     - A bias cell that makes VBP from an NMOS diode needs a second 0.5 uA branch: 6.0 uA static
       and 3.6 pJ/bit, so the 5 pJ stretch row holds only up to code 2.
     - Medium
     - The bench current enters a PMOS diode (VBP directly) and VBN comes from a 1:5 branch.
     - link bench energy_pj; trim_energy bench energy_pj
   * - R5
     - Code 7 at slow_cold: the lines draw 3.5 uA, the follower pole reaches 2.5 Mrad/s, and the
       loop crosses over near 11 Mrad/s, past the gate pole, with about 30 degrees of margin. An AC
       bench without line current reads 59 degrees.
     - High
     - The compensation zero is placed near 2 Mrad/s, gm_OTA x R_C is kept near 1.5, the gate pole
       at least three times above crossover, and the rail bench loads VSW with each code's average
       line current.
     - rail bench pm_deg at every corner; link8 bench errors
   * - R6
     - A wide follower keeps the gate under the OTA's ceiling at code 7, slow_cold, but at code 0,
       fast_hot, its V_GS is near zero, so the gate drops under the OTA load's V_DSsat and the OTA
       gain falls to about 10.
     - High
     - A short-channel PMOS input pair for headroom and a long, narrow follower (W/L 1 to 2). The
       rail bench prints both gate margins.
     - rail bench gate_margin_hi_mv and gate_margin_lo_mv at every corner
   * - R7
     - A trim restarted after reset wakes at code 0 with VSW still at 175 mV from code 6. The OTA
       holds the gate at VSS, the sink drains VSW too slowly, and code 0 fails on a good die.
     - Medium
     - EN low discharges the follower gate, the compensation node and VSW within 0.5 us, so every
       wake starts empty.
     - rail bench vsw_at_wake_mv (code 0 right after a burst at code 6); logic bench, reset
       mid-burst and a fresh trim after it (the model empties its rail while EN is low)
   * - R8
     - Ten mismatch samples of an engine run plus eight per-code runs of 20 us each make about
       2.6 ms of whole-link transient, 13 to 33 minutes on 8 cores before anything else.
     - Medium
     - Per-code runs go only up to the engine's choice, and one ngspice session serves a sample.
     - CPU time of each bench in the README
   * - S1
     - Two dies trimmed by their own loopback: die A (no offset) fuses code 1, die B (+20 mV
       offset, 2.5 sigma) fuses code 3. A's 50 mV high level from its code 1 never crosses B's
       threshold of 50 + 20 mV, so no clock is recovered. Every bench drives both halves with one
       code, so it never shows.
     - High
     - The code must be found on the pair that talks: the sending chip's transmitter into the
       companion's receiver, with RXD returned to the trim engine, and the code fused into both
       chips. The trim bench already runs that way (separate transmitter and receiver, each with
       its own mismatch), and the README states the rule.
     - trim bench; the Tester procedure and the datasheet state the rule
   * - S2
     - A receiver that first recovers a clock at 3.0 us: the lead-in bit sampled at 2.75 us is a 0
       and matches RXD's reset value although nothing was received, so wake_us reads 2.75 us and
       passes.
     - Medium
     - The lead-in starts with a 0 and alternates, so the bit sampled at 2.75 us is a 1, and a
       lead-in bit without its own RXCLK rising edge is scored as wrong.
     - tests/cases/dead_at_lead_end.case (wake_us 3.25 us from a receiver dead until 3.1 us);
       link bench wake_us
   * - C1
     - Code 0 at typical with the moved compensation (gm_OTA x R_C near 5, zero near 1.3 Mrad/s)
       and a follower pole of 0.4 Mrad/s: a linear model puts the rail within 5 % only 2.3 to
       3.3 us after EN, against 1.5 us in the budget.
     - Medium
     - None. The rail bench does not show it: settle_us_c0 is 1.57 us at typ, 1.81 us at slow_cold
       and 1.29 us at fast_hot with the code 0 line load.
     - rail bench settle_us_c0 at every corner
   * - C2
     - Read literally, "the first bit after which no bit is wrong" is the last wrong bit, so a
       wrong bit at 2.75 us followed by good bits from 3.25 us gives wake_us = 2.75 us.
     - Medium
     - Already so: the scoring takes the bit after the last wrong bit, and a bit without its own
       RXCLK edge is wrong.
     - tests/cases/dead_at_lead_end.case, lead_error_only.case
   * - C3
     - The bench sink gave 0.58 uA instead of 0.5 uA at typ, so every tail, the sink and the
       static energy ran about 16 % high, and the 5 pJ stretch row lost its margin.
     - Low
     - The bench sinks are set for 0.5 uA at typ (1.75 Mohm into the mirror) in every bench.
     - link energy_pj and trim_energy energy_pj at typ
   * - C4
     - The plan's rule text (gm_OTA x R_C near 1.5, gate pole three times above crossover) no
       longer matches the moved values. At code 7, slow_cold, the crossover is 8 to 11 Mrad/s and
       the rule would need under 21 fF of gate capacitance. A two-pole estimate still gives 54 to
       67 degrees.
     - Low
     - The phase margin measured with the line load is the rule, not the hand ratios.
     - rail bench pm_deg at every corner
   * - C5
     - A one-shot delay node that is not reset still holds 12 to 28 % of VDD after the trim
       engine's 1 us of EN low, so the next preset pulse is shorter than in a separate run.
     - Low
     - Already so: an NMOS empties the delay capacitor while EN is low.
     - rail bench vsw_at_wake_mv (EN low for 1 us between bursts)
   * - C6
     - A PMOS StrongARM rests with both outputs low, so a NAND SR latch behind non-inverting
       buffers would see both inputs low and would not hold RXD.
     - Low
     - Already so: each buffer is a single inverter, so the NAND inputs rest high.
     - link bench errors (RXD held over each bit)
   * - D1
     - At fast_hot the follower gate sat only 8.0 mV above the OTA's output floor (the NMOS
       mirror's V_DSsat) at code 0 without the line, and with a 1.08 V supply 1.4 mV above its
       ceiling at code 7. Near that ceiling the OTA's gain was 12 to 15, so VSW settled 11 to
       16 mV under V_REFSEL at code 7 at every corner.
     - High
     - The input pair is 1u/5u on a 0.7 uA tail, the NMOS mirror 3.2u/8u with one finger fewer on
       the output side, the sink 2 uA, the follower 4.25u/2u and the preset replica three
       follower units. Both margins are at least 23.8 mV, but the rail error still reaches
       7.5 mV against its 5 mV stretch row (rail bench, run build/rail/attempt3, schematic).
     - rail bench gate_margin_hi_mv and gate_margin_lo_mv at every corner with vdd 1.08 and 1.32;
       rail_error_c0_mv, rail_error_c7_mv and rail_error_max_mv. The later change for the
       trimmed-code energy (sink 1.6 uA, follower 3.8u/2u) leaves 20.9 and 20.4 mV at fast_hot
       with 1.08 V (Design notes, trimmed-code energy).
   * - D2
     - The specification asks the trim to hold on the mismatch sample with the largest receiver
       offset, but the trim bench printed only six devices' threshold shifts, so its output did
       not show which of the ten samples that is.
     - Medium
     - Each trim sample runs a third ngspice session on the same devices, and so the same draw,
       with the receiver's pins driven from the bench. A triangle on the clock pin gives the
       comparator's two trip points, and a slow ramp on the data pin under a 4 MHz clock gives
       the latch's threshold. The bench prints both offsets and the larger of the two, and the
       README names the sample with the largest.
     - trim bench clock_offset_mv, latch_offset_mv and receiver_offset_mv; known-answer cases in
       tests/test_trim.tcl
   * - D3
     - This table's opening did not say what was run to find its cases.
       Two scripts opened with usage blocks instead of a title.
     - Low
     - The table's opening says that the cases were worked from the plan's figures and that no
       simulation was run. The scripts begin with a title, and their use is in the README.
     - this table; the first lines of scripts/score_link.tcl and scripts/trim_bench.tcl
   * - E1
     - The strings carry no current in sleep, so V_TH recharges toward VREF only through the
       upper segments, with a time constant of 1.6 to 3.0 us. In the engine's 1 us of sleep it
       reaches only 69 to 140 mV at codes 1 to 7, while a separate per-code run starts at 200 mV.
       At the first sampled bit the per-code run's V_TH is then 0.7 to 1.8 mV further from its
       final value than the engine's at codes 3 to 7 (typ), so a die within about 1 mV of a code
       boundary there could pass in the trim and fail alone.
     - Low
     - None. The fused code is one step above the lowest passing code, which moves V_TH by
       12.5 mV, and a fused link always wakes from a long sleep with V_TH at 200 mV, as the link
       bench does. At codes 0 to 2, where every trim bench sample lands, the two runs differ by
       at most 0.15 mV.
     - trim bench, code_error 0 on ten samples at typ
   * - E2
     - V_TH settles slowest at codes 6 and 7, through 394 and 400 kohm onto 2 pF (0.8 us at typ),
       not at code 5, where the link bench measures the wake.
     - Low
     - None needed. V_TH settles from above, so it can only delay a 1, and at 3.25 us it is within
       about 1.7 mV (typ) and 5 mV (slow_cold, estimated) of its final value against a half swing
       of 87.5 and 100 mV.
     - link bench at every code, typ, in the Model records document (no error, wake at most
       1.29 us)
   * - E3
     - At 8 Mb/s the lines draw about four times the 2 Mb/s current. At code 7, fast_hot and
       1.08 V, the follower gate then rises at least 41 mV and passes the OTA's ceiling, about
       6 mV further than before the change. The rail bench holds the gate window only with the
       2 Mb/s load.
     - Low
     - None. The 8 Mb/s row is a stretch row run at code 5, where the link makes no error at every
       corner. A wider follower would cost the code 0 floor at 2 Mb/s, which has 20.4 mV left.
     - link8 bench at every corner
   * - E4
     - The plan's energy table no longer closes. The static current it budgets gives about
       3.95 pJ per bit at code 1, against 4.95 pJ measured, so about 1 pJ per bit (1.7 uA) is
       unbudgeted, more than the 0.05 pJ of margin on the stretch row.
     - Low
     - None in the plan, which says the landed cells supersede its budgets. The model bench
       measures each half's static current at each code, and the clock comparator alone draws
       2.5 uA with RXCLK low against its 1.5 uA budget (Model records document).
     - link and trim_energy benches; model bench block runs
   * - P1
     - FAST low that also cut the OTA tail and the follower sink, at fast_hot with 1.08 V: the
       input pair's V_GS falls by 40 to 100 mV at a third of the tail, so the OTA's ceiling drops
       past the follower gate at code 7 (margin about -10 to -50 mV, against 20.9 mV), and at
       0.5 uA the follower's V_GS falls by at least 46 mV, so the gate reaches the OTA's floor at
       code 0.
     - High
     - FAST reaches only the receiver's clock comparator. The transmitter takes the pin and
       leaves it unconnected, so the OTA tail and the follower sink keep their currents in both
       modes.
     - rail bench gate_margin_hi_mv and gate_margin_lo_mv at every corner with vdd 1.08 and
       1.32, which hold for both FAST settings because the rail does not see FAST;
       `make ibias_range` (Crossings document)
   * - P2
     - A comparator cut to a third of its tail for 2 Mb/s, slow_cold with 1.08 V: the delay
       scales about as the current to the power -0.69, from 23.9 ns at 1.4 uA to 65 to 100 ns,
       past the 60 ns that the latch's sampling instant leaves, and a low-overdrive die at code 0
       goes past the half bit.
     - Medium
     - FAST low runs 7 of the comparator's 14 tail units with its second stage scaled to match,
       and its delay is held to 60 ns at codes 1 and 5. A die whose comparator is too slow at
       code 0 fails that code in the trim and is fused one code higher.
     - clkcmp_delay bench delay_2m_ns (own row clkcmp_delay_2m, at every corner, extracted);
       trim bench at typical with FAST low
   * - P3
     - Sleep at fast_hot: the rail cell drew 40.9 nA, of which the 3.8u/2u follower with VDD
       across it took 25.6 nA (about 6.7 nA per micron, more than a minimum-length device), and
       the comparator's long devices at least 10 nA, so a longer channel does not bring 172 nA
       under 40 nA.
     - High
     - Every path from VDD or VREF to VSS in sleep has two off devices in series: a switch in
       the follower's drain, headers on the OTA and comparator tails, a stacked string switch,
       and stacked EN-gated logic in the bias cells, selectors, predrivers, one-shot and latches,
       in the order of the per-device print at fast_hot.
     - sleep bench idd_na (own row sleep_all_na, at every corner); `make sleep_devices`
       (Design notes, hot sleep)
   * - F1
     - The follower gate window at fast_hot with 1.08 V held the 20 mV row only on the bench's
       sink, which runs at 0.556 uA there. At 0.5 uA the low margin computed to about 17 mV, and
       `make ibias_range` then measured 17.0 mV at 0.51 uA and 13.3 mV at 0.46 uA.
     - Medium
     - The window is wider: the OTA's input pair is 1u/10u and the follower 3.35u/2u, with the
       preset replica to match (Design notes, Swing rail loop, entry 12).
     - `make ibias_range` (Crossings document); rail bench gate_margin_hi_mv and
       gate_margin_lo_mv at every corner with vdd 1.08 and 1.32
   * - F2
     - The design notes gave 60.3 ns for the FAST low delay at code 1 on an earlier layout and no
       FAST low delay for the landed one, so nothing recorded showed the 60 ns row met.
     - Low
     - The delays at codes 1 and 5 at every corner are in the design notes (Clock comparator,
       entry 16).
     - clkcmp_delay bench delay_2m_ns (row clkcmp_delay_2m, every corner, extracted)
   * - F3
     - Two sleep paths keep one off device: the OTA's tail (VBP clamped to VDD, 0.72 nA at
       fast_hot) and the data latch's StrongARM tail (CLKB at VDD, about 0.1 to 0.3 nA).
     - Low
     - None. The OTA has no EN pin, and a header would need one and a local inverter that leaks
       about as much. A header on the latch's tail would slow the tail's turn-on, to which the
       kickback copies are timed. Both stay far inside the 40 nA row.
     - sleep bench idd_na at every corner (own row sleep_all_na)
   * - F4
     - The sleep figure adds the VDD and VREF currents with their signs. Gate leakage that enters
       from VDD and leaves through VREF (the kickback copies and the selectors' gates) cancels in
       the sum, so VDD alone draws at least 0.7 nA more than the figure at fast_hot.
     - Low
     - The sleep bench also prints VDD alone (idd_vdd_na) and the references (iref_na). At
       fast_hot (1.32 V, the corner's supply) they are 24.7 and -0.8 nA against 23.9 nA, still
       under 40 nA.
     - sleep bench idd_vdd_na and iref_na
   * - H1
     - Datasheet hysteresis figures were trip points on offset_clk's triangle, which crosses V_TH
       at (code + 1) x 2.5 mV/us; they grow with that rate.
     - Low
     - Datasheet and Crossings document name the triangle and its rate.
     - Both documents' comparator tables
