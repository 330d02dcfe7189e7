Crossings
=========

The sign-off corners tie process, temperature, supply and passives together. slow_cold is ss
transistors at -40 C and 1.08 V with wcs resistors and capacitors, and fast_hot is ff at 85 C and
1.32 V with bcs passives. The specification allows any supply from 1.08 to 1.32 V at any
temperature from -40 to 85 C, and the kit's passive corners vary apart from its transistors. A
crossing is one of the combinations that the sign-off corners leave out. Each block's shortest
testbench is run once at every crossing below, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Transistors
     - Passives
     - Temperature
     - Supply
   * - slow_cold_low
     - slow_cold
     - ss
     - wcs
     - -40 C
     - 1.08 V
   * - slow_cold_high
     - slow_cold
     - ss
     - wcs
     - -40 C
     - 1.32 V
   * - fast_hot_low
     - fast_hot
     - ff
     - bcs
     - 85 C
     - 1.08 V
   * - slow_cold_bcs
     - slow_cold_bcs
     - ss
     - bcs
     - -40 C
     - 1.08 V
   * - fast_hot_wcs
     - fast_hot_wcs
     - ff
     - wcs
     - 85 C
     - 1.32 V

The corners slow_cold_bcs and fast_hot_wcs are defined only in the configurations in crossings/,
which include the sign-off configurations and add these two corners. CI reads signoff/ alone, so
it never runs them.

Running the crossings
---------------------

You run every crossing with::

    make crossings

The target draws the clock comparator and the data latch first (`make layout`), then runs each
bench at each crossing with `signoff sim`, three ngspice runs at a time. To rerun one bench, or a
few, you name them in CROSS_BENCHES::

    make crossings CROSS_BENCHES=latch_delay
    make crossings CROSS_BENCHES="offset_dat sleep"

CROSS_JOBS sets the number of runs at a time (3 by default) and CROSSINGS the list of crossings.
`make test` does not run this target.

Each run writes build/crossings/BENCH.CROSSING.log and keeps its decks and ngspice logs in
build/crossings/runs/BENCH.CROSSING/. The log holds every figure that the bench printed, a line
for each row judged, the line that names the netlists used, the CPU time of the run and its exit
status. At the end the target lists the runs that failed, the rows that were missed and the total
CPU time.

The benches and their configurations are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Netlists
   * - rail
     - crossings/sorli.toml
     - schematic
   * - clkcmp_delay
     - crossings/sorli_clkcmp.toml
     - extracted clock comparator
   * - offset_clk
     - crossings/sorli.toml
     - extracted clock comparator, schematic bias cell
   * - latch_delay
     - crossings/sorli_latch.toml
     - extracted data latch
   * - offset_dat
     - crossings/sorli.toml
     - extracted data latch
   * - sleep
     - crossings/sorli.toml
     - schematic, with the extracted clock comparator and data latch
   * - link
     - crossings/sorli.toml
     - schematic, with the extracted clock comparator and data latch

The clock comparator and the data latch are simulated from their extracted layouts wherever the
sign-off configuration gives their layout. The last line of each log before the CPU time says
which netlists were used ("Extracted netlists", or the cells taken from their schematics).

The offset benches run with `--samples 0`, which leaves out the rows that need mismatch samples
and runs the bench once on nominal devices. That single run still gives the delay, current and
kickback figures, and its offset is the systematic offset alone. The offset sigma rows are
therefore not judged at the crossings.

Note that `--corner` judges every row of a bench at the crossing, including the rows that the
specification sets at typical alone (link_errors_typ, energy_pj and sleep_na). Their verdicts at
a crossing are for reference and are not failures of the specification.

Results
-------

