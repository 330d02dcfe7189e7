SORLI link macro
================

SORLI moves data from a sensor chip to a companion chip over one clock line and one data line,
at 2 Mb/s and below 10 pJ per bit from a 1.2 V supply, on IHP SG13G2. It is made for a chip that
sleeps most of the time and sends short bursts. Both halves sleep with EN low and wake within
3 us of EN rising, from an empty reservoir.

The lines run unterminated between ground and a swing rail, VSW, that never comes from the core
supply. A 16-segment rppd string fed from the reference pin VREF (200 mV) and a transmission-gate
selector set the swing V_S = (code + 1) x 25 mV, from 25 to 200 mV. A PMOS-input five-transistor
OTA and an NMOS source follower hold VSW on a 78 pF cap_cmim reservoir. Each pin is driven by an
NMOS pull-up to VSW and an NMOS pull-down, with a full 1.2 V predriver. The energy per bit is close
to C_line x V_S x VDD for each rising edge plus the static current, so you should run the link at
the lowest code that its receiver still resolves. That code is found for each pair of chips at
production test by the trim engine and fused (see the Tester procedure).

The receiver recovers the clock with a continuous-time comparator with hysteresis.
A StrongARM latch with PMOS inputs samples the data on the rising edge of the recovered clock,
half a bit after its launch, and an SR latch holds RXD for the whole bit. Both compare against
V_S / 2, taken from the receiver's own copy of the string at the same code.

::

                 sorli_tx                                            sorli_rx
  VREF --> sorli_string --> sorli_tgsel --> VREFSEL        VREF --> sorli_string --> sorli_tgsel --> VTH (2 pF)
                                              |                                                      |
  IBIAS -> sorli_bias -> VBP, VBN      sorli_ota (+ VREFSEL, - VSW) -> G      IBIAS -> sorli_bias    |
  EN ----> sorli_oneshot -> PRE        sorli_rail (follower, R_C C_C, C_RES)                         |
                                              | VSW                                                  v
  TXCLK -----------------------------> sorli_driver -> CLKP ==== line ====> CLKP -> sorli_clkcmp -> RXCLK
  TXD -------------------------------> sorli_driver -> DATP ==== line ====> DATP -> sorli_latch --> RXD

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Half
     - Direction
     - Description
   * - VDD, VSS
     - both
     - supply
     - 1.08 to 1.32 V
   * - EN
     - both
     - input
     - high wakes the half, low sleeps it and empties the reservoir
   * - C0, C1, C2
     - both
     - input
     - swing code, V_S = (code + 1) x 25 mV
   * - FAST
     - both
     - input
     - clock comparator current, low for 2 Mb/s and high for 8 Mb/s; the transmitter leaves it
       unconnected
   * - VREF
     - both
     - input
     - 200 mV reference for the string, about 0.13 uA
   * - IBIAS
     - both
     - input
     - 0.5 uA sunk by a current mirror, opened in sleep
   * - TXCLK
     - transmitter
     - input
     - bit clock, TXD changes on its falling edge
   * - TXD
     - transmitter
     - input
     - data
   * - CLKP, DATP
     - both
     - line
     - clock and data lines, 0 to V_S
   * - RXCLK
     - receiver
     - output
     - recovered clock
   * - RXD
     - receiver
     - output
     - data, held for the whole bit, 0 in sleep

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Bit rate
     - 2 Mb/s (8 Mb/s is a stretch figure)
   * - VREF
     - 200 mV
   * - IBIAS
     - 0.45 to 0.55 uA (0.5 uA nominal), sunk through a current mirror whose current stops when
       its drain is let go
   * - Line
     - five sections of 20 ohm and 1 pF, 2 pF at the receiver pin
   * - Code
     - 0 to 7, the same at both halves

Using the macro
---------------

Hold EN low for at least 1 us before a burst so that the reservoir is empty, because the wake-up
time is specified from an empty reservoir. Raise EN at both halves together, and send at least
3 us of alternating lead-in (1010) on TXD before the first data bit. TXD is launched on the
falling edge of TXCLK, and the receiver samples it on the rising edge of RXCLK, half a bit later.
Read RXD on the falling edge of RXCLK. It holds the bit for the whole bit time and is 0 while EN
is low.

