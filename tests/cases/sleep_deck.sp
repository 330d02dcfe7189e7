* sleep case deck
.include cells.spice
.subckt sorli_rx VDD VSS EN VREF
XSTR VREF EN T1 VSS sorli_string
XCMP A B C VSS EN VDD VSS sorli_clkcmp
XLAT A B C EN D VDD VSS sorli_latch
C1 VDD VSS 1f
.ends
VDDT vddt 0 1.2
R1 vddt 0 1meg
XRX vddr 0 en vrefr sorli_rx
.tran 10n 40u 0 100n
.control
set num_threads=1
run
print i(VDDT)
.endc
.param vdd=1.2
.end
