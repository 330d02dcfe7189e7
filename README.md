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
| FAST | both | input | clock comparator current, low for 2 Mb/s and high for 8 Mb/s; unconnected in the transmitter |
| VREF | both | input | 200 mV reference for the string, about 0.13 uA |
| IBIAS | both | input | 0.5 uA sunk by the bench; opened in sleep |
| TXCLK | tx | input | bit clock; TXD changes on its falling edge |
| TXD | tx | input | data |
| CLKP, DATP | both | line | clock and data lines, 0 to V_S |
| RXCLK | rx | output | recovered clock |
| RXD | rx | output | data, held for the whole bit, 0 in sleep |

## Results

The datasheet (doc/datasheet.rst) is the user guide, with every figure below, the sleep current
and noise at each corner, the energy at every code, the model and the plots.

Every figure in the tables below comes from the whole `bash .ci/run` (`make test`) on a clean
clone of commit 4546967, unless a row names another run. In every bench that contains them,
the clock comparator (sorli_clkcmp) and the data latch (sorli_latch) are simulated from their
extracted layouts (capacitance only). Every other block is simulated from its schematic with
estimated wire loads, so a row that holds the whole link is marked "extracted receiver" and the
rest "schematic". The 2 Mb/s figures are taken with FAST low, and the 8 Mb/s ones with FAST high.
signoff/pending, which CI prints, lists what is not met.

| Figure | Limit | typ | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| PRBS7 errors of 127 at 2 Mb/s, code 5 (link) | 0 | 0 | 0 | 0 | extracted receiver |
| Wake-up, EN to the first bit after which none is wrong (link) | at most 3 us | 1.30 us | 1.34 us | 1.29 us | extracted receiver |
| Energy per bit at 2 Mb/s, code 5 (link) | at most 10 pJ at typ | 5.71 pJ | 4.23 pJ | 7.64 pJ | extracted receiver |
| PRBS7 errors of 127 at 8 Mb/s, code 5 (link8, stretch) | 0 | 0 | 0 | 0 | extracted receiver |
| Energy per bit at 8 Mb/s, code 5, FAST high (link8) | none | 3.64 pJ | 2.90 pJ | 4.60 pJ | extracted receiver |
| Sleep current, both halves with the bench sinks (sleep) | at most 40 nA, at typ by the specification and at every corner by the project's own row | 1.31 nA | 0.30 nA | 23.9 nA | schematic, extracted receiver |
| Swing-rail phase margin, worst of codes 0 and 7 with and without line load (rail) | at least 45 deg | 63.6 deg | 64.8 deg | 62.1 deg | schematic |
| Follower gate under the OTA's ceiling, code 7, at 1.08 and 1.32 V (rail) | at least 20 mV | 45.8, 81.0 mV | 56.2, 91.8 mV | 30.9, 65.0 mV | schematic |
| Follower gate over the OTA's floor, code 0, at 1.08 and 1.32 V (rail) | at least 20 mV | 139.0, 145.2 mV | 246.4, 251.6 mV | 32.4, 40.7 mV | schematic |
| VSW against V_REFSEL, worst of codes 0 and 7 with and without the line, at 1.08, 1.2 and 1.32 V (rail, stretch) | at most 5 mV | 8.2, 9.0, 9.8 mV | 7.3, 8.1, 8.8 mV | 6.9, 7.7, 8.9 mV | schematic |
| Clock comparator delay at code 5, FAST high (sorli_clkcmp) | at most 25 ns | 19.8 ns | 24.3 ns | 17.8 ns | extracted |
| Clock comparator delay with FAST low, worse of codes 1 and 5 (sorli_clkcmp, own row) | at most 60 ns | 45.1 ns | 56.6 ns | 38.8 ns | extracted |
| Data latch clock to Q at code 5 (sorli_latch) | at most 25 ns | 5.63 ns | 7.91 ns | 4.50 ns | extracted |