The clock comparator's two tables come from one `make crossings` run on the design at commit
03a991e. The comparator has not changed since, and its delay bench biases it from a PMOS diode
of the bench's own, not from a bias cell. The bias cell has changed since that run: commit
e630a83 stacked its VBN branch to halve that branch's current, and commit 288a8a9 gave the
receiver a bias cell of its own (sorli_rxbias) without the VBN branch. Neither change touches the
PMOS diode and switches that set VBP, the comparator's only bias. The offset table was run again
on the cells of commit bf7cb6b with sorli_bias, as said below, and has not been run with
sorli_rxbias. The data latch tables were run again after the latch was redrawn as two mirrored
halves, and the rail, sleep and link tables after that and after the rail's gate window was
widened (commit fca22e2). The rail, clock comparator offset, sleep and link tables were run last on the cells of commit bf7cb6b,
after the strings, the bias cells' VBN branch and the rail's sink were cut for the trimmed-code
energy (`make crossings CROSS_BENCHES="rail sleep link offset_clk"`). The rail and sleep tables were run
again at commit a5f4ab9, after every sleep path was given two off devices (`make crossings
CROSS_BENCHES="rail sleep" CROSS_JOBS=2`). Each column
of a table is the log build/crossings/BENCH.CROSSING.log of that bench, and the figures are
rounded from it. A limit is given where the configuration has a row on that figure. CPU time is
the user and system time of the whole `signoff sim` run, including the extraction of the drawn
blocks.

Swing rail (rail)
~~~~~~~~~~~~~~~~~

Schematic, on the rail with the 1.6 uA sink. The
rail error misses its 5 mV stretch row at every crossing, as it does at the sign-off corners
(see the design notes, swing rail loop).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Phase margin, worst case (deg)
     - at least 45
     - 65.1
     - 66.8
     - 59.3
     - 60.6
     - 66.4
   * - Phase margin, code 0 (deg)
     -
     - 69.4
     - 73.6
     - 71.3
     - 64.7
     - 79.0
   * - Phase margin, code 7 (deg)
     -
     - 65.1
     - 66.8
     - 59.3
     - 60.6
     - 66.4
   * - Settling to 5 %, code 0 (us)
     -
     - 1.77
     - 1.38
     - 1.48
     - 1.33
     - 1.69
   * - Settling to 5 %, code 7 (us)
     -
     - 2.26
     - 2.07
     - 1.75
     - 1.81
     - 2.08
   * - Rail error, code 0 with the line (mV)
     -
     - 5.11
     - 6.30
     - 4.25
     - 5.12
     - 6.10
   * - Rail error, code 7 with the line (mV)
     -
     - -1.31
     - -0.31
     - -5.59
     - -1.28
     - -3.60
   * - Rail error, worst magnitude (mV)
     - at most 5 (stretch)
     - **5.58**
     - **6.72**
     - **5.59**
     - **5.59**
     - **6.96**
   * - Gate margin, high (mV)
     - at least 20
     - 51.3
     - 86.1
     - 20.3
     - 51.8
     - 53.6
   * - Gate margin, low (mV)
     - at least 20
     - 236.5
     - 240.5
     - 20.6
     - 236.4
     - 27.2
   * - VSW at the end of the code 6 burst (mV)
     -
     - 175.9
     - 176.4
     - 174.2
     - 175.9
     - 175.2
   * - VSW at the next wake (mV)
     -
     - -0.000
     - -0.002
     - -0.002
     - -0.000
     - -0.001
   * - VSW overshoot at code 0 (mV)
     -
     - 0.00
     - 0.01
     - 0.93
     - 0.45
     - 0.17
   * - Preset gate against the settled gate, code 0 (mV)
     -
     - -41.5
     - -40.6
     - -28.4
     - -34.2
     - -37.3
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 7.7
     - 7.5
     - 6.9
     - 6.9
     - 6.8

Clock comparator delay (clkcmp_delay)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Delay, worse edge (ns)
     - at most 25
     - 23.9
     - 19.4
     - 17.5
     - 23.8
     - 16.0
   * - Delay, rising output (ns)
     -
     - 21.4
     - 17.5
     - 17.5
     - 21.3
     - 16.0
   * - Delay, falling output (ns)
     -
     - 23.9
     - 19.4
     - 16.8
     - 23.8
     - 15.2
   * - Comparator supply current, OUT low (uA)
     -
     - 1.79
     - 2.53
     - 2.54
     - 1.79
     - 3.29
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 2.6
     - 2.6
     - 2.4
     - 2.4
     - 2.7

