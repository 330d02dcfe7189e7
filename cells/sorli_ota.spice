* SORLI rail OTA
.subckt sorli_ota INP INN OUT VBP VDD VSS

* tail from VBP
XMT TAIL VBP VDD VDD sg13_lv_pmos w=5u l=2u ng=5      ; five 1u/2u units, 0.5 uA

* input pair, OUT follows INP
XM1 MIR INP TAIL VDD sg13_lv_pmos w=1u l=2u ng=1       ; W/L 0.5 gives the highest |VGS| - VDSsat, so the most gate headroom
XM2 OUT INN TAIL VDD sg13_lv_pmos w=1u l=2u ng=1       ; matches XM1

* NMOS mirror load
XM3 MIR MIR VSS VSS sg13_lv_nmos w=1u l=2u ng=1        ; long for output resistance
XM4 OUT MIR VSS VSS sg13_lv_nmos w=1u l=2u ng=1        ; matches XM3
.ends
