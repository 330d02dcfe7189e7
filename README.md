# SORLI

SORLI is a low-swing, single-ended, source-synchronous chip-to-chip link macro for IHP SG13G2. It
moves 2 Mb/s over one clock line and one data line from a 1.2 V supply, for a duty-cycled sensor
chip that sleeps most of the time and sends short bursts to a companion chip.

The lines run unterminated between ground and a swing rail, VSW, that never comes from the core
supply. A 16-segment rppd string fed from the bench reference (VREF, 200 mV) and a
transmission-gate selector set V_S = (code + 1) x 25 mV, from 25 to 200 mV. A PMOS-input
five-transistor OTA and an NMOS source follower hold VSW on a 78 pF cap_cmim reservoir, and each
pin is driven by an NMOS pull-up and pull-down with a full 1.2 V predriver. The receiver recovers
the clock with a continuous-time comparator with hysteresis, and a StrongARM latch samples the
data on the rising edge of the recovered clock, half a bit after its launch. Both compare against
V_S / 2 from the receiver's own string at the same code. The code is chosen per die pair at
production test by the trim engine, which finds the lowest code that still passes, because the
energy per bit is close to C_line x V_S x VDD plus the static current.

## Block diagram

```
                 sorli_tx                                            sorli_rx
 VREF --> sorli_string --> sorli_tgsel --> VREFSEL        VREF --> sorli_string --> sorli_tgsel --> VTH (2 pF)
                                             |                                                      |
 IBIAS -> sorli_bias -> VBP, VBN      sorli_ota (+ VREFSEL, - VSW) -> G      IBIAS -> sorli_bias    |
 EN ----> sorli_oneshot -> PRE        sorli_rail (follower, R_C C_C, C_RES)                         |
                                             | VSW                                                  v
 TXCLK -----------------------------> sorli_driver -> CLKP ==== line ====> CLKP -> sorli_clkcmp -> RXCLK
 TXD -------------------------------> sorli_driver -> DATP ==== line ====> DATP -> sorli_latch --> RXD
 C2:C0 and EN drive both halves. Each line is 5 x (20 ohm, 1 pF) with 2 pF at the receiver pin.
```

## Pins

| Pin | Half | Direction | Description |
|---|---|---|---|
| VDD, VSS | both | supply | 1.08 to 1.32 V |
| EN | both | input | high wakes the half; low sleeps it and empties the reservoir |
| C0, C1, C2 | both | input | swing code, V_S = (code + 1) x 25 mV |
| VREF | both | input | 200 mV reference for the string, about 0.5 uA |
| IBIAS | both | input | 0.5 uA sunk by the bench; opened in sleep |
| TXCLK | tx | input | bit clock; TXD changes on its falling edge |
| TXD | tx | input | data |
| CLKP, DATP | both | line | clock and data lines, 0 to V_S |
| RXCLK | rx | output | recovered clock |
| RXD | rx | output | data, held for the whole bit, 0 in sleep |

## Results

Every figure below comes from the schematic (transistors and kit passives with estimated wire
loads), from the whole `signoff run signoff/sorli.toml` that CI ran on a clean clone of the
committed design (`make test`). None comes from the model or from an extracted layout yet.
signoff/pending, which CI prints, lists what is not met or not built.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| PRBS7 errors of 127 at 2 Mb/s, code 5 (link) | 0 | 0 | 0 | 0 |
| Wake-up, EN to the first bit after which none is wrong (link) | at most 3 us | 0.82 us | 0.94 us | 0.78 us |
| Energy per bit at 2 Mb/s, code 5 (link) | at most 10 pJ at typ | 5.41 pJ | 4.08 pJ | 7.22 pJ |
| Swing-rail phase margin, worst of codes 0 and 7 with and without line load (rail) | at least 45 deg | 65.4 deg | 65.8 deg | 64.4 deg |
| Rail settling to 5 %, code 0 and code 7 (rail) | (plan: 1.5 us typ, 2.0 us slow_cold) | 1.57, 1.66 us | 1.81, 1.99 us | 1.29, 1.42 us |
| Follower gate margins, high at code 7 and low at code 0 (rail) | (own figures) | 38.7, 111.9 mV | 36.4, 223.1 mV | 33.3, 8.0 mV |
| PRBS7 errors of 127 at 8 Mb/s, code 5 (link8, stretch) | 0 | 0 | 0 | 0 |

