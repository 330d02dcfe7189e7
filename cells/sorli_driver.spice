* SORLI line driver
.subckt sorli_driver IN EN VSW PAD VDD VSS

* gate the input with enable
* Every gate output is static in sleep, and its off side is a stack of two or more devices.
XNA1 AB IN MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 MID EN MIDE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA3 MIDE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 AB IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPA2 AB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPIA A AB PI VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XPIB PI AB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XNI A AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* break-before-make pair of NOR gates
* Each switch gate turns on only after the other has fallen, so VSW never sees a path to VSS.
XPU1 PUM AB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1    ; stacked PMOS, L=0.2u for a fifth of the short device's leakage
XPU2 PU PD PUM VDD sg13_lv_pmos w=2u l=0.2u ng=1
XNU1 PU AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNU2 PU PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD1 PDM A VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XPD2 PD PU PDM VDD sg13_lv_pmos w=2u l=0.2u ng=1
XND1A PD A NDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; both pull-downs stacked, since PD is high in sleep
XND1B NDA A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XND2A PD PU NDB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XND2B NDB PU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* output switches
* The pull-up is an NMOS because VSW is at most 200 mV, so its gate sees 1 V of drive.
XMU VSW PU PAD VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; a few hundred ohm, a few ns into 7 pF of line
XMD PAD PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; matches the pull-up
.ends