The bench references for each half are VREF and IBIAS. IBIAS must be sunk through a current
mirror whose current stops when its drain is let go, because the macro opens its IBIAS input in
sleep. Both are counted in the energy per bit at VDD.

The code must be the one fused at production test for this pair of chips, the same at both
halves. The Tester procedure gives the trim.

Set FAST before EN rises and leave it while EN is high. FAST low gives the comparator current
for 2 Mb/s and is the mode of every 2 Mb/s figure below. FAST high doubles the clock comparator's
tail for 8 Mb/s. The transmitter has the pin too, so that both halves take the same pins, but
leaves it unconnected.

Integrating the macro
---------------------

Digital pins
~~~~~~~~~~~~

EN, C2 to C0, FAST, TXCLK and TXD are CMOS gate inputs on the macro's VDD, with no pull-up,
pull-down or Schmitt trigger. Drive them from 0 to VDD. The benches drive EN, TXCLK and TXD
through 1 kohm and C2 to C0 and FAST through 10 kohm, all with 2 ns edges. RXCLK and RXD are
inverter outputs (a 2u/1u pair drives RXD), and every figure below was taken with 10 fF on each.
Keep their loads near that, because a heavier RXCLK load slows the data latch's clock and adds
to the clock comparator's delay.

RXD changes after each rising edge of RXCLK by the data latch's clock to Q, 4.5 to 7.9 ns over
the corners (latch_delay, extracted), and holds until the same time after the next rising edge.
RXCLK follows the clock line by the clock comparator's delay (Results). Read RXD on the falling
edge of RXCLK, which at 2 Mb/s leaves about 240 ns of setup and 250 ns of hold.

No pads
~~~~~~~

The macro has no pads and no ESD devices. CLKP and DATP connect to your pads, and a pad's
capacitance adds to the line's 7 pF. The energy per bit grows with it (C x V_S x VDD for each
rising edge, 1.25 edges per bit on average), and the swing rail's loop was checked with the 7 pF
line only.

Trim engine
~~~~~~~~~~~

The trim engine is logic of its own, outside the macro. Place it in the sending chip, next to
the transmitter, because it drives TXD and runs from the bit clock. At production test the tester
carries its en and code[2:0] to the EN and C2 to C0 pins of both halves, the companion chip's
included, and returns the companion chip's RXD to rx_d (Tester procedure). The engine reads
rx_d one bit after each launch. Its constraints take RXD as arriving 60 ns after the rising clock
edge, which leaves 190 ns at 2 Mb/s and 2.5 ns at 8 Mb/s for the return path through the tester.

Currents in the energy figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The energy per bit counts every current that the macro draws, at VDD: both halves' own supplies,
both VREF inputs, and both IBIAS currents, which the macro draws from its VDD through its bias
diodes into the bench's sinks. The reference legs of the bench's sink mirrors run from the
bench's supply and are not counted, because a chip's own bias generator replaces them.

Ground offset
~~~~~~~~~~~~~

The two chips' grounds can differ by a static offset, which shifts the line's levels against
the receiver's threshold. `make ground_offset` puts the receiver, its supply, reference, IBIAS
sink and loads on a ground of its own and sends a 31-bit PRBS5 burst at each code with that
ground above and below the transmitter's (typical, nominal devices, extracted receiver, commit
15155d1). Every burst was received without error:

.. list-table::
   :header-rows: 1

   * - Code
     - V_S
     - Receiver ground against the transmitter's
     - Wrong bits of 31
   * - 1
     - 50 mV
     - +10 mV and -10 mV
     - 0 and 0
   * - 2
     - 75 mV
     - +20 mV and -20 mV
     - 0 and 0
   * - 5
     - 150 mV
     - +50 mV and -50 mV
     - 0 and 0

Larger offsets were not run. The offset adds to the receiver's own offset, so on a real die
count only the margin that the trim leaves: the fused code sits one step above the lowest
passing code, which is 12.5 mV of threshold. Keep the static ground offset between the chips
under that, or fuse a higher code.

Area
~~~~

