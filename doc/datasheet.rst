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

The receiver recovers the clock with a continuous-time comparator with about 5 mV of hysteresis.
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
   * - VREF
     - both
     - input
     - 200 mV reference for the string, about 0.5 uA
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
     - 0.5 uA, sunk through a current mirror whose current stops when its drain is let go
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

Results
-------

RESULTS_PLACEHOLDER