| Figure | Limit | Value | Bench, corner, netlist |
|---|---|---|---|
| Clock comparator offset, sigma of 30 samples, FAST low | at most 8 mV | 4.48 mV | offset_clk, typ, extracted comparator with the schematic bias cell |
| Data latch offset, sigma of 30 samples | at most 8 mV | 3.49 mV | offset_dat, typ, extracted latch |
| Trim engine code against per-code runs, 10 samples | 0 codes | 0 in every sample (codes 1 and 2) | trim, typ, extracted receiver |
| Energy per bit at the trimmed code, FAST low (stretch) | at most 5 pJ | 4.36 pJ at code 1 | trim_energy, typ, extracted receiver |

The stretch rows gate nothing in `signoff run`, so the one that is missed, the rail error, stands
in signoff/pending under a key of the project's own. The Design notes give its cause. The
energy per bit at 2 Mb/s fell from 6.37 to 5.71 pJ at code 5, because FAST low halves the clock
comparator's tail and the receiver's bias cell lost its VBN branch.

### Trim on the mismatch samples

The trim bench prints each sample's clock comparator and data latch offsets, measured in the same
ngspice draw as its trim and per-code runs. The receiver offset is the larger of the two.

| Sample | Clock comparator | Data latch | Receiver | Engine code | code_error |
|---|---|---|---|---|---|
| 1 | -5.96 mV | 2.33 mV | 5.96 mV | 1 | 0 |
| 2 | 4.96 mV | -6.30 mV | 6.30 mV | 1 | 0 |
| 3 | -1.53 mV | -3.76 mV | 3.76 mV | 1 | 0 |
| 4 | 0.44 mV | -2.42 mV | 2.42 mV | 1 | 0 |
| 5 | 3.54 mV | -7.61 mV | 7.61 mV | 1 | 0 |
| 6 | 4.74 mV | -0.05 mV | 4.74 mV | 1 | 0 |
| 7 | -4.19 mV | -1.37 mV | 4.19 mV | 1 | 0 |
| 8 | -1.31 mV | 1.16 mV | 1.31 mV | 1 | 0 |
| 9 | -0.21 mV | 1.22 mV | 1.22 mV | 1 | 0 |
| 10 | 3.26 mV | -8.70 mV | 8.70 mV | 2 | 0 |

Sample 10 has the largest receiver offset, 8.70 mV in its data latch, and the engine's code
there (code 2, the lowest passing code 1 plus one step) matches the per-code runs. The draws
differ from those of earlier runs because the bias cells, the comparator and the latch gained
devices. The link at each sample's fused code, at slow_cold and at fast_hot with 1.08 V, is in
the Crossings document (`make fused_codes`).

### Drawn blocks

| Block | Area | DRC | LVS | Picture |
|---|---|---|---|---|
| sorli_clkcmp | 1514.6 um2 | clean | match | doc/sorli_clkcmp.png |
| sorli_latch | 2729.9 um2 | clean | match | doc/sorli_latch.png |

Both layouts also pass the project's own rule measurements (rules bench): no N+ area outside a
well lies farther than 20 um from a substrate tie (LU.b), and no gap beside a wide Metal1 to
Metal5 or TopMetal2 line is under the kit's wide-metal spacing.

### Link model

The link model (model/sorli_link_model.sv) takes every parameter from block runs on transistors
at the same corner, in the model and model_link benches of the CI run above. The Model records
document gives its parameters and its records over the codes and offsets.

| Figure | Limit | typ | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| Model energy per bit against the transistors, code 5 (model) | at most 10 % | 0.10 % (5.70 against 5.71 pJ) | | | model, extracted receiver |
| Model energy per bit, code 5 (model_link) | at most 10 pJ at typ | 5.70 pJ | 4.23 pJ | 7.44 pJ | model |
| Model wake-up, code 5 (model_link) | at most 3 us | 1.280 us | 1.295 us | 1.274 us | model |
| Model PRBS7 errors of 127, code 5 (model_link) | 0 | 0 | 0 | 0 | model |