The clock comparator and the data latch are drawn (Layout). The other blocks are not drawn yet,
so their areas below are estimates from their netlists: 55 um2 for each MOS device, the mean of
the two drawn blocks (1514.6 um2 for 27 devices and 2729.9 um2 for 53), 1.1 times each
cap_cmim plate, and 1 um2 for each micron of 0.5 um rppd.

.. list-table::
   :header-rows: 1

   * - Half
     - Part
     - Area
     - Source
   * - transmitter
     - reservoir C_RES, ten 72 x 72 um cap_cmim plates
     - 57,000 um2
     - estimate
   * - transmitter
     - one-shot and compensation capacitors (C_C)
     - 2,700 um2
     - estimate
   * - transmitter
     - rppd: string, R_C, preset feed and one-shot delay (6,747 um)
     - 6,700 um2
     - estimate
   * - transmitter
     - 149 MOS devices
     - 8,200 um2
     - estimate
   * - transmitter
     - in all
     - about 75,000 um2
     - estimate
   * - receiver
     - clock comparator and data latch
     - 4,245 um2
     - drawn
   * - receiver
     - C_TH, string, bias cell and selector (51 MOS devices)
     - 7,400 um2
     - estimate
   * - receiver
     - in all
     - about 12,000 um2
     - estimate

The reservoir is three quarters of the macro. The estimates leave out the wiring between
blocks and the supply rails, so plan for more.

Results
-------

Every figure below names the run that made it and the netlist it was simulated from:
"extracted" for the clock comparator and data latch from their layouts (capacitance only),
"schematic" for the other blocks with estimated wire loads, and "model" for the real-number
link model. A whole-link figure marked "extracted receiver" has the drawn receiver pair and the
other blocks on their schematics. A figure marked "CI" comes from the CI run (`bash .ci/run`,
which runs `make test`) on a clean clone of commit 4546967. Every 2 Mb/s figure is taken with
FAST low and every 8 Mb/s figure with FAST high.

Link over the corners
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Run, netlist
   * - PRBS7 errors of 127 at 2 Mb/s, code 5
     - 0
     - 0
     - 0
     - 0
     - link, CI, extracted receiver
   * - Wake-up, EN to the first bit after which none is wrong
     - at most 3 us
     - 1.30 us
     - 1.34 us
     - 1.29 us
     - link, CI, extracted receiver
   * - Energy per bit at 2 Mb/s, code 5, bench currents included
     - at most 10 pJ at typ
     - 5.71 pJ
     - 4.23 pJ
     - 7.64 pJ
     - link, CI, extracted receiver
   * - PRBS7 errors of 127 at 8 Mb/s, code 5 (stretch)
     - 0
     - 0
     - 0
     - 0
     - link8, CI, extracted receiver
   * - Energy per bit at 8 Mb/s, code 5
     -
     - 3.64 pJ
     - 2.90 pJ
     - 4.60 pJ
     - link8, CI, extracted receiver
   * - Sleep current, both halves and the bench sinks
     - at most 40 nA (at typ and 27 C by the specification, at every corner by the project's
       own row)
     - 1.31 nA
     - 0.30 nA
     - 23.9 nA
     - sleep, CI, schematic with the extracted receiver
   * - Swing-rail phase margin, worst of codes 0 and 7 with and without line load
     - at least 45 deg
     - 63.6 deg
     - 64.8 deg
     - 62.1 deg
     - rail, CI, schematic
   * - Follower gate under the OTA's ceiling, code 7, at 1.08 and 1.32 V
     - at least 20 mV
     - 45.8, 81.0 mV
     - 56.2, 91.8 mV
     - 30.9, 65.0 mV
     - rail, CI, schematic
   * - Follower gate over the OTA's floor, code 0, at 1.08 and 1.32 V
     - at least 20 mV
     - 139.0, 145.2 mV
     - 246.4, 251.6 mV
     - 32.4, 40.7 mV
     - rail, CI, schematic
   * - VSW against V_REFSEL, worst of codes 0 and 7, at 1.08, 1.2 and 1.32 V (stretch)
     - at most 5 mV
     - 8.2, 9.0, 9.8 mV
     - 7.3, 8.1, 8.8 mV
     - 6.9, 7.7, 8.9 mV
     - rail, CI, schematic
   * - Clock comparator delay, code 5, FAST high
     - at most 25 ns
     - 19.8 ns
     - 24.3 ns
     - 17.8 ns
     - clkcmp_delay, CI, extracted
   * - Clock comparator delay, FAST low, worse of codes 1 and 5
     - at most 60 ns
     - 45.1 ns
     - 56.6 ns
     - 38.8 ns
     - clkcmp_delay, CI, extracted
   * - Data latch clock to Q, code 5
     - at most 25 ns
     - 5.63 ns
     - 7.91 ns
     - 4.50 ns
     - latch_delay, CI, extracted
   * - Clock comparator input-referred noise, rms (estimate), FAST low
     -
     - 0.50 mV
     - 0.43 mV
     - 0.52 mV
     - noise, `make noise` at commit 15155d1, extracted
   * - Data latch input-referred noise, rms (estimate)
     -
     - 0.27 mV
     - 0.24 mV
     - 0.29 mV
     - noise, `make noise` at commit 15155d1, schematic copy of the input pair

