* SORLI rail OTA
.subckt sorli_ota INP INN OUT VBP VDD VSS

* tail from VBP
XMT TAIL VBP VDD VDD sg13_lv_pmos w=7u l=2u ng=7      ; seven 1u/2u units, 0.7 uA, so the longer pair keeps its gm

* input pair, OUT follows INP
XM1 MIR INP TAIL VDD sg13_lv_pmos w=1u l=10u ng=1      ; W/L 0.1 raises |VGS| - VDSsat, so the ceiling clears G at code 7, fast_hot
XM2 OUT INN TAIL VDD sg13_lv_pmos w=1u l=10u ng=1      ; matches XM1

* NMOS mirror load
XM3 MIR MIR VSS VSS sg13_lv_nmos w=3.2u l=8u ng=16     ; sixteen 0.2u/8u fingers, long for gain, small enough to charge within the wake
XM4 OUT MIR VSS VSS sg13_lv_nmos w=3u l=8u ng=15       ; one finger fewer, so the offset is zero with OUT near mid-range, not at MIR
.ends
