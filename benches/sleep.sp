* SORLI sleep current, both halves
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
.option method=gear reltol=1e-4

* EN, TXCLK and TXD held low
VEN en_src 0 0
VTXCLK txclk_src 0 0
VTXD txd_src 0 0
.param code=5
.param fast=0
.include $ROOT/benches/link_inputs.inc
.include $ROOT/benches/link_setup.inc

.tran 10n 40u 0 100n
.control
set num_threads=1
save i(VDDT) i(VDDR) i(VREFT) i(VREFR)
run

* average the macro's own supply, its references and the IBIAS sinks over the settled half
let itotal = -(i(VDDT) + i(VDDR) + i(VREFT) + i(VREFR))
meas tran iaverage avg itotal from=20u to=40u
let idd_na = iaverage * 1e9
print idd_na

* split the macro's supply from the references, which can run backward
let ivdd = -(i(VDDT) + i(VDDR))
let iref = -(i(VREFT) + i(VREFR))
meas tran ivdd_average avg ivdd from=20u to=40u
meas tran iref_average avg iref from=20u to=40u
let idd_vdd_na = ivdd_average * 1e9
let iref_na = iref_average * 1e9
print idd_vdd_na iref_na
.endc
.end