With FAST low the clock comparator draws 1.31 uA at typ against 2.47 uA with FAST high
(clkcmp_delay, `signoff run signoff/sorli_clkcmp.toml` at commit a4ba9cf, extracted), and the
receiver's bias cell has no VBN branch. That is why the energy per bit at code 5 is 5.71 pJ
against 6.37 pJ before the power modes. At 8 Mb/s the static current is spread over four times as
many bits, so a duty-cycled system that can take the faster clock spends least by sending with
FAST high at 8 Mb/s and sleeping longer.

The sleep current is specified at typical and 27 C, and the project holds it to 40 nA at every
corner. At fast_hot (85 C, 1.32 V) the two halves draw 23.9 nA, of which the data latch takes
about 12.8 nA and the clock comparator 4.0 nA. The sleep bench also prints VDD alone: 24.7 nA at
fast_hot, because 0.8 nA of gate leakage enters from VDD and leaves through the VREF inputs.
`make sleep_devices` lists the current of every device in sleep.

The noise figures are estimates, because ngspice has no periodic noise analysis and its devices
are silent in transient. For the clock comparator, the output noise of its first stage over the
whole band is divided by its gain at 1 kHz, with the clock pin held 10 mV above V_TH through the
line and V_TH on its 2 pF node. A hysteretic stage has no stable balanced point, so that is as
close to the trip point as .noise can look. The data latch regenerates at any DC point with its
clock high, so its estimate is the input noise of a copy of its input resistors, tail and input
pair, integrated from 1 kHz to 100 MHz (the latch integrates for about 5 ns). Both are an order
of magnitude under the receivers' offset sigma.

Clock comparator over the codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay changes with the code, because the line's swing scales with V_S. The hysteresis column is
the distance between the trip points on a triangle that crosses V_TH at (code + 1) x 2.5 mV/us, so
it includes the comparator's slow response near its trip point and grows with that rate. It is not
the static hysteresis, which is smaller. The figures below are for nominal devices with FAST low,
the line driven from a 1 kohm source and V_TH on its 2 pF node (`signoff sim signoff/sorli.toml
offset_clk --corner typ,slow_cold,fast_hot --samples 0 --at code=0,1,2,3,4,5,6,7`, commit 4383834,
extracted comparator with the schematic bias cell). Over 30 mismatch samples at code 5 and typical
the hysteresis on that triangle spans 3.8 to 18.2 mV (Design notes, Clock comparator, entry 15).
The delay at code 0 passes 60 ns, so a die whose lowest passing code would be 0 with a slow
comparator is fused one code higher by the trim.

