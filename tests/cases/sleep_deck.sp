* sleep case deck
.include cells.spice
.subckt sorli_rx VDD VSS EN
XCMP A B C VSS EN VDD VSS sorli_clkcmp
XLAT A B C EN D VDD VSS sorli_latch
.ends
VDDT vddt 0 1.2
R1 vddt 0 1meg
XRX vddr 0 en sorli_rx
.tran 10n 40u 0 100n
.control
set num_threads=1
run
print i(VDDT)
.endc
.param vdd=1.2
.end
