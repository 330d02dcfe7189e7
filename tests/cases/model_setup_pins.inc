* Test case: the data pin is 2 pF against 3 pF on the clock pin
VDDT vddt 0 1.2
XTX vddt 0 en c0 c1 c2 vreft ibt txclk txd clkp datp sorli_tx
RA1 clkp a1 25
CA1 a1 0 0.8p
RA2 a1 a2 25
CA2 0 a2 800f
RA3 a2 a3 25
CA3 a3 0 0.8p
RA4 a3 clkr 25
CA4 clkr 0 0.8p
CAP clkr 0 3p
RB1 datp b1 25
CB1 b1 0 0.8p
RB2 b1 b2 25
CB2 b2 0 0.8p
RB3 b2 b3 25
CB3 b3 0 0.8p
RB4 b3 datr 25
CB4 datr 0 0.8p
CBP datr 0 2p
XRX vddr 0 en c0 c1 c2 vrefr ibr clkr datr rxclk rxd sorli_rx
