Design notes
============

Each entry is a failure met while designing a block, its cause, and the fix. Figures are from
the schematic unless they are marked as extracted, and each gives its bench and corner.

Interfaces
----------

1. The reference string has taps T1 to T15 and no separate T16 port. The top tap is VTOP itself,
   because a second port on the same node would need a device between them. The transmitter's
   selector takes T2, T4 and so on to T14, and VTOP for code 7.
2. sorli_clkcmp had a VBN port that nothing inside used, kept so that both comparators shared one
   bias port list. The receiver now has its own bias cell, which makes VBP only, and the port
   list is INP INN OUT VBP EN FAST VDD VSS.
3. The trim engine in ngspice d_cosim (Icarus) reported zero co-simulator ports until the source
   carried a `timescale` directive. The RTL now has one.
4. A command bench's netlist holds only the cells named by its `cell` key, and a listed parent
   cell's schematic brings its children's schematics with it, which hid the drawn receiver's
   extracted netlists from the link and trim benches. The configuration now lists only the nine
   leaf cells, and the benches include sorli_tx and sorli_rx from cells/.
5. The trim engine never raised done in a trim_energy run whose output folder had a capital
   letter, because ngspice lowers the case of a `.model` string and d_cosim then looked for the
   engine in another folder. The trim bench now stops with that reason when its run folder is not
   in lower case.
6. The bench's IBIAS sink is an NMOS mirror of two 1u/4u devices fed from 1.75 Mohm, and its
   output runs above its reference, because the sink's drain sits at the bias cell's VBP while the
   diode sits at its own V_GS. Measured through a 0 V source in the sink's drain, IBIAS is
   0.583 uA at typ and 1.2 V, 0.440 and 0.612 uA at slow_cold with 1.08 and 1.32 V, and 0.556 uA
   at fast_hot with 1.08 V (rail, ibias_ua,  on the cells of commit 388da82 with
   the sink probe that commit 55dead4 added, schematic). The benches therefore run every current mirrored from VBP about 17 %
   above its value at 0.5 uA, which puts the energy per bit on the high side. The benches were
   left as they are, because every row and earlier figure was measured with that sink, and the
   bias range records (Crossings document) set the current at 0.45, 0.5 and 0.55 uA themselves.

Swing rail loop
---------------

1. A short-channel input pair (1u/0.13u) put the follower gate above the OTA's output ceiling at
   code 7 with the line load: 5.6 mV over at typ and 54 mV at fast_hot, with up to 28 mV of rail
   error. In this kit a short PMOS has the lower \|V_GS\| and a low output resistance, and fast_hot
   is the tight corner. The pair is now 1u/2u (rail bench, all three corners).
2. With R_C of 210 kohm and C_C of 2.4 pF the phase margin was fine but the wake took 1.8 us at
   code 0 and 2.5 us at code 7. With the follower at 1 uA the crossover, about
   gm_OTA x R_C x gm_f / C_RES, was only 0.6 Mrad/s, and the OTA slewed C_C at 0.2 V/us. R_C is
   now 1.26 Mohm (three rppd pieces, since a piece is at most 1 mm long) and C_C 0.6 pF, so
   gm_OTA x R_C is about 5.
3. A replica fed with about 6 uA through 150 kohm preset the gate 28 mV above the code 0 final
   value at fast_hot. VSW overshot, drained only through the sink and the line, and the wake took
   2.8 us. The feed is now 300 kohm, so the preset stays below the final value.
4. C_C of 0.55 pF let code 0 overshoot out of the 5 % band at fast_hot (2.16 us), and 0.8 pF made
   code 7 take 2.14 us at slow_cold. 0.6 pF lies between, close to the code 0 overshoot edge.
5. PRE lasted only 0.28 us at fast_hot with a 240 kohm delay resistor; it is now 270 kohm
   (0.32, 0.41 and 0.55 us at fast_hot, typ and slow_cold). The preset itself completes in under
   0.1 us, so a longer pulse only delays the loop.
6. In the first cut VSW settled 11 to 16 mV under V_REFSEL at code 7, because the
   five-transistor OTA has a gain of only 12 to 15 with its output near 0.5 V.
7. In the first cut the gate window was narrow at fast_hot. With the bench current at 0.5 uA the
   low margin was 8.0 mV and the high margin 33.3 mV (rail bench, fast_hot). At fast_hot with a
   1.08 V supply and the earlier 0.58 uA bench current the high margin was -1.4 mV, since the
   bench's bias current falls with the supply and lowers the OTA's ceiling. The rail bench now
   holds both margins to 20 mV at every corner with 1.08 and 1.32 V, and entries 8 to 11 record
   how the window was widened.
8. The first attempt lengthened the input pair to 1u/8u for a higher \|V_GS\| - V_DSsat and made
   the NMOS mirror wide and long (12u/16u against 11u/16u). The output side has one finger
   fewer, so the OTA's offset is zero with G above MIR instead of at MIR. The margins held (at
   least 32.5 mV high and 22.6 mV low, both at fast_hot with 1.08 V), but the worst rail error
   was still 9.6 mV, the phase margin fell to 50 deg, and code 0 took 3.1 to 4.0 us to settle
   (rail bench, run build/rail/attempt1, schematic, three corners at 1.08 and 1.32 V). Half the
   tail current must charge the mirror's 370 um2 of gate at every wake, and the long pair has
   less gm than the 1u/2u pair. The same pair with the first-cut mirror settled in
   2.34 us at code 0 (run build/rail/chk1, typ, 1.2 V).
9. The second attempt doubled the sink to 2 uA, which narrows the follower's V_GS spread between
   code 0 without the line and code 7 with it, and used the room for a shorter pair (1u/3u) and a
   smaller mirror (4u/4u against 3.6u/4u, 10 and 9 fingers). The follower became 5.5u/2u and
   the preset replica three follower units instead of five, because each unit must run near the
   follower's code 0 current, now about 1 uA. The margins held (28.2 mV high and 24.6 mV low at
   fast_hot with 1.08 V) and code 0 settled within 1.71 us, but the rail error reached 9.1 mV
   at fast_hot and code 7 took 2.27 us at slow_cold (rail bench, run build/rail/attempt2,
   schematic). A 4 um NMOS load has too little output resistance at 0.25 uA for the gain needed.
