* SORLI link bench setup without a receiver ground
VDDR vddr 0 {vdd}
XRX vddr 0 en c0 c1 c2 fast vrefr ibr clkr datr rxclk rxd sorli_rx
