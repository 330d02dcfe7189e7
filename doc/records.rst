Model records
=============

The link model (model/sorli_link_model.sv) is a real-number SystemVerilog model of both halves
and both lines. The swing rail is held near 0 for the preset after EN rises and then settles to
V_S with one time constant. Each line is a five-section RC ladder with the pin capacitance, and at
every rising edge the reservoir shares its charge with the line. The clock comparator has
hysteresis and a fixed delay, and the data latch samples the data pin against V_TH at each rising
edge of RXCLK. The model counts the energy drawn from VDD: every charge that the rail takes, the
static current of each half, and a fixed energy per latch decision and per predriver transition.

The model takes every parameter as a plusarg and has no default for any of them, so it stops
when one is missing. At each corner the model bench measures them in short ngspice runs of
single blocks or of one half, writes them to a plusarg file and runs the model with that file.
The one figure written into the model is the ladder's section count (SECTIONS = 5), and the
model bench stops before its block runs when the lines in the link setup have another count.
Every figure below comes from the model, except the transistor column of the first table.

The logic bench has no corner, so it reads the typical parameters from
model/sorli_link_model_typ.plusargs. That file is written by::

    make model_params

which runs the model bench's block runs alone (the bench model_params of records/sorli.toml) at
the typical corner (72 s of CPU time for the block runs at commit 15155d1), and copies the file
into model/. Its first lines
name the corner, the command and the commit of the cells it was measured on. `make records`
writes the same file on the way. Run either again whenever the cells change.

The model testbench writes the received RXCLK and RXD as a record, and the model bench scores
every bit of it with the link bench's own scorer (scripts/score_link.tcl), against the stimulus
timing of benches/link_pattern.inc.

Parameters
----------

The block runs take the clock comparator and the data latch from their extracted layouts and the
other blocks from their schematics, as the link bench does, with the link bench's supplies,
reference and IBIAS sinks. The values are those at the typical corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - How it is taken
     - typ
   * - vs0 to vs7
     - transmit half with both lines attached and idle, an EN step at each code in one session
     - VSW averaged over the last 0.5 us of an 8 us wake
     - 34.0, 57.3, 81.0, 104.8, 128.7, 152.7, 176.7, 200.7 mV
   * - t_preset
     - the same, code 5
     - from EN to the fall of PRE, both at VDD/2
     - 0.428 us
   * - tau0 to tau7
     - the same
     - least squares of ln(1 - VSW/V_S) against the time after the preset, from 10 % to 90 % of V_S
     - 482, 502, 470, 437, 414, 401, 399, 404 ns
   * - i_tx0 to i_tx7
     - the same
     - VDD and VREF current averaged over the last 1 us
     - 2.76 to 3.54 uA (3.46 uA at code 5)
   * - vth0 to vth7
     - receive half with idle pins, one run at each code
     - V_TH averaged over the last 1 us of a 10 us run
     - 12.5 to 100.0 mV
   * - vth_wake
     - the same, code 5
     - V_TH over the last 0.2 us before EN rises, where the sleeping string leaves it
     - 200.1 mV
   * - tau_th0 to tau_th7
     - the same
     - least squares of ln(1 - share) against the time after EN, where share is V_TH's part of
       its step from vth_wake to its final value, from 10 % to 90 %
     - 218, 395, 545, 668, 764, 834, 878, 895 ns
   * - i_rx0 to i_rx7
     - the same
     - VDD and VREF current averaged over the last 1 us, RXCLK low
     - 1.86 to 2.04 uA (2.01 uA at code 5)
   * - r_line, c_line, c_pin
     - none
     - read from the link setup netlist, walking each line from the transmitter's pin
     - 20 ohm, 1 pF, 2 pF
   * - c_res
     - the rail's cap_cmim plates on VSW, read from the netlist
     - measured in an AC run at 1 MHz at the corner
     - 77.9 pF
   * - r_drive
     - line driver from a fixed VSW at vs5
     - mean of the pull-up and pull-down under a 50 uA test current (213 and 166 ohm)
     - 190 ohm
   * - e_drive
     - the same
     - driver supply energy over eight input transitions, less its idle current
     - 29 fJ
   * - t_cmp, hyst
     - clock comparator on the receiver's bias cell with FAST low, with the data latch as its load
     - delay from the pin crossing V_TH to RXCLK at VDD/2, mean of eight edges of V_S pulses;
       trip points on a 10 mV/us triangle
     - 24.6 ns, 6.72 mV
   * - t_latch, e_latch
     - data latch with its clock inverter on the same supply, code 5
     - clock to Q, mean of four edges of Q; supply energy over eight decisions, less the idle
       current
     - 5.56 ns, 0.373 pJ

The static current of both halves rises with the code, while each half's VREF current stays at
0.13 uA.
The rail's sink has its drain at VSW, so it carries less current at the low V_S of code 0, and
the clock comparator draws more as V_TH rises. The model therefore takes a static current for
each half at each code (i_tx0 to i_tx7 and i_rx0 to i_rx7).

Agreement with the transistors
------------------------------

The model bench runs the model and the link bench (benches/link.sp, both halves on transistors)
on the same PRBS7 burst at code 5 and compares the energy per bit from EN to the end of the last
bit. The specification allows the model 10 % of error at the typical corner.