10. The third attempt is the landed design. The pair is 1u/5u on a 0.7 uA tail (seven units),
    the mirror 3.2u/8u against 3u/8u (16 and 15 fingers of 0.2u), the follower 4.25u/2u, the
    sink 2 uA and the replica three follower units. The 8 um mirror raises the OTA's gain, and
    its 51 um2 of gate still charges well within the wake. The extra tail current restores
    most of the pair's gm and keeps code 7 within 2.26 us at slow_cold. The table gives the
    rail bench figures (run build/rail/attempt3, schematic).

    ========== ====== ========= ========= =========== ======== =================
    Corner     VDD    High      Low       Worst error PM       Settle, code 0, 7
    ========== ====== ========= ========= =========== ======== =================
    typ        1.08 V 44.6 mV   128.6 mV  6.3 mV      64.1 deg 1.65, 2.07 us
    typ        1.2 V  61.9 mV   131.3 mV  6.9 mV      65.3 deg 1.48, 1.99 us
    typ        1.32 V 78.3 mV   133.7 mV  7.5 mV      66.0 deg 1.35, 1.93 us
    slow_cold  1.08 V 58.1 mV   235.4 mV  5.6 mV      66.2 deg 1.71, 2.26 us
    slow_cold  1.32 V 92.2 mV   239.8 mV  6.8 mV      66.8 deg 1.33, 2.06 us
    fast_hot   1.08 V 25.1 mV   23.8 mV   5.6 mV      61.9 deg 1.44, 1.76 us
    fast_hot   1.32 V 57.7 mV   30.6 mV   6.7 mV      64.1 deg 1.21, 1.62 us
    ========== ====== ========= ========= =========== ======== =================

    The sink and tail add about 1.2 uA of static current, and VSW at code 5 is now 151.5 mV
    instead of 141.2 mV, which adds line energy. The link at code 5 takes 7.62 pJ per bit at
    typ against 6.64 pJ before the change, with no bit errors and a wake of 0.78 us (link
    bench, typ, runs build/rail/link and build/rail/link_base, transmitter on the schematic).
11. Open: the rail error's stretch row (at most 5 mV) is missed. The worst error is 7.5 mV, with
    VSW above V_REFSEL at code 0 without the line (typ, 1.32 V), and the largest error under
    V_REFSEL is 5.6 mV at code 7 with the line (fast_hot, 1.08 V). The mirror's finger skew
    only centres the error. Its spread is the gate's swing from code 0 without the line to
    code 7 with it (0.29 V at fast_hot with 1.08 V) divided by the OTA's gain. With the same
    mirror, a 1u/3u pair on a 0.6 uA tail held the error to 5.7 mV but left only 12.1 mV of low
    margin at fast_hot with 1.08 V (run build/rail/pair3). The window and the gain therefore
    still pull against each other. More sink current widens the window but hardly changes the error.
12. The bias range records (`make ibias_range`) set the bench's IBIAS itself. At fast_hot with
    1.08 V the low gate margin was 13.3, 17.0 and 20.4 mV with 0.46, 0.51 and 0.55 uA sunk, and
    the high margin 20.3 to 20.4 mV (`make ibias_range` on the rail and OTA cells of commit
    388da82, schematic). The window held the 20 mV row only because the bench's sink runs above 0.5 uA
    (Interfaces, entry 6), since the follower's V_GS falls with the sink current. The window was
    widened in one step, tried at fast_hot with 1.08 V and 0.46 and 0.51 uA on the rail bench
    alone (working copies of the same cells, each changed as below):

    ================================ ============ ============ ===========
    OTA pair, follower               High, mV     Low, mV      Worst error
    ================================ ============ ============ ===========
    1u/5u, 3.8u/2u (before)          20.3, 20.4   13.3, 17.0   5.6 mV
    1u/8u, 3.1u/2u                   15.2, 15.1   27.1, 31.5   8.2 mV
    1u/6.5u, 3.5u/2u                 20.6, 20.6   19.1, 23.2   7.2 mV
    1u/6.5u, 3.3u/2u                 14.6, 14.6   22.5, 26.7   7.6 mV
    1u/8u, 3.45u/2u                  26.1, 26.1   20.9, 25.1   7.6 mV
    1u/8u, 3.35u/2u                  23.1, 23.1   22.6, 26.8   7.7 mV
    1u/10u, 3.35u/2u (landed)        30.9, 31.0   23.7, 28.1   8.1 mV
    ================================ ============ ============ ===========

    The longer pair raises the OTA's ceiling and the narrower follower lifts the gate back toward
    the middle of the window. The 1u/8u pair with the 3.35u/2u follower held every rail row on
    the bench's own sink and at 0.46 to 0.55 uA (rail, commit 63004bb, schematic), but in the
    ten mismatch samples at fast_hot with 1.08 V the high margin fell to 15.2 and 19.1 mV in two
    of them (`make ibias_range`, commit 63004bb). A 1u/10u pair adds about 8 mV to the ceiling:
    with the 3.35u/2u follower the samples keep at least 22.9 mV high and 24.9 mV low, and with a
    3.2u/2u follower one sample fell to 18.1 mV high (records configuration of the bias range,
    working copies of commit 63004bb). The landed design is the 1u/10u pair and the 3.35u/2u
    follower, with three 3.35u/2u units in the preset replica. On the bench's own sink it has
    30.9 and 32.4 mV of high and low margin at fast_hot with 1.08 V, and every rail row holds at
    every corner at 1.08, 1.2 and 1.32 V. The cost is the OTA's lower gm: code 7 settles in
    2.58 us at slow_cold with 1.08 V against 2.26 us, code 0 in 2.36 against 1.77 us, and the
    worst rail error of the stretch row is 9.8 mV (typ, 1.32 V) against 7.5 mV (rail, on a
    working copy equal to the landed cells).

Clock comparator
----------------

1. The first offset bench was voided on every run, because `{vth}` is not substituted inside
   `.control`. V_TH is now measured from the threshold source node.
2. The first cut drew 1.84 uA at typ with OUT low, since its 1:1 second-stage mirror copied the
   whole tail current. The static branch was halved and only the branches without static current
   were strengthened: 1.49 uA.
3. The delay was 27 ns at typ and 36 ns at slow_cold, over the 25 ns wanted for 8 Mb/s. The
   first-stage loads were 1 um long with about 2 um2 of gate each. The load gate area was cut by
   four and the PMOS mirror shortened to 0.5 um: 16 ns at typ and 21 ns at slow_cold.
4. The shorter loads cut the hysteresis on offset_clk's triangle (15 mV/us at code 5) to 3.5 mV
   and raised the offset sigma to 5.0 mV. The cross-coupled ratio went from 1.1 to 1.15 and the
   loads became 0.5u/1u: 3.97 mV sigma over 30 samples at typ, 5.8 mV of hysteresis on that
   triangle.
5. Open: the hysteresis on offset_clk's triangle falls at code 0, where the triangle crosses V_TH
   at 2.5 mV/us (2.8 mV at typ, 1.1 mV at fast_hot, 0.4 mV at worst over 30 samples), and the delay
   at code 0 reaches 146 ns in the sample whose offset nearly cancels the 12.5 mV overdrive.
6. The first layout joined every net through one channel of Metal3 tracks on each side of a row
   and Metal2 spines at the cell's sides. Its extracted delay was 54.6 ns at typ against 17.1 ns
   for the schematic (clkcmp_delay, typ, 1.2 V). LEFT and RIGHT ran side by side in every channel
   and on their spines (10.3 fF between them), and OUTB lay beside OUT (5.1 fF). Schematic runs
   with plain capacitors added showed about 1.2 ns per fF between LEFT and RIGHT and 1.3 ns per fF
   between OUTB and OUT at typ. The layout was restacked so that facing rows share a channel with
   their columns on the same nets, the input pair is one ABBA diffusion in each of two rows, and
   Metal4 spines stand over the pads of LEFT, RIGHT, MIRROR and OUTB. Their extracted wiring is
   now 8.3, 7.1, 2.6 and 6.2 fF, with 0.85 fF between LEFT and RIGHT.
