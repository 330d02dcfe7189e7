* sleep case deck
.include cells.spice
VDDT vddt 0 1.2
R1 vddt 0 1meg
.tran 10n 40u 0 100n
.control
set num_threads=1
run
print i(VDDT)
.endc
.param vdd=1.2
.end
