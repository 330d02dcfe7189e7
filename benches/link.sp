* SORLI link at 2 Mb/s, code 5
.include cells/sorli_bias.spice
.include cells/sorli_rxbias.spice
.include cells/sorli_string.spice
.include cells/sorli_tgsel.spice
.include cells/sorli_ota.spice
.include cells/sorli_oneshot.spice
.include cells/sorli_rail.spice
.include cells/sorli_driver.spice
.include cells/sorli_clkcmp.spice
.include cells/sorli_latch.spice
.include $ROOT/cells/sorli_tx.spice
.include $ROOT/cells/sorli_rx.spice
.include $ROOT/benches/link_pattern.inc
.option method=gear reltol=1e-4

.param code=5
.param fast=0
.include $ROOT/benches/link_inputs.inc
.include $ROOT/benches/link_setup.inc

.tran 1n {tstop} 0 5n
.control
set num_threads=1
save v(rxclk) v(rxd) v(vdd) i(VDDT) i(VDDR) i(VREFT) i(VREFR) v(xtx.vsw)
run

* score the bits from the received clock and data
set wr_singlescale
set wr_vecnames
wrdata link.dat v(rxclk) v(rxd) v(vdd)

* energy per bit from EN to the end of the last bit, every supply counted at VDD
let ptotal = -(i(VDDT) + i(VDDR) + i(VREFT) + i(VREFR)) * v(vdd)
meas tran etotal integ ptotal from=1u to=67.5u
let energy_pj = etotal / 127 * 1e12
meas tran vsw_end find v(xtx.vsw) at=66u
let vsw_mv = vsw_end * 1e3
print energy_pj vsw_mv
.endc
.end