7. With that wiring the delay was still 27.0 ns at typ and 37.5 ns at slow_cold (clkcmp_delay,
   extracted). The schematic with the same wire loads as plain capacitors gave 37.0 ns at
   slow_cold, and the schematic alone gives 22.4 ns there, so the 2.6 ns left for wiring is less
   than any routing of these nets takes. The tail now has fourteen bias units (1.4 uA): 18.5 ns
   at typ, 23.9 ns at slow_cold and 16.0 ns at fast_hot (clkcmp_delay, extracted). The supply
   current with OUT low rises from 1.32 to 2.54 uA at typ in the same bench. The offset sigma is
   4.39 mV over 30 samples (offset_clk, typ, 1.2 V, extracted comparator with the schematic bias
   cell).
8. Magic's generator centres the diffusion on its 5 nm grid, so XM5 and XM6 are drawn 0.58 um
   wide instead of 0.575 um. LVS accepts this within its 1 % and the extracted netlist simulates
   0.58 um.

9. The FAST pin switches tail units. Seven 1u/2u units always run behind a header (XMH, off in
   sleep), and seven more join through a mode switch (XMFS) when FAST is high. The second stage
   needs no switch of its own, because XM8 copies the diode loads' current, so it halves with the
   tail. The comparator draws 1.31 uA with FAST low and 2.47 uA with FAST high at typ, against
   2.54 uA before (clkcmp_delay, typ, extracted).
10. In sleep at fast_hot the comparator drew 19.5 nA (offset_clk, `--samples 0`, extracted,
    commit 288a8a9). A print of every device's drain current in sleep showed where: the sleep
    pull-up into XM9 (7.3 nA), the mirror diode into XM8 (6.2 nA), the output PMOS into XMON
    (4.2 nA) and the tail (1.3 nA, with VBP clamped to VDD). XM8 and XM9 now share a footer
    (XMF) that is off in sleep, the output PMOS has an ENB switch in series, the tail has its
    header, and the EN and FAST inverters are stacked on both sides.
11. The first redraw put the header, the mode switch, the footer and both inverters in the two
    middle rows of the comparator. The delay with FAST high rose from 23.9 to 28.0 ns at slow_cold,
    and the delay with FAST low at code 1 reached 64.8 ns against 60 ns (clkcmp_delay, extracted,
    commit 07fb505). The new tracks in the middle channels lengthened the Metal4 spines of LEFT,
    RIGHT and OUTB, which raised LEFT to RIGHT from 0.85 to 1.11 fF and OUTB to RIGHT from 0.81 to
    1.19 fF. The inverters now stand in a row of their own at the bottom and the header and mode
    switch in a row at the top, next to the tail: 26.1 ns at slow_cold and 60.3 ns at code 1.
12. The output PMOS was first stacked as two devices gated by OUTB, which doubled the gate load on
    OUTB, and OUTB's rise sets the delay. The series device is now gated by ENB instead: 25.7 ns at
    slow_cold. The 2u header, 1u switch and 1u footer also dropped a few millivolts, so the
    comparator drew 2.40 uA against 2.54 uA before at typ. They are now 4u, 2u and 2u: 2.47 uA and
    25.4 ns.
13. In copies of the extracted netlist at slow_cold, FOOT's 0.67 fF to OUT and 0.49 fF to OUTB cost
    0.45 ns, OUT's wiring 0.4 ns, and the footer's resistance nothing. A VSS shield between FOOT and
    the other tracks lengthened every inner spine by one more track and gave 25.6 ns, so it was
    dropped. XM11, the mirror output that pulls OUTB up, draws no static current, and it was made
    stronger instead. At 1.5u (three times XM10) the rising delay limited at 24.6 ns, and at 1.3u
    the two edges are even: 24.3 ns at slow_cold (clkcmp_delay, extracted, commit 851d4c9). Each
    step in entries 11 to 13 was run with
    `signoff sim signoff/sorli_clkcmp.toml clkcmp_delay --corner typ,slow_cold` on the extracted
    comparator. The intermediate layouts were not committed.
14. The delay bench copies each input pair device outside the comparator, with its four terminals
    buffered from the comparator's nodes, and reads V_DS and V_DSsat from the copy, because an
    extracted netlist numbers its devices. The figure is the smaller of the two devices' margins
    over the third pulse. With FAST low it is at least 29.8 mV at codes 0 and 1 and 21.7 mV at
    code 5 at every corner. With FAST high at code 5 the conducting device sits at the edge of
    saturation between pulses, at -1.2, 1.5 and -10.7 mV at typ, slow_cold and fast_hot
    (clkcmp_delay, extracted, `signoff run signoff/sorli_clkcmp.toml` at commit a4ba9cf). The
    delay row at 8 Mb/s holds there, but the pair is not saturated through the whole cycle.

15. With FAST low the hysteresis on offset_clk's triangle (15 mV/us at code 5, 2.5 mV/us at code 0)
    is larger than with FAST high: 8.18 against 7.16 mV on nominal devices at code 5, and 3.81 to
    18.18 mV over 30 samples (offset_clk, typ, extracted, commit cb3f4bc, with `--samples 0` and
    `--at fast=1` for the nominal pair). At code 0 it is 3.81, 6.01 and 1.76 mV at typ, slow_cold
    and fast_hot with FAST low, and 3.48 and 1.58 mV at typ and fast_hot with FAST high
    (`--at vth=0.0125 --at vswing=0.025`, `--samples 0`, commit 04c0572). Mismatch at code 0 was
    not run. The offset sigma with FAST low is 3.46 mV over 30 samples with a mean of -0.76 mV,
    against 3.52 mV before.
16. On the landed layout the delay with FAST low is 45.1, 56.6 and 38.8 ns at code 1 and 29.1,
    36.9 and 25.3 ns at code 5 (typ, slow_cold and fast_hot), under the 60 ns of the row
    clkcmp_delay_2m, and 19.8, 24.3 and 17.8 ns with FAST high at code 5 against 25 ns
    (`signoff run signoff/sorli_clkcmp.toml` at commit a4ba9cf, extracted). At code 0 the delay
    with FAST low reaches 65.7 ns at typ and 82.1 ns at slow_cold (offset_clk, `--at code=0`,
    commit 4383834, extracted). A die whose comparator is that slow at code 0 fails code 0 in the
    trim and is fused one code higher.

Data latch
----------

1. The threshold fell outside the search range in 22 of 30 samples, because with only 1 kohm and
   5 fF on INP the tail edge coupled about 18 mV onto INP during the decision. The offset bench now
   puts the receiver pin's 2 pF on INP, as in the link.
2. With a 0.2 ns maximum time step, coarse steps moved the threshold by up to 0.5 mV, since the
   decision resolves in well under 1 ns. The search uses a 10 ps maximum step.
