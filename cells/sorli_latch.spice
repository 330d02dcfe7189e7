* SORLI data latch
.subckt sorli_latch INP INN CLK EN Q VDD VSS

* gate the clock with EN
XGP1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; NAND pull-up, drives five gates
XGP2 CLKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; NAND pull-up, drives five gates
XGN1 CLKB CLK GATEMID VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; stacked NAND pull-down, twice a unit
XGN2 GATEMID EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; stacked NAND pull-down, twice a unit
XEP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1         ; minimum, static reset line
XEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum, static reset line

* StrongARM tail and input pair
* The PMOS latch evaluates while CLKB is low, so it decides on the rising edge of CLK.
XTAIL TAIL CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; short and wide, so the pair sees most of VDD
XINP MIDP INP TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2        ; 2 um2 for a 2.2 mV pair sigma, kickback under 3 mV
XINN MIDN INN TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2        ; 2 um2 for a 2.2 mV pair sigma, kickback under 3 mV

* kickback cancellation
* Each input carries a copy of its pair device with source and drain on CLKD. Its channel
* goes away while the input device's channel forms, and the reverse, so the gate charge
* that would kick V_TH is mostly returned. CLKD lags CLKB by two gates because the tail
* node lags CLKB, and without the lag V_TH dips by 7 mV at the edge.
XDAP CLKA CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; delay matched to the tail rise at typ
XDAN CLKA CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; delay matched to the tail rise at typ
XDBP CLKD CLKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; drives both copies, 40 fF
XDBN CLKD CLKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; drives both copies, 40 fF
XCANP CLKD INP CLKD VDD sg13_lv_pmos w=4u l=0.5u ng=2       ; equal to the pair device it cancels
XCANN CLKD INN CLKD VDD sg13_lv_pmos w=4u l=0.5u ng=2       ; equal to the pair device it cancels

* cross-coupled pairs
* S is on the INN side, so S rises when INP is the higher input.
XLPS S R MIDN VDD sg13_lv_pmos w=2u l=0.2u ng=1             ; 0.4 um2, its offset is divided by the pair gain
XLPR R S MIDP VDD sg13_lv_pmos w=2u l=0.2u ng=1             ; 0.4 um2, its offset is divided by the pair gain
XLNS S R VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1              ; half the PMOS width, turns on late in regeneration
XLNR R S VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1              ; half the PMOS width, turns on late in regeneration

* reset to VSS while CLKB is high
XRS S CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum, 250 ns to reset
XRR R CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum, 250 ns to reset
XRMN MIDN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum, 250 ns to reset
XRMP MIDP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum, 250 ns to reset

* NOR SR latch, held low by ENB
XHP1 HOLDB1 S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; two in series, twice the NMOS width
XHP2 HOLDB HOLD HOLDB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; two in series, twice the NMOS width
XHN1 HOLDB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; same load on S as on R
XHN2 HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, latch feedback
XKP1 HOLD1 R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; three in series, speed is not needed here
XKP2 HOLD2 HOLDB HOLD1 VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; three in series, speed is not needed here
XKP3 HOLD ENB HOLD2 VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; three in series, speed is not needed here
XKN1 HOLD R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; same load on R as on S
XKN2 HOLD HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, latch feedback
XKN3 HOLD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum, EN reset

* output buffer
XOP Q HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          ; drives RXD and its wire
XON Q HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; drives RXD and its wire
.ends