.. list-table::
   :header-rows: 1

   * - Code
     - Hysteresis on the triangle, typ
     - Hysteresis on the triangle, slow_cold
     - Hysteresis on the triangle, fast_hot
     - Delay with FAST low, typ
     - slow_cold
     - fast_hot
   * - 0
     - 3.8 mV
     - 6.0 mV
     - 1.8 mV
     - 65.7 ns
     - 82.1 ns
     - 54.8 ns
   * - 1
     - 5.0 mV
     - 7.1 mV
     - 2.7 mV
     - 45.2 ns
     - 57.0 ns
     - 38.9 ns
   * - 2
     - 5.9 mV
     - 8.1 mV
     - 3.5 mV
     - 37.6 ns
     - 47.9 ns
     - 32.6 ns
   * - 3
     - 6.7 mV
     - 8.9 mV
     - 4.2 mV
     - 33.5 ns
     - 42.8 ns
     - 29.2 ns
   * - 4
     - 7.5 mV
     - 9.7 mV
     - 4.8 mV
     - 30.9 ns
     - 39.5 ns
     - 26.9 ns
   * - 5
     - 8.2 mV
     - 10.4 mV
     - 5.4 mV
     - 29.1 ns
     - 37.2 ns
     - 25.3 ns
   * - 6
     - 8.8 mV
     - 11.1 mV
     - 6.0 mV
     - 27.9 ns
     - 35.9 ns
     - 24.1 ns
   * - 7
     - 9.5 mV
     - 11.8 mV
     - 6.5 mV
     - 26.9 ns
     - 35.1 ns
     - 23.2 ns

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run, netlist
   * - Clock comparator offset, sigma of 30 samples, FAST low
     - at most 8 mV
     - 4.48 mV
     - offset_clk, CI, typ, extracted comparator with the schematic bias cell
   * - Data latch offset, sigma of 30 samples
     - at most 8 mV
     - 3.49 mV
     - offset_dat, CI, typ, extracted
   * - Trim engine code against per-code runs, 10 samples
     - 0 codes
     - 0 in every sample (code 1 in nine, code 2 in the sample with the largest receiver
       offset, 8.70 mV)
     - trim, CI, typ, extracted receiver, engine in Icarus through d_cosim
   * - Energy per bit at the trimmed code, FAST low (stretch)
     - at most 5 pJ
     - 4.36 pJ at code 1
     - trim_energy, CI, typ, extracted receiver

Crossings
~~~~~~~~~

Each block's shortest bench was also run once at the crossings of the specification's ranges
that the corners leave out: slow and cold at 1.08 and 1.32 V, fast and hot at 1.08 V, and the
passives' corners against the transistors' (`make crossings` on the cells of commit 15155d1, see
the Crossings document for each figure). The clock comparator's delay stays within 24.3 ns with
FAST high and 56.6 ns with FAST low, and the latch's clock to Q within 7.91 ns. The follower gate
keeps at least 30.9 mV under the OTA's ceiling and 32.4 mV over its floor, and the sleep current
stays within 23.9 nA. The link was not run at the crossings on these cells. At slow_cold and at
fast_hot with 1.08 V it was run at the fused code of each of the trim's ten mismatch samples
(`make fused_codes`, Crossings document).

Energy against code
~~~~~~~~~~~~~~~~~~~

You set the energy per bit with the code. The link bench at typical gives the figures below
(`signoff sim signoff/sorli.toml link --corner typ --at code=0,1,2,3,4,5,6,7`, the second half of
`make records`, on the cells of commit 15155d1, extracted receiver, FAST low). Each run made no
bit error.

.. list-table::
   :header-rows: 1

   * - Code
     - V_S
     - Energy per bit
     - Wake-up
   * - 0
     - 25 mV
     - 3.88 pJ
     - 1.32 us
   * - 1
     - 50 mV
     - 4.36 pJ
     - 1.33 us
   * - 2
     - 75 mV
     - 4.75 pJ
     - 1.33 us
   * - 3
     - 100 mV
     - 5.08 pJ
     - 1.33 us
   * - 4
     - 125 mV
     - 5.40 pJ
     - 1.31 us
   * - 5
     - 150 mV
     - 5.71 pJ
     - 1.30 us
   * - 6
     - 175 mV
     - 6.01 pJ
     - 1.30 us
   * - 7
     - 200 mV
     - 6.32 pJ
     - 1.29 us