3. The 2 um2 input pair kicked V_TH by 8 mV. Copy devices on each gate, with source and drain on a
   delayed clock, return most of that charge, and a 9.8 kohm rppd in series with each gate keeps
   the remaining 100 ps spike off the pins: 1.4 to 1.7 mV at all three corners.
4. A NOR SR latch hung directly on the StrongARM outputs gave -2.5 mV of systematic offset,
   because only the side that flips the latch sees its output move. Equal inverter buffers now
   load both outputs, followed by a NAND SR latch: 0.05 mV nominal.
5. With a strong tail (4u/0.13u) the offset sigma was 19 mV over 29 samples, because the pair ran
   at a large overdrive and passed the latch PMOS mismatch to the input about 2.5 times over. A
   weak tail (0.5u/1u) and a wider pair (8u/0.25u) give 6.24 mV over 30 samples at typ, against
   the 5 mV design target and the 8 mV limit.
6. After the weak-tail change the pair reached full inversion about 10 ns after the edge while
   the copies still switched at once, so the kick became -8 to -11 mV. A weak NMOS (0.15u/2u) in
   the delayed-clock inverter restores the timing.
7. The latch takes 0.23 pJ per bit at typ, so the plan's 0.25 pJ line for predrivers, the receiver
   clock and the latch is nearer 0.35 pJ.
8. The first drawn latch was about four times slower than its schematic and had a systematic
   offset. On nominal devices it gave 6.40 mV of offset, 10.2 ns from the clock to Q and 842 fJ
   per cycle, against 0.05 mV, 2.7 ns and 226 fJ for the schematic (offset_dat, typ, 1.2 V,
   `--samples 0`, extracted and schematic). Every net ran to a column of spines at the cell's
   left edge on shielded Metal3 tracks, which put 32 to 36 fF on MIDN, MIDP, S and R, and the two
   halves differed by 1.3 to 1.8 fF. A plain 1 fF capacitor added to the schematic moves the
   offset by 7.7 mV on MIDN, 12.7 mV on S, 0.1 mV on GATEN and not at all on SB (offset_dat,
   typ, schematic), so the halves must match to about 0.1 fF.

   The latch is now drawn as two mirror images about a vertical axis. A core row lists its left
   half from the axis, and the right half repeats it mirrored with every device and net replaced
   by its twin. The input pair and its copies are ABBA BAAB rows with dummies at both ends, and
   each cross-coupled pair is a cross-quad over two rows with a dummy outside each device. Each
   half of a twin net has its own short tracks and a Metal4 spine at a mirrored place, and a
   Metal5 line joins it to the other half. TAIL, CLKB, CLKD and EN pass the core on a spine on
   the axis or on a mirrored pair, and the supply spines stand at both edges. The shields were
   dropped, because a clock beside S now lies beside R as well. The clock gate, the tail and the
   delayed clock sit in two rows above the core, and the SR latch in two rows below it. The
   halves were joined in four ways (offset_dat, typ, 1.2 V, `--samples 0`, extracted):

   .. list-table::
      :header-rows: 1

      * - Joining of the halves
        - Offset (mV)
        - Clock to Q (ns)
        - Energy (fJ)
        - What was left unequal
      * - Metal5 lines 0.3 um below and above a rail, tail at the centre of the pair row
        - 0.63
        - 4.61
        - 367
        - The tail's drain and source straps lie on opposite sides of the axis, so MIDP had
          4.15 fF to TAIL and MIDN 4.02 fF, and the reverse to VDD.
      * - The same, with the tail in the clock row and TAIL on an axis spine
        - 0.54
        - 4.90
        - 384
        - A rail does not shield a Metal5 line from the channel on its own side. GATEP had
          0.91 fF to MIDN and GATEN 0.82 fF to MIDP, and S 3.31 fF to VSS against 3.25 fF for R.
      * - Clock rows above the core, spines 1 um apart, and the lines twisted at the axis with
          one net of each pair crossing on Metal4
        - -0.44
        - 4.59
        - 370
        - The Metal4 piece lies over the VDD rail, so MIDP had 2.91 fF to VDD and MIDN 2.78 fF,
          and S 0.08 fF more than R.
      * - The four latch lines nested in a 3 um gap between the core's last VDD rail and its
          first VSS rail, each pair placed evenly about the middle of the gap
        - -0.15
        - 4.82
        - 371
        - MIDN has 17.19 fF of wiring and MIDP 17.20 fF, and S and R 13.81 fF each.

   The last layout is kept. Its sign-off run passes DRC, LVS and the clock-to-Q row at all three
   corners, with 6.86 ns at slow_cold against 14.5 ns before (latch_delay, extracted), and the
   cell measures 2625 um2 against 3057 um2. The offset sigma is 5.86 mV over 30 samples with a mean of
   -0.96 mV (offset_dat, typ, 1.2 V, extracted). At all five crossings the systematic offset is
   -0.15 mV, and the search at ss, -40 C and 1.08 V, which the first latch voided, now decides in
   time (offset_dat and latch_delay, extracted, in the Crossings document). The gate lines still
   run below and above one rail, since GATEN and GATEP differ by 0.01 fF and the offset moves by
   only 0.1 mV per fF there.

9. In sleep at fast_hot the latch drew 32.8 nA (offset_dat, `--samples 0`, extracted, commit
   288a8a9), with the clock high as in that bench. Every path that is off in sleep had a single
   device: the CLKA inverter's PMOS (7.5 nA), the output PMOS (7.5 nA), the CLKD inverter's NMOS
   (4.7 nA), the NAND latch's two PMOS (4.9 nA), the clock gate's EN device with CLK high and the
   S and R buffers' NMOS. The clock gate, the S and R buffers, the NAND latch and the output buffer
   are now two devices in series on each side, the clock gate's NMOS stack holds EN twice, and
   the off sides of the CLKA and CLKD inverters are stacked: 15.3 nA (schematic). The stacked
   output PMOS and CLKA pull-up were then narrowed to 1u each, because RXD is one small gate and
   CLKD falls slowly anyway: 13.5 nA (schematic) and 12.8 nA (extracted, commit 07fb505).
10. Two in series cut the leakage of a pair by only 2.5 to 4 times at fast_hot. The largest part
    left is the CLKD inverter. CLKD is high in sleep, so the kickback copies' channels stay
    inverted and about 0.95 nA tunnels through the gate of each copy into GATEP and GATEN, and
    from there into the data pin and V_TH. That current would move a floating 2 pF V_TH by about
    47 mV in 100 us. An attempt gated CLKA with EN, which holds CLKD low in sleep. It saved only
    0.7 nA, because the CLKD pull-up then had to be stacked, and the copies' channels formed at
    every EN rise, which stepped V_TH. The kick rose from 1.15 to 5.48 mV (latch_delay, typ,
    schematic) and the offset search read 10.7 mV on nominal devices (offset_dat, fast_hot,
    `--samples 0`, schematic), because the step lands inside the search's first clock. It was not
    kept. A V_TH held over a pause will need the copies' gate current taken into account.

