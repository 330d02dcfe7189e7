* Test case: a rail with two reservoir plates, one written VSS first, and other capacitors
.subckt sorli_ota INP INN OUT VBP VDD VSS
XC1 OUT VSS cap_cmim w=9u l=9u
.ends
.subckt sorli_rail G VSW VBN EN PRE VDD VSS
XMF VDD G VSW VSS sg13_lv_nmos w=4.25u l=2u ng=1
XCC CC VSS cap_cmim w=20u l=20u
XCR0 VSW VSS cap_cmim w=72u
+ l=60u ; the second size on a continuation line
XCR1 VSS VSW cap_cmim l=50u w=40u
CW VSW VSS 50f
.ends
