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
loads), from `signoff sim signoff/sorli.toml BENCH --corner CORNER` on the committed design. None
comes from the model or from an extracted layout yet. The full list of what is not met or not
built is signoff/pending, which CI prints.

| Figure | Limit | Value | Bench, corner |
|---|---|---|---|
| PRBS7 errors of 127 at 2 Mb/s, code 5 | 0 | 0 | link, typ |
| Wake-up, EN to the first bit after which none is wrong | at most 3 us | 0.82 us | link, typ |
| Energy per bit at 2 Mb/s, code 5 | at most 10 pJ | 5.41 pJ | link, typ |
| Sleep current, both halves with the bench sinks | at most 40 nA | 4.0 nA | sleep, typ |
| Swing-rail phase margin, worst of codes 0 and 7 with and without line load | at least 45 deg | 65.4 deg | rail, typ |
| Rail settling to 5 %, code 0 and code 7 | (plan: 1.5 us) | 1.57 us, 1.66 us | rail, typ |
| Clock comparator hysteresis and delay, code 5 | (plan: 5 mV, 60 ns) | 5.9 mV, 17 ns | offset_clk, typ |
| Data latch kickback on V_TH, code 5 | (plan: 3 mV) | 1.7 mV | offset_dat, typ |

The specification asks for the link errors and the offsets on the extracted receiver, which is
not drawn yet.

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

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on
the pending list, signoff/pending.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches and the generated link stimulus |
| rtl/ | the trim engine |
| scripts/ | link scoring, stimulus writer and the trim bench |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| doc/ | the design review table and the design notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## CPU time per bench

Each bench runs one ngspice thread. Times are the CPU time of one run at typ on this machine's
cores, from `signoff sim`.

| Bench | Simulated time | CPU time |
|---|---|---|
| link | 68 us | 3.4 min |
| link8 | 20 us at 8 Mb/s | 3.9 min |
| trim, one sample | engine run and per-code runs up to code 1, about 42 us | 4.5 min |
| trim_energy | engine run and a link run at code 1, about 90 us | 5.4 min |
| offset_dat, one sample | threshold bisection, 11 decisions, and a full-swing run | 53 s |
| offset_clk, one sample | 30 us | 5 s |
| rail | AC runs and three transients | 5 s |
| sleep | 40 us | 2 s |

A whole `signoff run` runs link, link8 and rail at three corners, the offset benches at 30
samples, trim at 10 samples, and the rest once, which is about 110 minutes of CPU time.