Clock comparator offset (offset_clk)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted comparator with the schematic bias cell, `--samples 0`, code 5. The hysteresis is the
distance between the trip points on the bench's triangle, which crosses V_TH at 15 mV/us, so it
includes the comparator's slow response near its trip point and grows with that rate. It is not
the static hysteresis, which is smaller.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Systematic offset (mV)
     -
     - -0.03
     - -0.02
     - 0.17
     - -0.03
     - 0.15
   * - Hysteresis on the triangle (mV)
     -
     - 9.0
     - 8.7
     - 4.7
     - 9.0
     - 4.7
   * - Delay, worse edge (ns)
     -
     - 24.0
     - 19.4
     - 17.5
     - 23.9
     - 16.0
   * - Delay, rising output (ns)
     -
     - 21.5
     - 17.5
     - 17.5
     - 21.3
     - 16.0
   * - Delay, falling output (ns)
     -
     - 24.0
     - 19.4
     - 16.8
     - 23.9
     - 15.2
   * - Comparator supply current, larger state (uA)
     -
     - 1.78
     - 2.52
     - 2.53
     - 1.78
     - 3.28
   * - Comparator sleep current (nA)
     -
     - 0.37
     - 0.38
     - 17.64
     - 0.37
     - 19.53
   * - OUT in sleep (mV)
     -
     - 0.000
     - 0.000
     - 0.006
     - 0.000
     - 0.006
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 10.5
     - 11.9
     - 11.9
     - 10.9
     - 10.9

Data latch delay (latch_delay)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Clock to Q, worse edge (ns)
     - at most 25
     - 6.86
     - 4.17
     - 5.18
     - 6.86
     - 3.88
   * - Clock to Q, rising Q (ns)
     -
     - 6.86
     - 4.17
     - 4.98
     - 6.86
     - 3.73
   * - Clock to Q, falling Q (ns)
     -
     - 6.79
     - 4.16
     - 5.18
     - 6.78
     - 3.88
   * - Kickback on V_TH (mV)
     -
     - 1.13
     - 0.98
     - 1.27
     - 1.58
     - 0.75
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 29.4
     - 29.4
     - 28.6
     - 29.0
     - 27.1

Data latch offset (offset_dat)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted layout, `--samples 0`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Systematic offset (mV)
     -
     - -0.15
     - -0.15
     - -0.15
     - -0.15
     - -0.15
   * - Kickback on V_TH (mV)
     -
     - 1.22
     - 1.37
     - 2.48
     - 1.55
     - 2.20
   * - Clock to Q, worse edge (ns)
     -
     - 6.86
     - 4.17
     - 5.17
     - 6.86
     - 3.88
   * - Sleep current (nA)
     -
     - 0.53
     - 0.63
     - 26.5
     - 0.54
     - 32.8
   * - Idle current, larger state (nA)
     -
     - 1.29
     - 1.40
     - 39.3
     - 1.29
     - 49.6
   * - Energy per clock cycle (fJ)
     -
     - 286
     - 439
     - 337
     - 286
     - 545
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 73
     - 73
     - 70
     - 68
     - 69

Sleep current (sleep)
~~~~~~~~~~~~~~~~~~~~~

Schematic, with the extracted clock comparator and data latch. The specification's row holds at
typical and 27 C, and the project's own row (sleep_all_na) at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Sleep current, both halves with the bench sinks (nA)
     - at most 40
     - 0.27
     - 0.45
     - **49.1**
     - 0.27
     - **58.4**
   * - Exit status
     -
     - 0
     - 0
     - 1
     - 0
     - 1
   * - CPU time (s)
     -
     - 4.2
     - 5.0
     - 4.9
     - 4.8
     - 4.7

Link at 2 Mb/s (link)
~~~~~~~~~~~~~~~~~~~~~

Schematic, with the extracted clock comparator and data latch. PRBS7, 127 bits, code 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Lead-in errors (not scored)
     -
     - 2
     - 1
     - 1
     - 1
     - 2
   * - Wake-up, EN to the first correct bit (us)
     - at most 3
     - 1.29
     - 0.96
     - 0.99
     - 0.86
     - 1.28
   * - Energy per bit (pJ)
     - at most 10 (typ)
     - 4.68
     - 7.13
     - 5.68
     - 4.69
     - 8.52
   * - VSW at 66 us (mV)
     -
     - 151.6
     - 152.3
     - 148.9
     - 151.4
     - 150.4
   * - Exit status
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     -
     - 435
     - 503
     - 435
     - 499
     - 467