### Trim engine logic and layout

The logic bench runs the trim engine in Icarus against the link model at its typical parameters
(model/sorli_link_model_typ.plusargs, written by `make model_params`), on ten cases at each of the
500 and 125 ns clocks, and resets it at five points (`signoff sim signoff/sorli.toml logic
--corner typ` in the CI run above). Its testbench checks every burst's 31
launches on tx_d against PRBS5. The cases put the lowest passing code at each of codes 0 to 7
through a receiver offset, pass no code, and put it at code 4 through a wrong last bit. The
trim engine is placed and routed for 8 Mb/s by the stock OpenROAD flow for IHP SG13G2
(the flow bench of the CI run above). It has 235 cells with
3175 um2 of cell area in a 9117 um2 core. The flow repairs and times it at the kit's slow and
fast Liberty corners with a 5 % derate on every delay, early and late.

| Figure | Limit | Value |
|---|---|---|
| Engine failures on the ten model cases at both clocks (logic) | 0 | 0 of 20 |
| Unknown outputs after reset (logic) | 0 | 0 |
| DRC violations after detailed routing (flow) | 0 | 0 |
| Worst setup slack, slow and fast corners (flow) | at least 0 | 1.45 ns (rx_d, slow) |
| Worst hold slack, slow and fast corners (flow) | at least 0 | 0.17 ns (fast) |
| Leakage, the cells' Liberty leakage at typical (flow, stretch) | none | 37.95 nW |

The constraints take RXD as arriving 60 ns after the rising clock edge, with the clock driver
and line at 10 ns and the clock comparator and data latch at their 25 ns limits. That leaves the
engine 2.5 ns to read rx_d, and the wiring from RXD back to the engine is not included.

### Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| tests/faults/bias_switch_phase.patch, the gates of the bias cell's IBIAS switch exchanged, so it conducts in sleep | sorli | the sleep current row (sleep_na): 630.2 nA at typ (sleep, on a patched copy of commit 8da20d9) |
| tests/faults/clkcmp_pair_gate.patch, the last finger of each row of the comparator's input pair with its gate on INN instead of INP | sorli_clkcmp | LVS |
| tests/faults/bias_vbn_ratio.patch, the bias cell's VBN branch drawn as five PMOS units in parallel instead of two in series, so every NMOS unit mirrored from VBN, the rail's sink among them, runs at about ten times its current | sorli | the model's energy row (model_energy_pj): the block runs give the model 16.53 pJ per bit (model_link, typ, on a patched copy of commit 8da20d9) |
| tests/faults/trim_no_step.patch, the engine fuses the lowest passing code without the step | sorli | the logic bench's cases (trim_cases): 18 case failures |
| tests/faults/trim_short_burst.patch, the engine sends 7 bits a code instead of 31 | none, run by make check | the logic bench's burst check: 22 case failures |
| tests/faults/trim_alternating.patch, the engine sends an alternating pattern instead of PRBS5 | none, run by make check | the logic bench's burst check: 22 case failures |
| tests/faults/trim_last_unchecked.patch, the engine never compares the last bit of a burst | none, run by make check | the logic bench's last-bit case: 2 case failures |
| tests/faults/trim_wrap.patch, the engine fuses code + 1 without holding at code 7, so code 7 passing gives code 0 | none, run by make check | the logic bench's code 7 case: 2 case failures |

The five trim engine faults are applied to copies of the project by tests/test_trim_faults.tcl,
which runs the logic bench on each copy and on a clean one, one after another, and expects case
failures on every patched copy and none on the clean one. The counts above are those that
`make check` printed in the CI run above, over both clocks (ten cases and the reset test at
each). The CI run reported its three faults of sorli and the one of sorli_clkcmp as caught. `signoff run` applies trim_no_step.patch as well, as the [[fault]] of signoff/sorli.toml.

### Crossings and records

