* SORLI receiver bias cell
.subckt sorli_rxbias IBIAS EN VBP VDD VSS

* enable inverter, NMOS stacked since ENB is high in sleep
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN1 ENB EN NI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIN2 NI EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PMOS diode for the sunk bench current
XMD VBP VBP VDD VDD sg13_lv_pmos w=5u l=2u ng=5     ; five 1u/2u units, 0.1 uA each

* series switch opens IBIAS in sleep, two transmission gates as in the transmitter's bias cell
XSP1 VBP ENB SW VDD sg13_lv_pmos w=2u l=1u ng=1
XSN1 VBP EN SW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP2 SW ENB IBIAS VDD sg13_lv_pmos w=2u l=1u ng=1
XSN2 SW EN IBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* sleep clamp
XCP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