The first whole `make crossings`, 35 runs three at a time, took 815 s of wall time and 2106 s of
CPU time, of which the five link runs took 1686 s. The later runs took 495 s of CPU time for the
two data latch benches, 23 s for the rail and 1903 s for the sleep and link benches. The last
run, 20 runs of the rail, clock comparator offset, sleep and link benches three at a time,
took 2447 s of CPU time.

Failures and missed rows
------------------------

Every row judged at a crossing is met, except two. The sleep current misses 40 nA at the two fast
and hot crossings, where the specification's row does not apply but the project's own row does,
and the rail error misses its stretch row at every crossing.

.. list-table::
   :header-rows: 1

   * - Run
     - What happened
     - Cause
   * - sleep.fast_hot_low.log, sleep.fast_hot_wcs.log
     - sleep_na and sleep_all_na missed, 49.1 and 58.4 nA against 40 nA, on the cells of commit
       a5f4ab9. Mended: 19.3 and 23.9 nA on the cells of commit 15155d1 (Crossings of the
       power-mode cells, below).
     - Leakage of ff devices at 85 C. The clock comparator and data latch drew 51.0 nA of the
       58.4 nA at fast_hot before their own sleep paths were stacked, and every other block
       7.4 nA (Design notes, Sleep current).
   * - rail.*.log
     - rail_error missed, 5.6 to 7.0 mV against the 5 mV stretch row.
     - The five-transistor OTA's gain against the gate's swing from code 0 to code 7 (see the
       design notes, swing rail loop).

Two failures of earlier runs have been mended. The first drawn latch voided the offset_dat runs
at slow_cold_low and slow_cold_bcs, because it took 14.5 ns from the clock to Q there, and it
showed 6.3 to 8.0 mV of offset without mismatch at the other three crossings. The redrawn latch
decides in 6.86 ns at both slow crossings and shows -0.15 mV at all five. Before its repair the
rail's follower gate lay 2.3 mV beyond the OTA's ceiling at fast_hot_low, with 3.5 mV of low
margin and 16.8 mV of rail error at code 7. The gate margins are now rows at both supply limits.

The follower gate margins at fast_hot_low, 20.3 mV high and 20.6 mV low against 20 mV, are the
smallest margins of any row met here. They fell from 25.1 and 23.8 mV when the rail's sink was
cut to 1.6 uA, and the high margin by a further 0.6 mV with the follower's drain switch. The clock comparator's delay at slow_cold_low (23.9 ns) meets its 25 ns row with
1.1 ns to spare.

Bias current range
------------------

`make ibias_range` runs the rail bench with the bench's IBIAS held at about 0.45, 0.5 and
0.55 uA, at fast_hot with 1.08 V and at slow_cold, and then ten mismatch samples at fast_hot
with 1.08 V on the bench's own sink (0.54 to 0.58 uA there). The bench sets the mirror's
reference for each corner and prints the current that it sinks (ibias_ua). The figures below
are from the run on the cells of commit 15155d1 (schematic), after the gate window was widened
for this range (Design notes, Swing rail loop, entry 12).

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIAS
     - High margin
     - Low margin
     - Phase margin
     - Settle, code 0 and 7
     - Worst rail error
   * - fast_hot, 1.08 V
     - 0.46 uA
     - 30.9 mV
     - 23.7 mV
     - 56.2 deg
     - 1.95, 2.22 us
     - 8.1 mV
   * - fast_hot, 1.08 V
     - 0.51 uA
     - 31.0 mV
     - 28.1 mV
     - 57.6 deg
     - 1.95, 2.17 us
     - 7.5 mV
   * - fast_hot, 1.08 V
     - 0.55 uA
     - 30.9 mV
     - 32.1 mV
     - 58.8 deg
     - 1.96, 2.12 us
     - 7.0 mV
   * - slow_cold
     - 0.46 uA
     - 56.4 mV
     - 247.2 mV
     - 65.3 deg
     - 2.35, 2.56 us
     - 7.4 mV
   * - slow_cold
     - 0.50 uA
     - 56.8 mV
     - 249.6 mV
     - 66.4 deg
     - 2.32, 2.52 us
     - 7.7 mV
   * - slow_cold
     - 0.55 uA
     - 57.1 mV
     - 251.7 mV
     - 67.3 deg
     - 2.31, 2.48 us
     - 8.1 mV