Each block's shortest bench was also run once outside CI at the supply, temperature and passive
crossings (`make crossings`), on the cells of commit 15155d1 for every block that the power modes
changed. The rows that apply are met at every crossing except the rail error's stretch row. The
link at each trim sample's fused code at slow_cold and at fast_hot with 1.08 V
(`make fused_codes`) and the rail over the bias current range and ten mismatch samples
(`make ibias_range`, 0.45 to 0.55 uA) are recorded there too. The Crossings document has every
figure and its run.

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

The project needs the tools below. `.ci/check_tools` checks every one of them and stops at the
first that is missing or too old with a line such as `ci: patch is missing`. `.ci/run` first
installs with apt what Debian packages (make, tcl, ngspice, iverilog, netgen-lvs, patch and
python3-venv), then runs the checks, then `make test`.

| Tool | Used by | Checked as |
|---|---|---|
| `signoff`, the project's sign-off command | every bench and configuration | on the PATH |
| GNU make | every target | on the PATH |
| tclsh (Tcl 8.6), without tcllib, which no script uses | the benches' scripts and the tests | on the PATH |
| ngspice 45 or newer with the XSPICE code models and the Icarus co-simulation library for d_cosim (ivlng) | every analog bench; the trim bench runs the engine in d_cosim | `ngspice -v`, then a bridge deck and a d_cosim deck in a scratch folder |
| Icarus Verilog (iverilog and vvp) | the logic and model benches, the trim bench's engine | on the PATH, and the d_cosim deck |
| GNU patch | tests/test_trim_faults.tcl, which applies the trim engine faults to copies | on the PATH |
| Magic | `make layout` and the drawn blocks' extraction | on the PATH |
| netgen | LVS of the drawn blocks | on the PATH |
| OpenROAD, and a Yosys with read_slang | the trim engine's flow | on the PATH, and read_slang on a small module |
| python3 with its venv module (Debian's python3-venv) | `make plots`, which installs matplotlib from PyPI into build/venv-plots, and CI's fallback for KLayout | `import venv, ensurepip` |
| KLayout's Python module in $PYTHON_EXE (default /opt/eda/bin/python3) | the rule measurements and the layout pictures | `import klayout.db`; CI installs it from PyPI into build/venv when $PYTHON_EXE lacks it |
| the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk) | every bench and the drawn blocks | its Magic setup and ngspice models |
| the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow) | the trim engine's flow | its Makefile and the ihp-sg13g2 platform |

| Command | What it does |
|---|---|
| `make` | runs the link bench at the typical corner |
| `make check` | runs the project's own tests, which took 8.6 minutes at commit c4674bc, most of them in the six logic bench runs of the fault test |
| `make test` | runs the project's own tests and then `signoff run` whole on each configuration in signoff/, which is what CI runs |
| `make layout` | draws the clock comparator and the data latch with Magic into build/gds/ |
| `make rules` | measures LU.b and the wide-metal spacing on both layouts |
| `make pictures` | redraws the layout pictures in doc/ |
| `make flow` | runs the trim engine through the stock OpenROAD flow into build/flow |
| `make crossings` | runs each block's shortest bench once at the supply, temperature and passive crossings outside CI, three runs at a time (CROSS_BENCHES picks benches); see the Crossings document |
| `make records` | runs the link model's records at typical and then the link on transistors at every code, outside CI, and copies the model's typical parameters into model/; see the Model records document |
| `make model_params` | runs the model bench's block runs alone at typical and writes the model's typical parameters for the logic bench to model/sorli_link_model_typ.plusargs; run it whenever the cells change |
| `make plots` | draws the datasheet plots into doc/ from the records and a rail run at typical |
| `make noise` | estimates the receiver's input-referred noise from .noise at the three corners |
| `make sleep_corners` | runs the sleep bench at the three corners |
| `make sleep_devices` | lists the drain current of every MOS device and the supply of every block in sleep at fast_hot; see the Design notes, Sleep current |
| `make fused_codes` | runs the trim at typical, then the link at the code fused for each of its ten mismatch samples, with the same draw, at slow_cold and at fast_hot with 1.08 V, outside CI (RECORD_JOBS runs at a time); see the Crossings document |
| `make ibias_range` | runs the rail bench with IBIAS at 0.45, 0.5 and 0.55 uA at fast_hot with 1.08 V and at slow_cold, and ten mismatch samples at fast_hot with 1.08 V, outside CI; see the Crossings document |
| `make ground_offset` | runs short bursts at codes 1, 2 and 5 with the receiver's ground 10, 20 and 50 mV above and below the transmitter's, at typical, outside CI; see the datasheet |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on
the pending list, signoff/pending.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches, the generated link stimulus, and the Icarus testbenches of the model and the trim engine |
| layout/ | one Magic script per drawn block |
| rtl/ | the trim engine |
| model/ | the real-number link model and its typical parameters for the logic bench |
| flow/ | the trim engine's flow configuration, constraints and flow script |
| scripts/ | link scoring, stimulus writer, trim, model and logic benches, rule measurements, layout pictures and plots |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| doc/ | the datasheet, the tester procedure, the design review table, the design notes, the crossing runs, the model records and the plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | the configuration of the model records, which CI does not read |

