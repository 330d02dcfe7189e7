Tester procedure
================

The swing code of a SORLI link is chosen once for each pair of chips at production test. The trim
engine (sorli_trim) sends a 31-bit PRBS5 burst at each code from code 0 upward and stops at the
first code that the far receiver resolves without error. It then offers that code plus one step
on fuse_code, so that the fused code keeps 12.5 mV of threshold margin (one code of V_S / 2) over
the lowest passing code. You fuse that code into both chips.

The trim must see the pair that will talk in the product. It runs the sending chip's transmitter
into the companion chip's receiver over the board lines, and the companion chip's RXD is returned
to the engine. A code found by one chip's own loopback would be chosen for its own receiver, whose
offset is not the one that the link sees.

Setup
-----

Both chips sit on one load board, joined by the clock and data lines of the product or by lines
of the same load (five sections of 20 ohm and 1 pF, and 2 pF at the receiver pin). The tester
makes the connections below. Every input is driven through the tester's own source impedance.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
   * - clk
     - tester clock, 2 MHz (8 MHz for an engine built for 8 Mb/s)
     - engine clk and the sending chip's TXCLK
   * - rst_n, start
     - tester
     - engine
   * - en
     - engine
     - EN of the transmitter and of the receiver
   * - code[2:0]
     - engine
     - C2 to C0 of the transmitter and of the receiver
   * - tx_d
     - engine
     - the sending chip's TXD
   * - RXD
     - the companion chip's receiver
     - engine rx_d
   * - fuse_code[2:0], done, fail
     - engine
     - tester
   * - VREF, IBIAS
     - tester, for each chip
     - 200 mV, and 0.5 uA sunk through a current mirror
   * - FAST
     - tester, for each chip
     - low for an engine built for 2 Mb/s, high for one built for 8 Mb/s

IBIAS must be sunk through a mirror whose current stops when its drain is let go, because the
macro opens its IBIAS input while EN is low, at the start of every code. A source that can't stop
would pull the pin to ground and upset the next wake.

Conditions
----------

Run the trim at 1.2 V and 27 C, the conditions at which the trim was checked on transistors (the
trim bench, 10 mismatch samples at typical). Hold FAST at the level that the product will use at the
engine's bit rate, because FAST sets the clock comparator's current, and with it the offset and
delay that the trim measures. The engine's waits are counted in clock cycles from
the clock period that it was built for, so the clock must be the one of its build (500 ns for
2 Mb/s, 125 ns for 8 Mb/s).

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Step
     - Tester action
     - What the engine does
   * - 1
     - Power both chips and run the clock. Hold rst_n low for at least two clock cycles.
     - All outputs are low, and both halves sleep.
   * - 2
     - Release rst_n, then hold start high over one falling edge of clk.
     - The engine starts at code 0.
   * - 3
     - Wait for done, counting clock cycles.
     - For each code it holds EN low for 1 us, raises it, waits 3 us, sends 31 bits and checks
       each returned bit one bit after its launch.
   * - 4
     - Read fuse_code[2:0] and fail while done is high.
     - The result is held until the next reset.

Each code takes 39 cycles at 2 MHz (19.5 us) and 63 cycles at 8 MHz (7.9 us), so eight codes
end within 312 or 504 cycles of start. Allow 320 cycles at 2 MHz and 520 at 8 MHz. If done has not
risen by then, the pair, the clock or the connections are faulty, and the pair is rejected.

Results
-------

.. list-table::
   :header-rows: 1

   * - done
     - fail
     - fuse_code
     - Action
   * - 1
     - 0
     - 1 to 7
     - Fuse fuse_code into both chips.
   * - 1
     - 1
     - 7
     - No code passes. Do not fuse. Reject the pair.
   * - 0
     - any
     - any
     - The engine did not finish. Reject the pair.

A code 0 result is never offered, because the lowest passing code is always stepped up by one.
When code 7 is the lowest passing code, fuse_code stays at 7 and fail stays low, so such a pair
has no step of margin. Keep a record of fuse_code for every pair. The Model records document gives
the spread of codes that the link model predicts over the measured receiver offsets.

When fail is set on a pair, you can tell which chip is at fault by repeating the trim of each chip
against a companion chip that has already passed. A chip that fails against two good companions
is rejected.

After fusing
------------

Check the fused pair once at the fused code. Hold EN low for at least 1 us, raise it, send at
least 3 us of alternating lead-in and then a PRBS7 burst of 127 bits at 2 Mb/s, and count the bit
errors at RXD. A fused pair must make none.
