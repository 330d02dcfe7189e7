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
the typical corner (81 s of CPU time for the block runs at commit 6f13c5b), and copies the file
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
     - 31.9, 55.5, 79.5, 103.6, 127.7, 151.9, 176.1, 200.3 mV
   * - t_preset
     - the same, code 5
     - from EN to the fall of PRE, both at VDD/2
     - 0.409 us
   * - tau0 to tau7
     - the same
     - least squares of ln(1 - VSW/V_S) against the time after the preset, from 10 % to 90 % of V_S
     - 376, 364, 328, 302, 288, 286, 288, 296 ns
   * - i_tx0 to i_tx7
     - the same
     - VDD and VREF current averaged over the last 1 us
     - 2.73 to 3.55 uA (3.47 uA at code 5)
   * - vth0 to vth7
     - receive half with idle pins, one run at each code
     - V_TH averaged over the last 1 us of a 10 us run
     - 12.5 to 100.0 mV
   * - vth_wake
     - the same, code 5
     - V_TH over the last 0.2 us before EN rises, where the sleeping string leaves it
     - 200.0 mV
   * - tau_th0 to tau_th7
     - the same
     - least squares of ln(1 - share) against the time after EN, where share is V_TH's part of
       its step from vth_wake to its final value, from 10 % to 90 %
     - 216, 393, 544, 667, 764, 835, 878, 896 ns
   * - i_rx0 to i_rx7
     - the same
     - VDD and VREF current averaged over the last 1 us, RXCLK low
     - 3.03 to 3.36 uA (3.30 uA at code 5)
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
     - 34 fJ
   * - t_cmp, hyst
     - clock comparator on the receiver's bias cell, with the data latch as its load
     - delay from the pin crossing V_TH to RXCLK at VDD/2, mean of eight edges of V_S pulses;
       trip points on a 10 mV/us triangle
     - 14.9 ns, 5.85 mV
   * - t_latch, e_latch
     - data latch with its clock inverter on the same supply, code 5
     - clock to Q, mean of four edges of Q; supply energy over eight decisions, less the idle
       current
     - 4.78 ns, 0.353 pJ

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
Energy per bit                    6.515 pJ     6.369 pJ
Wake-up                           0.958 us     0.983 us
PRBS7 errors of 127               0            0
VSW 1.5 us before the end         154.6 mV     151.9 mV
================================= ============ ===========

The energy error is 2.29 %. The model's VSW has a sawtooth of about 11 mV from the line charge at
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
0    31.9 mV  12.5 mV  4.45 pJ       4.44 pJ       0.859 us     0.92 us
1    55.5 mV  25.0 mV  5.00 pJ       4.95 pJ       1.268 us     1.29 us
2    79.5 mV  37.5 mV  5.44 pJ       5.36 pJ       1.269 us     1.29 us
3    103.6 mV 50.0 mV  5.82 pJ       5.71 pJ       1.269 us     1.28 us
4    127.7 mV 62.5 mV  6.17 pJ       6.04 pJ       1.269 us     1.28 us
5    151.9 mV 75.0 mV  6.51 pJ       6.37 pJ       0.958 us     0.98 us
6    176.1 mV 87.5 mV  6.85 pJ       6.69 pJ       0.913 us     0.94 us
7    200.3 mV 100.0 mV 7.18 pJ       7.00 pJ       0.877 us     0.91 us
==== ======== ======== ============= ============= ============ ============

The model stays within 2.6 % of the transistors' energy at every code, and every run made no
bit error. The wake-up is set by V_TH, which starts each wake at VREF and must fall below the
line's high level, so it is longest at codes 1 to 4. The model follows the transistors' wake
within 0.07 us at every code.

The model also wrote VSW and both pin voltages every 10 ns at codes 0 and 7 (vsw_code0.csv and
vsw_code7.csv in the run folder) for plots. After the wake, the model's VSW runs from 28.9 to
33.6 mV at code 0 (mean 31.8 mV) and from 184 to 210 mV at code 7 (mean 199.9 mV).

.. image:: vsw_wake.png

The plot compares the model's wake with the rail bench's (typ, schematic), which loads VSW with
the lines' mean current through a resistor and so shows no sawtooth.

Trim over receiver offsets
--------------------------

The trim engine (rtl/sorli_trim.sv) was run against the model at 2 Mb/s once for each of 200 pairs
of receiver offsets. The pairs are normal draws about zero from a fixed seed (7), with 4.39 mV
for the clock comparator (the larger of its two measured sigmas, 4.39 and 3.52 mV on two draws)
and 5.86 mV for the data latch. The
largest drawn offsets are 12.0 mV in the clock comparator and 16.2 mV in the data latch.

=========== ======= ===========================
Fused code  Pairs   Model energy per bit there
=========== ======= ===========================
1           191     5.00 pJ
2           9       5.44 pJ
=========== ======= ===========================

No pair failed, and no pair was fused at code 0 or above code 2. Code 1 is the lowest passing
code 0 plus the engine's step. The nine pairs fused at code 2 fail code 0, each with a clock
comparator offset below -9.9 mV or a data latch offset below -12.6 mV. Over the 200 pairs the
mean energy per bit at the fused code is 5.02 pJ (model). trim_offsets.csv lists each pair and its
result, and trim_codes.csv the counts.

.. image:: trim_codes.png

Differences from the transistors
--------------------------------

The block runs take each half's static current with the lines idle, so RXCLK is low. The clock
comparator draws 2.53 uA with RXCLK low and 1.66 uA with it high (clock comparator block run,
typ), and RXCLK is high for half of every bit, so the model counts about 0.27 pJ per bit that the
receiver does not draw. What makes up the rest of the 2.3 % has not been measured.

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

The figures above come from commit 24b3591. The model records were written by::

    signoff sim records/sorli.toml model_records --corner typ --out build/records/model

and the agreement table comes from::

    signoff sim signoff/sorli.toml model --corner typ

whose block runs took 77 s of CPU time and whose link run on transistors took 423 s. The CSV
files lie in the run folder under spec/model_records/typ/. The transistor columns come from the
second half of `make records` on the same cells (commit bf7cb6b)::

    signoff sim signoff/sorli.toml link --corner typ --at code=0,1,2,3,4,5,6,7 -j 3 --out build/records/link

That run was not timed. An earlier run of the same eight codes on the cells before the
trimmed-code energy change took 3280 s of CPU time.