### Scripts

| Command | What it does |
|---|---|
| `tclsh scripts/score_link.tcl WAVE PATTERN` | scores a link record against its stimulus file and prints errors, lead_errors and wake_us. WAVE is an ngspice wrdata file (wr_singlescale, wr_vecnames) with the columns time, v(rxclk), v(rxd) and v(vdd), and PATTERN is benches/link_pattern.inc or benches/link8_pattern.inc. |
| `tclsh scripts/trim_bench.tcl [energy\|fused FOLDER]` | the trim bench, run by signoff as a command bench with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Per mismatch sample it runs the trim engine in d_cosim against the whole link, the per-code runs from code 0 up to the code below the engine's (up to code 7 when the engine fuses code 7, since code 6 or code 7 may be the lowest passing one), and the receiver offset run, each in its own ngspice session, and fails when the sessions drew different mismatch. It prints code_error, clock_offset_mv, latch_offset_mv and receiver_offset_mv. With energy it runs the link at the trimmed code instead and prints energy_pj. With fused it reads the code that a typical trim run in FOLDER fused for the same sample (its command.log) and runs the link at that code, printing fused_code, errors, wake_us and energy_pj. |
| `tclsh scripts/ground_bench.tcl` | the ground offset bench, run by signoff as a command bench: it moves the receiver, its supply, reference, IBIAS sink, pins and loads onto a ground of its own, runs 31-bit PRBS5 bursts at codes 1, 2 and 5 with that ground above and below the transmitter's, and prints the wrong bits of each burst |
| `tclsh flow/run_flow.tcl [DIR]` | runs the stock OpenROAD flow on the trim engine through its final report in DIR (default $SIGNOFF_DIR), and prints route_violations, setup_slack_ns and hold_slack_ns (worst of the slow and fast corners) and leakage_nw (typical Liberty) |
| `tclsh scripts/model_bench.tcl model\|link\|records\|params` | the model bench, run by signoff as a command bench like the trim bench. It stops when the lines of benches/link_setup.inc have another section count than the model's SECTIONS. Its block runs measure every parameter of the link model at the run's corner and write them to model.plusargs in SIGNOFF_DIR. With model it then runs the model and the link on transistors at code 5 and prints energy_error_pct, with link the model alone at code 5 and at every code, and with records the model records of the Model records document as CSV files. With params and with records it also writes sorli_link_model_CORNER.plusargs with its header, which `make model_params` and `make records` copy into model/. Each model run writes RXCLK and RXD to a record that scripts/score_link.tcl scores. |
| `tclsh scripts/logic_bench.tcl [trim PERIOD_NS OFFSET_CLK OFFSET_DAT]` | the logic bench, run by signoff with no corner: it compiles the trim engine at 500 and 125 ns with the link model and benches/sorli_trim_tb.sv, runs the ten cases and the reset test at each with the model's typical parameters from model/sorli_link_model_typ.plusargs, and prints case_failures and unknown_outputs. With trim it runs one trim at the given receiver offsets (in volts) and prints fuse_code, fail and done. |
| `tclsh scripts/make_patterns.tcl DIR` | writes the link stimulus files into DIR |
| `tclsh scripts/sleep_devices.tcl [CORNER]` | runs the sleep bench at CORNER (default fast_hot) into build/sleep_devices, turns its deck into an operating point with each block's VDD and VREF pins on their own 0 V sources, and prints every MOS device's drain current (largest first, with the sum for each half) and every block's supply, with the drawn clock comparator and data latch apart |
| `$PYTHON_EXE scripts/measure_rules.py GDS ...` | measures LU.b and the wide-metal spacing on each layout and prints lu_b_violations and wide_space_violations |
| `$PYTHON_EXE scripts/layout_picture.py GDS PNG` | draws a layout picture with the PDK's layer colours |
| `python scripts/plot_figures.py --rail DIR --model DIR --link CSV... --out DIR` | draws the wake, energy and trim plots from a rail run, the model records and the link runs' values.csv (`make plots` gives the paths) |