Over the ten samples at fast_hot with 1.08 V the high margin lies between 22.9 mV (sample 9) and
33.8 mV, the low margin between 24.9 mV (sample 7) and 45.6 mV, and the phase margin between
58.2 and 59.9 deg. The rail error reaches 13.1 mV in sample 2, against the 5 mV stretch row.
Every gate margin keeps its 20 mV row over the whole range and every sample, so the macro is
signed off for IBIAS from 0.45 to 0.55 uA. Below that range the follower's V_GS falls with the
sink current and takes the low margin with it, by about 0.9 mV for each 10 nA at fast_hot with
1.08 V.

Before the window was widened, the same target gave 13.3, 17.0 and 20.4 mV of low margin at
fast_hot with 1.08 V, and two of the ten samples fell to 15.2 and 19.1 mV of high margin (the
cells of commit 388da82 and of commit 63004bb). Those runs and the attempts between them are in
the Design notes (Swing rail loop, entry 12).

Crossings of the power-mode cells
---------------------------------

Every block except the string changed for the power modes: the FAST pin and the sleep stacks of the
clock comparator and data latch, two off devices on every sleep path of the other blocks, and the
wider gate window of the rail (1u/10u OTA pair, 3.35u/2u follower). The shortest benches of those
blocks were run again at every crossing on the cells of commit 15155d1 (`make crossings
CROSS_BENCHES="rail clkcmp_delay offset_clk latch_delay offset_dat sleep" CROSS_JOBS=1`, 30 runs,
834 s of CPU). The clock comparator's benches run it with FAST low unless a figure says FAST high,
and its hysteresis is taken on offset_clk's triangle at 15 mV/us, as in the Clock comparator offset
table above. The link was not run at the crossings on these cells. `make fused_codes` runs it at
slow_cold and at fast_hot with 1.08 V on the trim's ten mismatch samples (below). The tables above
stay as the record of the earlier cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - Rail high and low gate margins (at least 20 mV)
     - 56.2, 246 mV
     - 91.8, 252 mV
     - 30.9, 32.4 mV
     - 56.7, 246 mV
     - 64.5, 40.9 mV
   * - Rail phase margin (at least 45 deg)
     - 64.8 deg
     - 68.3 deg
     - 58.9 deg
     - 59.9 deg
     - 66.9 deg
   * - Rail settling, codes 0 and 7
     - 2.36, 2.58 us
     - 1.93, 2.38 us
     - 1.96, 2.12 us
     - 1.79, 2.06 us
     - 2.25, 2.46 us
   * - Rail error, worst (stretch, at most 5 mV)
     - 7.3 mV
     - 8.8 mV
     - 6.9 mV
     - 7.3 mV
     - 8.9 mV
   * - Comparator delay, FAST high, code 5 (at most 25 ns)
     - 24.3 ns
     - 19.7 ns
     - 19.5 ns
     - 24.2 ns
     - 17.8 ns
   * - Comparator delay, FAST low, codes 1 and 5 (at most 60 ns)
     - 56.6, 36.9 ns
     - 44.6, 29.2 ns
     - 42.9, 28.1 ns
     - 56.3, 36.7 ns
     - 38.9, 25.4 ns
   * - Comparator pair saturation margin, FAST low, codes 0 and 1
     - 33.2, 29.8 mV
     - 54.6, 50.6 mV
     - 18.2, 13.6 mV
     - 33.2, 29.8 mV
     - 39.1, 34.1 mV
   * - Comparator hysteresis on the triangle, and offset, code 5, no mismatch
     - 10.4, -0.01 mV
     - 9.7, 0.00 mV
     - 5.6, 0.52 mV
     - 10.4, -0.01 mV
     - 5.4, 0.45 mV
   * - Data latch clock to Q (at most 25 ns) and kickback
     - 7.91 ns, 0.95 mV
     - 4.84 ns, 0.79 mV
     - 6.08 ns, 1.07 mV
     - 7.90 ns, 1.34 mV
     - 4.51 ns, 0.61 mV
   * - Data latch offset, no mismatch
     - -0.05 mV
     - -0.15 mV
     - -0.05 mV
     - 0.05 mV
     - -0.15 mV
   * - Sleep current (own row at most 40 nA)
     - 0.30 nA
     - 0.51 nA
     - 19.3 nA
     - 0.30 nA
     - 23.9 nA

