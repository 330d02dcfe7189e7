* SORLI line driver
.subckt sorli_driver IN EN VSW PAD VDD VSS

* Every gate output is static in sleep, and the side of each gate that is off then is a
* stack of two or more devices. PMOS devices of L=0.5u leak over ten times less than
* short ones at fast_hot, and no gate here drives more than about 10 fF.

* enable inverter
XPE ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNE1 ENB EN NE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNE2 NE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* gate the input with enable
XNA1 AB IN MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 MID EN MIDE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA3 MIDE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 AB IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPA2 AB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPIA A AB PI VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPIB PI AB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XNI A AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* break-before-make pair of NOR gates
* Each switch gate turns on only after the other has fallen, so VSW never sees a path to VSS.
* ENB holds the pull-down gate low in sleep as well, because 4 um of gate at VDD leaks
* about 1.4 nA at fast_hot, and the keeper holds the pad low instead.
XPU1A PUA AB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPU1B PUB AB PUA VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPU2 PU PD PUB VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XNU1 PU AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNU2 PU PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD1 PDA A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPD2 PDB PU PDA VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPD3A PDC ENB PDB VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XPD3B PD ENB PDC VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XND1 PD A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XND2 PD PU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XND3 PD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output switches
* The pull-up is an NMOS because VSW is at most 200 mV, so its gate sees 1 V of drive.
XMU VSW PU PAD VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; a few hundred ohm, a few ns into 7 pF of line
XMD PAD PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; matches the pull-up
XMK PAD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sleep keeper, a few kohm against the line's leakage
.ends