================================= ============ ===========
Figure, code 5, typ               Model        Transistors
================================= ============ ===========
Energy per bit                    5.702 pJ     5.708 pJ
Wake-up                           1.280 us     1.303 us
PRBS7 errors of 127               0            0
VSW 1.5 us before the end         156.3 mV     153.3 mV
================================= ============ ===========

The energy error is 0.10 %. The model's VSW has a sawtooth of about 11 mV from the line charge at
each clock edge, so a single sample of it can lie a few millivolts from the transistors' rail.

Energy and wake-up per code
---------------------------

The model figures come from the model at the typical corner, on the link bench's burst. The
transistor column is the link bench itself at each code (typ, extracted receiver), and each of
those runs made no bit error.

==== ======== ======== ============= ============= ============ ============
Code V_S      V_TH     Energy,       Energy,       Wake-up,     Wake-up,
                       model         transistors   model        transistors
==== ======== ======== ============= ============= ============ ============
0    34.0 mV   12.7 mV  3.77 pJ       3.88 pJ       0.934 us     1.32 us
1    57.3 mV   25.2 mV  4.28 pJ       4.36 pJ       1.279 us     1.33 us
2    81.0 mV   37.7 mV  4.69 pJ       4.75 pJ       1.282 us     1.33 us
3    104.8 mV  50.2 mV  5.05 pJ       5.08 pJ       1.282 us     1.33 us
4    128.7 mV  62.6 mV  5.38 pJ       5.40 pJ       1.281 us     1.31 us
5    152.7 mV  75.1 mV  5.70 pJ       5.71 pJ       1.280 us     1.30 us
6    176.7 mV  87.6 mV  6.02 pJ       6.01 pJ       1.279 us     1.30 us
7    200.7 mV  100.1 mV 6.33 pJ       6.32 pJ       1.278 us     1.29 us
==== ======== ======== ============= ============= ============ ============

The model stays within 2.9 % of the transistors' energy at every code, and every run made no
bit error. The wake-up is set by V_TH, which starts each wake at VREF and must fall below the
line's high level, and by the rail, which settles more slowly since its OTA pair was lengthened
for the bias range (Design notes, Swing rail loop, entry 12). The model follows the transistors'
wake within 0.38 us at every code.

The model also wrote VSW and both pin voltages every 10 ns at codes 0 and 7 (vsw_code0.csv and
vsw_code7.csv in the run folder) for plots. After the wake, the model's VSW runs from 30.3 to
36.1 mV at code 0 (mean 33.8 mV) and from 181 to 212 mV at code 7 (mean 199.9 mV).

.. image:: vsw_wake.png

The plot compares the model's wake with the rail bench's (typ, schematic), which loads VSW with
the lines' mean current through a resistor and so shows no sawtooth.

Trim over receiver offsets
--------------------------

The trim engine (rtl/sorli_trim.sv) was run against the model at 2 Mb/s once for each of 200 pairs
of receiver offsets. The pairs are normal draws about zero from a fixed seed (7), with 4.48 mV
for the clock comparator and 3.49 mV for the data latch, the sigmas of the offset_clk and
offset_dat benches in the CI run of commit 4546967. The largest drawn offsets are 12.3 mV in the
clock comparator and 9.6 mV in the data latch.

=========== ======= ===========================
Fused code  Pairs   Model energy per bit there
=========== ======= ===========================
1           195     4.28 pJ
2           5       4.69 pJ
=========== ======= ===========================

No pair failed, and no pair was fused at code 0 or above code 2. Code 1 is the lowest passing
code 0 plus the engine's step. The five pairs fused at code 2 fail code 0, each with a clock
comparator offset below -9.5 mV. Over the 200 pairs the mean energy per bit at the fused code is
4.29 pJ (model). trim_offsets.csv lists each pair and its result, and trim_codes.csv the counts.

.. image:: trim_codes.png

Differences from the transistors
--------------------------------

The block runs take each half's static current with the lines idle, so RXCLK is low, and the
model counts that current for the whole burst. The clock comparator's current with RXCLK high
was not measured on these cells. The model's energy lies 0.10 % under the transistors' at
code 5, and what makes up that difference has not been measured.

The block runs measure r_drive, e_drive, t_cmp, hyst, t_latch and e_latch at code 5 only, and the
model uses them at every code.

Running the records
-------------------

You write the records with::

    make records

The target first runs the bench model_records of records/sorli.toml at the typical corner into
build/records/model/. That configuration includes signoff/sorli.toml and adds only this bench,
so CI never runs it. The target then runs the link bench on transistors at codes 0 to 7, three
at a time, into build/records/link/. That second run takes about 60 minutes of CPU time.
`make plots` then draws the plots of this document and of the datasheet into doc/ from both
runs and from a rail bench run at typical.

The figures above come from the cells of commit 15155d1, with the offset sigmas of the trim
records set to the CI run's. The model records were written by::

    signoff sim records/sorli.toml model_records --corner typ --out build/records/model

whose block runs took 72 s of CPU time. The agreement table comes from the model bench of the CI
run on a clean clone of commit 4546967, which holds the same cells. The CSV files lie in the run
folder under spec/model_records/typ/. The transistor columns come from the second half of
`make records` on the same cells::

    signoff sim signoff/sorli.toml link --corner typ --at code=0,1,2,3,4,5,6,7 -j 2 --out build/records/link

That run shared the machine with other runs and was not timed.
