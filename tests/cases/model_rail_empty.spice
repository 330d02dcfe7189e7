* Test case: a rail without a reservoir
.subckt sorli_rail G VSW VBN EN PRE VDD VSS
XMF VDD G VSW VSS sg13_lv_nmos w=4.25u l=2u ng=1
XCC CC VSS cap_cmim w=20u l=20u
.ends