Every row judged at these crossings is met except the rail error's stretch row, which is missed
at all five (Design notes, Swing rail loop, entries 11 and 12). The comparator's FAST low delay at
code 1 keeps 3.4 ns under its 60 ns at both slow crossings, the thinnest margin here. At
fast_hot_low the comparator's input pair keeps 13.6 mV of saturation margin at code 1.

Fused codes at the corners
--------------------------

The trim is run at production test at 1.2 V and 27 C, and the fused code must then hold from
-40 to 85 C and from 1.08 to 1.32 V. `make fused_codes` runs the trim bench at typical on its ten
mismatch samples, then the link (127 PRBS7 bits at 2 Mb/s, FAST low) at the code that the engine
fused for each sample, with the same draw, at slow_cold and at fast_hot with 1.08 V. The
figures below are from the run on the cells of commit 15155d1 (`make fused_codes
RECORD_JOBS=4`, extracted receiver). Each link cell gives the wrong bits of 127, the wake-up and
the energy per bit.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offsets, clock comparator and data latch (typ)
     - Fused code
     - slow_cold, 1.08 V
     - fast_hot, 1.08 V
   * - 1
     - -5.96, 2.33 mV
     - 1
     - 0, 1.38 us, 3.12 pJ
     - 0, 1.31 us, 3.91 pJ
   * - 2
     - 4.96, -6.30 mV
     - 1
     - 0, 1.91 us, 3.04 pJ
     - 0, 1.46 us, 3.81 pJ
   * - 3
     - -1.53, -3.76 mV
     - 1
     - 0, 1.41 us, 2.99 pJ
     - 0, 1.32 us, 3.82 pJ
   * - 4
     - 0.44, -2.42 mV
     - 1
     - stopped at 49.8 us (see below)
     - 0, 1.34 us, 3.83 pJ
   * - 5
     - 3.54, -7.61 mV
     - 1
     - 0, 1.36 us, 3.19 pJ
     - 0, 1.32 us, 3.97 pJ
   * - 6
     - 4.74, -0.05 mV
     - 1
     - 0, 1.47 us, 3.03 pJ
     - 0, 1.36 us, 3.84 pJ
   * - 7
     - -4.19, -1.37 mV
     - 1
     - 0, 1.46 us, 3.05 pJ
     - 0, 1.33 us, 3.80 pJ
   * - 8
     - -1.31, 1.16 mV
     - 1
     - 0, 1.40 us, 2.99 pJ
     - 0, 1.31 us, 3.81 pJ
   * - 9
     - -0.21, 1.22 mV
     - 1
     - 0, 1.44 us, 2.99 pJ
     - 0, 1.33 us, 3.80 pJ
   * - 10
     - 3.26, -8.70 mV
     - 2
     - 0, 1.48 us, 3.32 pJ
     - 0, 1.35 us, 4.16 pJ

Every sample that finished made no error at its fused code at both corners, so the trim's one
step above the lowest passing code covers the temperature and supply range on these ten dies.
The engine's code matched the per-code runs in every sample (code_error 0), as in the trim row.

The run of sample 4 at slow_cold stopped at 49.8 us, when ngspice reported "timestep too small"
on the EN node, and the bench counts it as a failed run. The 90 PRBS7 bits before the stop were
all received right (its link record scored with scripts/score_link.tcl up to the stop). The run
was not repeated with other simulator options. This is a failure of the simulation, not a wrong
bit, and it stays listed here.

The clock comparator's figures at fast_hot that the trim depends on are in Crossings of the
power-mode cells above and in the CI run: with FAST low its delay at code 1 is 38.8 ns at
fast_hot (42.9 ns at fast_hot with 1.08 V), and its input pair keeps 39.1 and 34.1 mV of
saturation margin at codes 0 and 1 (18.2 and 13.6 mV at fast_hot with 1.08 V).
