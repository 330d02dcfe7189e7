* SORLI receiver bias cell
.subckt sorli_rxbias IBIAS EN VBP VDD VSS

* enable inverter
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS diode for the sunk bench current
XMD VBP VBP VDD VDD sg13_lv_pmos w=5u l=2u ng=5     ; five 1u/2u units, 0.1 uA each
XSP VBP ENB IBIAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; series switch opens IBIAS in sleep
XSN VBP EN IBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* sleep clamp
XCP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