## CPU time per bench

The last whole CI run, `bash .ci/run` on a clean clone of commit 4546967 with an empty HOME,
ended every configuration with SIGNOFF PASS:

```
SIGNOFF PASS sorli: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS sorli_clkcmp: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS sorli_latch: 5 passed; not applicable: lef, rebuilt, goals, faults
```

It took 59.6 minutes of wall time and 244 minutes of CPU time (user and system, from
/usr/bin/time around the whole run). `make check` printed 353 passed, 0 failed. The machine has
8 cores, and during that run the fused-code records, the link at every code, the ground offset
runs and the crossings shared them (four to seven further ngspice runs at a time), so the wall
time is longer than a quiet run's.

Each bench runs one ngspice thread. The times below are the wall time of each run in that CI run
(from the first to the last file that the run wrote). With 12 to 14 runs on 8 cores they are up
to about twice the CPU time of a run on a quiet machine.

| Bench | Runs | What a run holds | Wall time per run |
|---|---|---|---|
| link | 3 corners | 68 us of the whole link | 15.9 to 16.2 min |
| link8 | 3 corners | 20 us at 8 Mb/s | 14.5 to 15.1 min |
| trim | 10 samples | engine run, per-code runs up to the engine's code, offset run | 13.2 to 18.7 min |
| trim_energy | 1 | engine run and a link run at the trimmed code | 17.0 min |
| model | 1 | block runs, the model, and the link at code 5 | 16.1 min |
| model_link | 3 corners | block runs and the model at every code | 135 to 161 s |
| offset_dat | 30 samples | threshold bisection and a full-swing run | 122 to 176 s |
| offset_clk | 30 samples | 30 us | 13 to 27 s |
| rail | 3 corners, and 3 supplies at each | AC runs and three transients | 8 to 12 s |
| sleep | 3 corners | 40 us | 3 s |
| rules | 1 per corner | none, the layouts are measured | 8 to 9 s |
| logic | 1 | Icarus, 20 cases and the reset test | 113 s |
| flow | 1 | stock OpenROAD flow, two cores | 302 s |
| clkcmp_delay | 3 corners | extracted comparator, four cases | 7 to 8 s |
| latch_delay | 3 corners | extracted latch | 33 s |

The block runs of the model bench took 72 s of CPU time on their own (`make model_params`
outside CI), and `make check` about 6 to 9 minutes, most of it in the six logic bench runs of the
fault test. The last quiet CI run, on commit 5fc0bef before the power modes, took 25.5 minutes
on 8 cores and 174 minutes of CPU time.