Each step of code adds about 0.26 pJ of line charge (7 pF x 25 mV x 1.2 V for each rising edge,
1.25 of them per bit) and a little static current, because the rail's sink draws more at a
higher V_S. At code 0 the lines take about 0.34 pJ, so most of the 3.88 pJ is
static current, the bench currents included. Each microampere of static current costs 0.6 pJ per
bit at 2 Mb/s, so the energy per bit falls at higher bit rates and rises at lower ones. The
wake-up is between 1.29 and 1.33 us at every code, set by the rail's settling and by V_TH, which
starts each wake at VREF and must fall below the line's high level before the clock is
recovered. The model curve is the link model at typical (Model records document).

.. image:: energy_code.png

Trim engine
~~~~~~~~~~~

The trim engine (rtl/sorli_trim.sv) runs from the bit clock, which also drives TXCLK. It is
built for one clock period (the parameter CLK_PERIOD_NS, 500 ns for 2 Mb/s or 125 ns for
8 Mb/s), from which it counts its 1 us of sleep and 3 us of wake before each code. The Tester
procedure gives its ports and its use at production test.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - Engine failures on the ten model cases (lowest passing code 0 to 7 from an offset, none,
       and code 4 from a wrong last bit), at 500 and 125 ns
     - 0
     - 0 of 20
     - logic, CI, engine in Icarus against the model at its typical parameters
   * - Unknown outputs after reset (before start, in sleep, in the wake wait, mid-burst, after
       done)
     - 0
     - 0
     - logic, the same run
   * - DRC violations after detailed routing
     - 0
     - 0
     - flow, CI, stock OpenROAD flow at 125 ns
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0
     - 1.45 ns (rx_d, slow)
     - flow, the same run
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0
     - 0.17 ns (fast)
     - flow, the same run
   * - Leakage, the cells' Liberty leakage at typical (stretch)
     -
     - 37.95 nW
     - flow, the same run

The routed engine has 235 cells, 3175 um2 of cell area in a 9117 um2 core. Its constraints take
RXD as arriving 60 ns after the rising clock edge, with the clock comparator and the data latch
at their 25 ns limits, so place the engine near the receiver's RXD.

Over 200 draws of the two receiver offsets with the measured sigmas, the engine fuses code 1 on
195 and code 2 on 5, and none fails (model, Model records document). A pair fused at code 1
takes 4.36 pJ per bit and one fused at code 2 takes 4.75 pJ (transistors, FAST low), against the
stretch figure of 5 pJ.

.. image:: trim_codes.png

Model
~~~~~

The link model (model/sorli_link_model.sv) is a real-number SystemVerilog model of both halves
and both lines, for records too long to run on transistors. Its parameters are measured at each
corner by short block runs on transistors and passed to it as plusargs, and it has no default
for any of them. Only the ladder's section count is written into the model, and the model bench
stops when the link setup has another count. The logic bench uses the typical parameters
committed in model/sorli_link_model_typ.plusargs, which `make model_params` writes. The Model
records document gives the parameters, their block runs and the model's records over the codes
and the offsets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Run
   * - Model energy per bit against the transistors, code 5
     - at most 10 %
     - 0.10 % (5.70 against 5.71 pJ)
     -
     -
     - model, CI
   * - Model energy per bit, code 5
     - at most 10 pJ at typ
     - 5.70 pJ
     - 4.23 pJ
     - 7.44 pJ
     - model_link, CI
   * - Model wake-up, code 5
     - at most 3 us
     - 1.280 us
     - 1.295 us
     - 1.274 us
     - model_link, the same runs
   * - Model PRBS7 errors of 127, code 5
     - 0
     - 0
     - 0
     - 0
     - model_link, the same runs

.. image:: vsw_wake.png

The plot shows VSW waking at codes 0 and 7 in the rail bench (typ, schematic) and in the model on
the link burst, whose sawtooth is the line charge at each clock edge.

Layout
~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - DRC
     - LVS
   * - sorli_clkcmp
     - 1514.6 um2
     - clean
     - match
   * - sorli_latch
     - 2729.9 um2
     - clean
     - match

Both layouts also pass the project's own measurements of LU.b and of the kit's wide-metal spacing
(rules bench, CI).

.. image:: sorli_clkcmp.png

.. image:: sorli_latch.png