Receiver sleep at fast_hot
--------------------------

Both receiver blocks were taken through a print of every device's drain current in sleep at
fast_hot, in a copy of the deck that `signoff sim` writes for offset_clk and offset_dat (an `op`
and then `show n : ids`, with the kit's .spiceinit beside it). The Clock comparator and Data
latch sections give the paths that it found and what was done to each. The figures below are the
benches' own sleep currents, from transients with the nodes settled (`signoff sim
signoff/sorli.toml offset_clk offset_dat --corner fast_hot --samples 0`, extracted blocks).

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Before (commit 288a8a9)
     - After (commit a4ba9cf)
   * - sorli_clkcmp
     - offset_clk sleep_na
     - 19.5 nA
     - 4.01 nA
   * - sorli_latch
     - offset_dat idd_sleep_na
     - 32.8 nA
     - 12.8 nA
   * - Both
     -
     - 52.3 nA
     - 16.8 nA

The pair was meant to reach about 5 nA together, and it does not. In the latch's print after the
change, the CLKD inverter carries the most (4.3 nA, of which about 1.9 nA goes through the gates
of the kickback copies), then the NAND latch's HOLD side (2.0 nA), the output buffer (1.7 nA),
the clock gate (1.5 nA with the clock high) and the CLKA inverter (1.2 nA). Each of these already
has two off devices in series. In the comparator the output stage (1.3 nA) and the second
stage's footer (1.0 nA) lead. The widened header and footer of entry 12 of the Clock comparator
section took the comparator from 3.33 nA (commit 07fb505) to 4.01 nA.

Drawn areas after the change, from the sign-off runs of the blocks' own configurations at commit
a4ba9cf: sorli_clkcmp 1514.6 um2 (931.7 um2 before) and sorli_latch 2729.9 um2 (2624.7 um2
before). The comparator grew because the logic row at the bottom and the header row at the top
were added to its stack, and because the rows between its inner spines were kept short.

Trim bench
----------

1. The engine ran each code in half the expected time, because the ngspice bridge into Icarus had
   a band between its two input thresholds. Each falling clock edge passed through the unknown
   state, and Icarus counted 1 to X and X to 0 as two negative edges. The bridge now has a single
   threshold at VDD/2.
2. The first bench released rst_n before the first falling clock edge, so the reset relied on
   the initial low level reaching Icarus as an edge. It was not shown to fail on its own (the
   bridge fault above hid it), but the bench now holds rst_n low over two falling edges.
3. A `>` inside an ngspice control expression is read as an output redirection. The bench uses
   `gt` and `ge`.
4. The per-code runs stopped after code 0 in every sample, because a vector made by `let` before
   a `tran` is not in the plot that the `tran` makes, so the test of the engine's choice read a
   missing vector. The choice is now kept in a control variable. Three of ten samples at typ had
   given a code error of 1 this way, since the engine's code 1 was never checked.
5. A right engine on a die whose lowest passing code is 7 fuses code 7 with fail low, and the
   bench then ran the per-code runs only up to code 6. With seven failing verdicts it expected
   nothing and reported a code error of 1. Code 6 passing gives the same engine result, so the
   bench now runs code 7 as well whenever the engine fuses 7 (trim::highest_code), and
   tests/test_trim.tcl judges right and wrong engines at the lowest passing codes 0, 6, 7 and
   none.

Logic bench
-----------

1. The bench passed four wrong engines: one that sent 7 bits, one that sent an alternating
   pattern instead of PRBS5, one that never compared the last bit and one that fused code 0
   after code 7 passed. Its cases set a receiver offset, which fails every bit of a code alike
   whatever the pattern, and no case had code 7 as its lowest passing code. The testbench now
   checks every burst's 31 launches on tx_d against PRBS5 and counts one burst per code tried,
   and has a case with code 7 as the lowest passing code and one in which only the last bit is
   received wrong below code 4. tests/test_trim_faults.tcl applies each slip
   (tests/faults/trim_*.patch) to a copy and expects case failures.
2. With the measured typical parameters in place of nominal ones, case 1 (a positive data latch
   offset between the levels that fail code 0 and pass code 1) had a window of only 19.36 to
   21.34 mV, because the rail settles to 31.9 mV at code 0 instead of 25 mV, and the testbench
   reported the case as set wrongly (`tclsh scripts/logic_bench.tcl` on the typical parameter
   file, before the fix). At 125 ns the model passed that offset only from code 2. A negative
   offset there has a window of 12.5 mV, so case 1 now uses one.

Link benches
------------

1. The whole-link transient stopped with "timestep too small" at a clock edge in some runs (typ at
   12.3 us, slow_cold at 41.0 us, typ at code 1 at 32.0 us), with the trouble reported at EN or
   VREF. Changing the maximum step, the integration order or gmin moved the stop or left it, and
   trapezoidal integration stopped earlier. A 1 Tohm shunt on every node (`rshunt`) let all three
   runs finish, so every link bench now sets it. It adds at most about 0.4 nA to the sleep figure.
2. The first trim engine deck ran the per-code runs in the same ngspice session as the engine, and
   one sample hung in the second transient with the Icarus co-simulation started again. The
   per-code runs now have a session of their own. Both sessions print the mismatch of the
   comparator, latch and OTA input pairs, and the bench fails if they differ.
3. With the default truncation tolerance, the per-code run at code 0 of one mismatch sample read 8
   of 31 bits wrong, while the engine run on the same draw read them all right. The same run with
   `trtol=1`, or started 2 us later, was checked: the tight tolerance read every bit right and the
   later start still failed, so the latch's decision at a few millivolts of overdrive depended on
   the time step. Every link bench now sets `trtol=1`, which makes the link run take 5.5 minutes
   of CPU instead of 3.8.
4. The energy per bit at the trimmed code, 4.14 pJ on the schematic receiver, rose to 5.33 pJ
   with the first drawn receiver and to 5.72 pJ with the redrawn latch and the repaired rail,
   against the 5 pJ stretch row (trim_energy, typ, code 1, extracted receiver). At code 1 the
   lines take about 0.5 pJ and the rest is static current at 0.6 pJ per uA. The clock
   comparator's tail is 1.4 uA for its 8 Mb/s delay, and the rail's sink was 2 uA for its gate
   window. The Trimmed-code energy section records how it was brought under the row.

Trimmed-code energy
-------------------

1. An operating point of the link deck at code 1 (typ, EN high, clock and data held, schematic
   receiver, run outside the benches) draws 7.43 uA from the supplies and both references. Each
   bias cell carries about 0.59 uA of bench current and 0.12 uA in its VBN branch, and each
   string 0.5 uA. The OTA takes 0.83 uA, the rail's sink 1.80 uA (it is in triode with VSW at
   55 mV), and the clock comparator most of the rest. Over the 66.5 us that the link bench
   integrates, 1 uA costs 0.63 pJ per bit, so 1.15 uA had to go. The bench currents and the clock
   comparator stay as they are, which leaves the strings, the VBN branches, the OTA tail and the
   sink. A longer string raises the impedance behind V_TH (2 pF, with the latch's kickback and
   a wake that starts from VREF, since the string carries no current in sleep). A smaller sink
   widens the follower's V_GS spread and costs gate margin, of which fast_hot at 1.08 V had
   only 25.1 mV high and 23.8 mV low. A smaller OTA tail lowers the ceiling and slows the wake,
   so it was not cut.
2. The first attempt is the landed design. Each string segment is 197u of rppd (100 kohm, so
   0.125 uA through a 1.6 Mohm string). The VBN branch is two PMOS units in series into two
   stacked NMOS units, which halves its current and keeps every sink unit at 0.1 uA. The sink
   has sixteen units (1.6 uA) and the follower is 3.8u/2u, which centres G in the window. The
   operating point above then draws 6.19 uA. The link at code 1 takes 4.95 pJ per bit with no
   errors, a wake of 1.29 us and VSW at 55.8 mV (link bench, typ, `--at code=1`, run
   build/run-energy/a1_link1, extracted receiver). The rail bench holds every row it held
   before (run build/run-energy/a1_rail, schematic, three corners), though the fast_hot window
   at 1.08 V is now nearly used up.

   ========== ====== ========= ========= =========== ======== =================
   Corner     VDD    High      Low       Worst error PM       Settle, code 0, 7
   ========== ====== ========= ========= =========== ======== =================
   typ        1.08 V 39.0 mV   127.4 mV  6.3 mV      62.2 deg 1.75, 2.04 us
   typ        1.2 V  56.7 mV   130.0 mV  7.0 mV      63.8 deg 1.57, 1.95 us
   typ        1.32 V 73.5 mV   132.1 mV  7.5 mV      64.9 deg 1.43, 1.89 us
   slow_cold  1.08 V 51.6 mV   236.6 mV  5.6 mV      65.2 deg 1.85, 2.27 us
   slow_cold  1.32 V 86.3 mV   240.5 mV  6.7 mV      66.8 deg 1.46, 2.07 us
   fast_hot   1.08 V 20.9 mV   20.4 mV   5.8 mV      59.4 deg 1.52, 1.75 us
   fast_hot   1.32 V 54.6 mV   26.7 mV   6.9 mV      62.2 deg 1.26, 1.55 us
   ========== ====== ========= ========= =========== ======== =================

   At code 5 the link makes no error at any of the three corners. It takes 6.37 pJ per bit at
   typ against 7.19 pJ before, and its wake is 0.98, 1.29 and 0.90 us at typ, slow_cold and
   fast_hot against 0.78, 0.86 and 0.77 us (runs build/run-energy/a1_link5_typ and a1_link5).
   V_TH starts each wake at VREF and now settles through 375 kohm at code 5 (0.75 us with its
   2 pF) against 88 kohm before, and through 175 kohm at code 1. The trim_energy bench returns
   code 1 and 4.95 pJ (typ, run build/run-energy/a1_trim_energy, extracted receiver). The sleep
   current is 4.32 nA (sleep bench, typ, run build/run-energy/a1_sleep).

   The trim bench gives no code error in any of its ten samples, with code 1 in nine and code 2
   in the first (typ, run build/run-energy/a1_trim, extracted receiver). Its ten mismatch draws
   are not the earlier ten, likely because the bias cell now holds two more devices. The first
   sample's clock comparator has -9.25 mV of offset, the largest of the ten. The offset_clk bench,
   which holds the bias cell as well, gives a sigma of 3.52 mV over 30 samples against 4.39 mV
   (typ, run build/run-energy/a1_offset_clk). The link at 8 Mb/s makes no error at any corner,
   with a wake of 1.24, 1.37 and 1.10 us at typ, slow_cold and fast_hot (link8 bench, runs
   build/run-energy/a1_link8_typ and a1_link8).
3. A wider window was tried on the rail bench alone. A 1u/8u input pair raised the high margin
   at fast_hot with 1.08 V from 20.9 to 36.5 mV with sixteen sink units, and with twelve units
   and a 3.1u/2u follower it held 24.3 mV high and 21.4 mV low. That would save another 0.23 pJ,
   but the worst rail error rose to 9.3 mV and code 0 took 2.40 us to settle at slow_cold with
   1.08 V (runs build/run-energy/x_p8, x_p8n12w31 and x_p8n12w31_ts). It was left out, because
   the first attempt already meets the row without it.

Link model
----------

1. The first model took one static current for each half, measured at code 5 (4.31 uA for the
   transmitter and 3.77 uA for the receiver at typ, on the cells before the trimmed-code energy
   change). At code 1 it gave 6.19 pJ per bit against
   5.72 pJ for the link on transistors at that code (trim_energy, typ), 8 % over. The static
   current falls with the code. The transmit half draws 3.42 uA at code 0 and 4.41 uA at code 7,
   and the receive half 3.50 and 3.83 uA (model_link block runs, typ). In a transmit half run
   with the sink's current probed, the rail's sink carried 1.35 uA at code 0 and 2.35 uA at
   code 7, because its drain sits at VSW. The model now takes each half's static current at each
   code (i_tx0 to i_tx7 and i_rx0 to i_rx7) and gives 5.78 pJ at code 1. At code 5 it still
   gives 7.33 pJ against 7.19 pJ on transistors, a 2.04 % error (model bench, typ).
2. Open: the block runs take each half's static current with the lines idle and RXCLK low. The
   clock comparator draws 2.53 uA with RXCLK low and 1.66 uA with it high (clock comparator block
   run, typ), and RXCLK is high for half of every bit, so the model counts about 0.27 pJ per bit
   that the receiver does not draw. The rest of the 2 % at code 5 has not been broken down.
3. After the strings became 1.6 Mohm (Trimmed-code energy, entry 2), the model bench's receive
   half run, 4 us long, read V_TH between 3 and 4 us, before it had settled from VREF through up
   to 400 kohm onto C_TH. It gave 81.5 mV at code 5 and 106.3 mV at code 7 against 75 and 100 mV
   (`signoff sim signoff/sorli.toml model --corner typ`), so the model's thresholds sat up to
   7 mV high. The run now lasts 10 us, ten of V_TH's time constants.
4. With the 1.6 Mohm strings the link's wake at typ grew from 0.78 to 0.98 us at code 5 and to
   1.29 us at code 1, while the model still gave 0.77 us (model_link, typ), because it held V_TH
   at its final value from EN on. In sleep the string carries no current and V_TH sits at VREF,
   so after EN it settles through the tap's share of the string onto C_TH. The model now starts
   V_TH at its sleep level (vth_wake) and settles it with a time constant for each code
   (tau_th0 to tau_th7, 0.22 to 0.90 us at typ), both fitted in the receive half run. Its wake
   at code 5 is now 0.96 us.
5. The model kept a nominal default for every parameter, and the logic bench ran it without any
   plusarg, so the engine was tested against values that no block run had measured (25 mV steps
   from 25 mV, where the rail gives 31.9 mV at code 0). The model now has no defaults and stops
   at a missing parameter, and the logic bench passes the typical parameters that
   `make model_params` writes to model/sorli_link_model_typ.plusargs.
6. The ladder's section count is written into the model (SECTIONS = 5), while the model bench
   reads the section resistance and capacitance from the link setup, so a setup with another
   count would have been modelled with the wrong line. The model bench now stops before its
   block runs when the counts differ.
7. The model testbench scored its own bits with a copy of the link scorer that no test covered.
   It now writes the received RXCLK and RXD as a record, and the model bench scores it with
   scripts/score_link.tcl. On the committed typical parameters both scorings give 0 errors and
   the same wake at codes 1, 5 and 7 (1.2683, 0.9579 and 0.8769 us, model_link at commit
   2f865a1, typ, and the earlier testbench run alone with vvp on the same file), and
   tests/test_model_bench.tcl holds stuck data and a missing clock to their known counts (64, 63
   and 127 errors).

Sleep current
-------------

You can list the drain current of every MOS device in the sleep bench with `make
sleep_devices`. It runs the sleep bench at fast_hot through `signoff sim`, turns its deck into an
operating point (`op` and `show n : ids`), and prints the devices by current, the sum for each
half, and the supply of each block (VDD, and VREF for the strings), with the drawn clock
comparator and data latch apart. `tclsh scripts/sleep_devices.tcl typ` does the same at
another corner. A stack carries its current through each of its devices, so the device sum is
larger than the supply. The bench's reference mirrors XMR1 and XMR2 run from the bench supply,
which the sleep figure leaves out.

1. The sleep bench read 4.32 nA at typ (Trimmed-code energy, entry 2) but 171.7 nA at fast_hot
   (sleep, commit 288a8a9), while the specification's row holds at typ alone. Most paths from VDD
   or VREF to VSS in sleep held a single off device, and at fast_hot the kit's long NMOS devices
   and short PMOS devices leak most. The listing shows it: the 3.8u/2u follower with VDD across it
   takes 38.1 nA, the one-shot's 0.5u/1u sense NMOS 7.0 nA and each string's 10u/0.13u switch 7.1
   nA from VREF alone, while a 0.5u/0.13u NMOS of a minimum inverter leaks 0.86 nA. A 0.5u/0.13u
   PMOS leaks 2.47 nA, but the OTA's 7u/2u tail only 0.67 nA. Operating points of single devices at
   the fast_hot models (run outside the benches) also give about 2 nA of gate leakage per um2 of
   NMOS gate held at VDD. The largest devices and each block's supply at fast_hot were (`make
   sleep_devices` on the cells of commit 288a8a9):

   ==================== ======= ========================= =========
   Device               nA      Block                     nA
   ==================== ======= ========================= =========
   xtx.xrail.xmdv       38.81   xtx.xrail (sorli_rail)    46.06
   xtx.xrail.xmf        38.11   xrx.xlat (sorli_latch)    31.50
   xtx.xpre.xmp3        7.25    xrx.xcmp (sorli_clkcmp)   19.54
   xrx.xstr.xms         7.12    xtx.xpre (sorli_oneshot)  18.05
   xtx.xstr.xms         7.10    xtx.xdck (sorli_driver)   8.61
   xtx.xpre.xmn3        7.01    xtx.xddt (sorli_driver)   8.61
   xrx.xbias.xcp        6.16    xtx.xbias (sorli_bias)    7.27
   xtx.xbias.xcp        6.14    xrx.xbias (sorli_rxbias)  7.11
   xms1, xms2 (bench)   6.09    xtx.xstr (sorli_string)   6.77
   xtx.xpre.xmn6        4.37    xrx.xstr (sorli_string)   6.14
   xtx.xpre.xmn2        4.30    xrx.xsel (sorli_tgsel)    5.71
   xtx.xpre.xmp2        4.24    xtx.xsel (sorli_tgsel)    5.65
   xtx.xbias.xsp        4.24    xtx.xota (sorli_ota)      0.74
   xtx.xrail.xmsf       4.23    supply, VDD and VREF      171.74
   ==================== ======= ========================= =========

2. The first attempt put two off devices on every such path, in the order of the listing: a
   2u/0.5u PMOS switch in the follower's drain, a second string switch, two transmission gates
   in series for the IBIAS switch, a stacked feed switch for the preset replica, and stacks on
   the side of each gate that is off in sleep (the code inverters on both sides, since the code
   may be either level). The sleep supply fell to 65.6 nA at fast_hot, of which the clock
   comparator and data latch drew 51.0 nA and the other blocks 14.6 nA (`make sleep_devices` on
   the cells of commit b7d3cad). Each driver still took 3.7 nA. Its 4u pull-down held the pad
   low with VDD on its gate, which a single-device operating point puts at 1.4 nA of gate
   leakage, and its 2u/0.2u PMOS stacks leaked 0.72 nA each.
3. In that attempt the one-shot's sense inverter first had a stacked short NMOS in place of the
   long one. Short NMOS devices have the higher threshold in this kit, so the inverter switched
   at 0.585 V instead of 0.46 V at typ, PRE lasted 0.70 us at slow_cold with 1.08 V instead of
   0.55 us, and code 7 settled in 2.37 us instead of 2.27 us (rail bench). The long NMOS now
   stands on two short feet that EN opens in sleep, and PRE lasts 0.33, 0.43 and 0.56 us at
   fast_hot, typ and slow_cold with 1.08 V, against 0.32, 0.41 and 0.55 us before.
4. The second attempt went after the gate leakage and the short PMOS stacks. In sleep each
   driver now holds its pull-down gate low through a third input of its NOR gate (ENB) and keeps
   the pad low with a 0.3u keeper, so its PU and PD nodes sit at VSS. Every PMOS stack on an
   off side is L=0.5u, the IBIAS switch uses 2u/1u PMOS and 0.3u NMOS devices, and the devices
   whose gates sit at VDD in sleep are narrower (the rail's VSW discharge 1u, still under 1 mV
   0.5 us after EN falls). The other blocks now draw 7.4 nA at fast_hot (`make sleep_devices`
   and `tclsh scripts/sleep_devices.tcl` at typ and slow_cold, commit a5f4ab9):

   ========================= ============ ============ =============
   Block                     fast_hot, nA typ, nA      slow_cold, nA
   ========================= ============ ============ =============
   xtx.xrail (sorli_rail)    1.52         0.081        0.015
   xtx.xpre (sorli_oneshot)  1.26         0.102        0.025
   xtx.xdck (sorli_driver)   1.03         0.098        0.025
   xtx.xddt (sorli_driver)   1.03         0.098        0.025
   xtx.xbias (sorli_bias)    0.74         0.046        0.014
   xtx.xota (sorli_ota)      0.74         0.010        0.001
   xrx.xbias (sorli_rxbias)  0.65         0.053        0.025
   xrx.xsel (sorli_tgsel)    0.59         0.044        0.012
   xtx.xsel (sorli_tgsel)    0.54         0.040        0.012
   xtx.xstr (sorli_string)   -0.06        -0.010       0.009
   xrx.xstr (sorli_string)   -0.68        -0.103       -0.001
   Other blocks              7.37         0.46         0.17
   xrx.xlat (sorli_latch)    31.49        0.87         0.10
   xrx.xcmp (sorli_clkcmp)   19.53        0.30         0.01
   Supply, VDD and VREF      58.39        1.64         0.28
   ========================= ============ ============ =============

   The strings return current to VREF because the gate leakage of the OTA's and the receivers'
   input devices flows out through the selectors. Without that return the other blocks draw
   8.1 nA at fast_hot. The largest devices left are the data pad's keeper (1.10 nA, the latch's
   input current arriving over the line), the OTA's tail and pair (0.67 and 0.74 nA), the
   follower and its switch (0.58 and 0.55 nA), and the rail's VSW discharge (0.73 nA).
5. The OTA keeps a single off device, its tail, because its port list has no enable. A third
   attempt stacked the tail as two 14u/2u devices on VBP, which the bias cell pulls to VDD in
   sleep. It raised the OTA's sleep current from 0.722 to 0.760 nA (rail, fast_hot, 1.08 V, on a
   working copy after commit b7d3cad) and lowered the tail current by 0.4 % at typ. The upper
   device sees the same V_GS as the tail, so its off current stands in the same ratio to the
   tail current as the tail's own, and it never becomes the tighter of the two. Only a header
   driven from EN would help.
6. IBIAS switches of 0.3u/1u PMOS and 0.3u NMOS devices leak 0.19 nA at fast_hot against
   0.35 nA for the landed ones, but drop 82 mV at fast_hot with 1.08 V and raise VBP by 1 mV (a
   bias cell with the bench's sink, run outside the benches). The bench sink's current falls
   with its headroom, so the OTA tail current fell by 1.6 % and the low gate margin at fast_hot
   with 1.08 V fell from 20.63 to 20.09 mV (rail bench, on a working copy after commit b7d3cad).
   The landed 2u/1u PMOS devices drop 15 mV there and keep VBP within 0.15 mV of its value with
   the single transmission gate.
7. The preset replica was still three 4.25u/2u units, sized for the earlier follower. It is now
   three 3.8u/2u units, so the preset gate sits 27 to 42 mV under the settled code 0 gate over
   corners, against 31.6 to 32.2 mV at fast_hot before (preset_gap_mv). VSW overshoots its final
   value by at most 1.06 mV at code 0 (overshoot_mv, fast_hot, 1.32 V), against 0.88 mV before,
   and settles as before.
8. The sleep figures are 1.62 nA at typ, 0.27 nA at slow_cold and 58.4 nA at fast_hot (sleep,
   commit a5f4ab9, schematic with the extracted receiver). The project's own row at every corner
   (sleep_all_na, at most 40 nA) is therefore missed at fast_hot, and stands in signoff/pending.
   The clock comparator and data latch draw 51.0 nA of it. Once they are stacked to about 5 nA
   together, the macro would draw about 12.4 nA at fast_hot, so the 10 nA wanted there is not
   reached on the cells of this change alone.
9. The rail bench holds every row it held before (rail, three corners at 1.08, 1.2 and
   1.32 V, commit a5f4ab9, schematic). At fast_hot with 1.08 V the high margin fell from 20.9 to
   20.3 mV, most of it on the follower's drain switch (20.35 mV with the rail's changes alone),
   and the low margin rose from 20.4 to 20.6 mV.

   ========== ====== ========= ========= =========== ======== ================= =========
   Corner     VDD    High      Low       Worst error PM       Settle, code 0, 7 Overshoot
   ========== ====== ========= ========= =========== ======== ================= =========
   typ        1.08 V 38.6 mV   127.3 mV  6.3 mV      62.1 deg 1.69, 2.02 us     0.34 mV
   typ        1.2 V  56.4 mV   129.9 mV  6.9 mV      63.7 deg 1.50, 1.94 us     0.35 mV
   typ        1.32 V 73.2 mV   132.1 mV  7.5 mV      64.9 deg 1.37, 1.88 us     0.30 mV
   slow_cold  1.08 V 51.3 mV   236.5 mV  5.6 mV      65.1 deg 1.77, 2.26 us     0.00 mV
   slow_cold  1.2 V  69.2 mV   238.8 mV  6.2 mV      66.3 deg 1.55, 2.15 us     0.01 mV
   slow_cold  1.32 V 86.1 mV   240.5 mV  6.7 mV      66.8 deg 1.38, 2.07 us     0.01 mV
   fast_hot   1.08 V 20.3 mV   20.6 mV   5.6 mV      59.3 deg 1.48, 1.75 us     0.93 mV
   fast_hot   1.2 V  37.6 mV   24.1 mV   6.1 mV      60.8 deg 1.33, 1.64 us     1.02 mV
   fast_hot   1.32 V 54.1 mV   27.0 mV   7.0 mV      62.1 deg 1.23, 1.54 us     1.06 mV
   ========== ====== ========= ========= =========== ======== ================= =========

   The link at code 5 makes no error, wakes in 0.99 us and takes 6.31 pJ per bit (link, typ,
   commit a5f4ab9, extracted receiver), against 0.98 us and 6.37 pJ before. The clock
   comparator's offset sigma is 4.39 mV over 30 samples (offset_clk, typ, same commit), against
   3.52 mV before. The receiver's bias cell holds more devices, which likely moved the mismatch
   draws, as it did when the cell last gained devices. The model gives 6.45 pJ against the
   transistors' 6.31 pJ, a 2.29 % error (model, typ, commit 8da20d9), and 6.45, 4.71 and
   8.54 pJ with wakes of 0.968, 1.275 and 0.895 us and no error at typ, slow_cold and fast_hot
   (model_link, commit b214d7d, which holds the same cells). The trim, trim_energy and link8
   benches and the link at slow_cold and fast_hot were not run on these cells.
10. Both planted faults of the bias cell were redrawn on the stacked switch and apply to it
    without fuzz. With the gates of all four switch devices exchanged, the sleep current at typ is
    630.2 nA (sleep, on a patched copy of commit 8da20d9). With the VBN branch drawn as five
    parallel units, its current rises from 58.5 to 595 nA and the rail's sink at code 7 without
    the line from 1.95 to 18.2 uA (rail, typ, operating point of the bench's deck, on a patched
    copy of the same commit), and the block runs give the model 16.53 pJ per bit (model_link,
    typ, on the same copy).
11. With the stacked clock comparator and data latch (Clock comparator, entries 9 to 13, and
    Receiver sleep at fast_hot) the sleep bench reads 1.31 nA at typ, 0.30 nA at slow_cold and
    23.9 nA at fast_hot (sleep, commit f190e38, schematic with the extracted receiver), so the
    own row sleep_all_na is met at every corner and has left the pending list. The 10 nA wanted at
    fast_hot is not reached. The data latch alone draws 12.8 nA there, through stacks whose two
    devices cut a path's leakage only 2.5 to 4 times at 85 C and through the gates of its
    kickback copies.