| Figure | Limit | Value | Bench, corner |
|---|---|---|---|
| Sleep current, both halves with the bench sinks | at most 40 nA | 4.2 nA | sleep, typ |
| Clock comparator offset, sigma of 30 samples | at most 8 mV | 4.00 mV | offset_clk, typ |
| Data latch offset, sigma of 30 samples | at most 8 mV | 6.24 mV | offset_dat, typ |
| Trim engine code against per-code runs, 10 samples | 0 codes | 0 in every sample (codes 1 to 3) | trim, typ |
| Energy per bit at the trimmed code (stretch) | at most 5 pJ | 4.14 pJ at code 1 | trim_energy, typ |

The specification asks for the link errors and the offsets on the extracted receiver, which is
not drawn yet, so those rows are met on the schematic only.

## Using the macro

The bench must sink IBIAS through a current mirror whose current stops when its drain is let go,
because the macro opens its IBIAS input in sleep. Hold EN low for at least 1 us before a burst so
that the reservoir starts empty, then send at least 3 us of alternating lead-in before the first
data bit.

The trim must be run on the pair of chips that will talk: the sending chip's transmitter into the
companion chip's receiver, with RXD returned to the trim engine. The resulting code is fused into
both chips. A code found by one chip's loopback would trim against the wrong receiver, so a
receiver with a large offset could never see the other chip's swing.

## Building and testing

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45
with the XSPICE code models and the Icarus co-simulation library, Icarus Verilog, tclsh with
tcllib, and the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make` | runs the link bench at the typical corner |
| `make test` | runs the project's own tests and then `signoff run` whole on each configuration in signoff/, which is what CI runs |
| `make layout` | draws the clock comparator and the data latch with Magic into build/gds/ |
| `make rules` | measures LU.b and the wide-metal spacing on both layouts |
| `make pictures` | redraws the layout pictures in doc/ |
| `make crossings` | runs each block's shortest bench once at the supply, temperature and passive crossings outside CI, three runs at a time (CROSS_BENCHES picks benches); see the Crossings document |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on
the pending list, signoff/pending.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches and the generated link stimulus |
| layout/ | one Magic script per drawn block |
| rtl/ | the trim engine |
| scripts/ | link scoring, stimulus writer, trim bench, rule measurements and layout pictures |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| doc/ | the design review table, the design notes, the crossing runs and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |

### Scripts

| Command | What it does |
|---|---|
| `tclsh scripts/score_link.tcl WAVE PATTERN` | scores a link record against its stimulus file and prints errors, lead_errors and wake_us. WAVE is an ngspice wrdata file (wr_singlescale, wr_vecnames) with the columns time, v(rxclk), v(rxd) and v(vdd), and PATTERN is benches/link_pattern.inc or benches/link8_pattern.inc. |
| `tclsh scripts/trim_bench.tcl [energy]` | the trim bench, run by signoff as a command bench with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Per mismatch sample it runs the trim engine in d_cosim against the whole link, the per-code runs from code 0 up to the engine's choice, and the receiver offset run, each in its own ngspice session, and fails when the sessions drew different mismatch. It prints code_error, clock_offset_mv, latch_offset_mv and receiver_offset_mv. With energy it runs the link at the trimmed code instead and prints energy_pj. |
| `tclsh scripts/make_patterns.tcl DIR` | writes the link stimulus files into DIR |
| `$PYTHON_EXE scripts/measure_rules.py GDS ...` | measures LU.b and the wide-metal spacing on each layout and prints lu_b_violations and wide_space_violations |
| `$PYTHON_EXE scripts/layout_picture.py GDS PNG` | draws a layout picture with the PDK's layer colours |

## CPU time per bench

Each bench runs one ngspice thread. The times are the wall time of each run in the CI run
above, in which eight runs shared eight cores, so they are close to the CPU time of one run.

| Bench | Runs | Simulated time | Time per run |
|---|---|---|---|
| link | 3 corners | 68 us | 5.5 min |
| link8 | 3 corners | 20 us at 8 Mb/s | 5.8 to 6.0 min |
| trim | 10 samples | engine run and per-code runs up to the engine's code | 3.0 to 9.0 min |
| trim_energy | 1 | engine run and a link run at the trimmed code | 7.0 min |
| offset_dat | 30 samples | threshold bisection and a full-swing run | 42 to 55 s |
| offset_clk | 30 samples | 30 us | 3 to 5 s |
| rail | 3 corners | AC runs and three transients | 4 to 5 s |
| sleep | 1 | 40 us | 1 s |

The whole `make test` took 17 minutes on 8 cores and 110 minutes of CPU time.
