* SORLI data latch
.subckt sorli_latch INP INN CLK EN Q VDD VSS

* gate the clock with EN
XGP1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; drives the tail, four resets and CLKA
XGP2 CLKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; drives the tail, four resets and CLKA
XGN1 CLKB CLK GATEMID VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; two in series, a fast tail turn-on
XGN2 GATEMID EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; two in series, a fast tail turn-on

* input resistors
* The cancellation leaves short spikes at each clock edge. The resistors keep them on
* the gates, away from the pins.
XRINP INP GATEP VSS rppd w=0.5u l=19u                       ; 9.8 kohm, 0.4 ns with the gate
XRINN INN GATEN VSS rppd w=0.5u l=19u                       ; 9.8 kohm, 0.4 ns with the gate

* StrongARM tail and input pair
* The PMOS latch evaluates while CLKB is low, so it decides on the rising edge of CLK.
XTAIL TAIL CLKB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1       ; weak, keeps the pair near moderate inversion
XINP MIDP GATEP TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4     ; 2 um2 for about 2.2 mV of pair sigma, wide for gm/I
XINN MIDN GATEN TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4     ; 2 um2 for about 2.2 mV of pair sigma, wide for gm/I

* kickback cancellation
* Each input carries a copy of its pair device with source and drain on CLKD. The copy's
* channel goes away while the pair device's channel forms, and the reverse, so most of the
* gate charge that would kick V_TH is returned. The weak tail takes about 10 ns to bring
* the pair to full inversion, so CLKD falls slowly and rises fast. Without the copies
* V_TH moves by 8 mV.
XDAP CLKA CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; fast, the copies follow the tail
XDAN CLKA CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; fast, the copies follow the tail
XDBP CLKD CLKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; fast rise, the pair charge leaves within 2 ns of reset
XDBN CLKD CLKA VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1       ; weak, CLKD falls as slowly as the pair charge builds
XCANP CLKD GATEP CLKD VDD sg13_lv_pmos w=8u l=0.25u ng=4    ; equal to the pair device it cancels
XCANN CLKD GATEN CLKD VDD sg13_lv_pmos w=8u l=0.25u ng=4    ; equal to the pair device it cancels

* cross-coupled pairs
* S is on the INN side, so S rises when INP is the higher input.
XLPS S R MIDN VDD sg13_lv_pmos w=2u l=0.2u ng=1             ; short, a larger area raised its offset gain as fast
XLPR R S MIDP VDD sg13_lv_pmos w=2u l=0.2u ng=1             ; short, a larger area raised its offset gain as fast
XLNS S R VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1              ; half the PMOS width, on only late in regeneration
XLNR R S VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1              ; half the PMOS width, on only late in regeneration

* reset to VSS while CLKB is high
XRS S CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum, 250 ns to reset
XRR R CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum, 250 ns to reset
XRMN MIDN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum, 250 ns to reset
XRMP MIDP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum, 250 ns to reset

* buffer S and R
* Equal inverters load S and R. A NOR latch on S and R directly gave 2.5 mV of offset,
* because only the side that flips the latch sees its output move.
XBSP SB S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1            ; small equal load on S
XBSN SB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; small equal load on S
XBRP RB R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1            ; small equal load on R
XBRN RB R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; small equal load on R

* NAND SR latch, cleared by EN low
XHP1 HOLD SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1       ; minimum, holds for a bit
XHP2 HOLD HOLDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; minimum, holds for a bit
XHN1 HOLD SB HOLD1 VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; two in series, twice the minimum
XHN2 HOLD1 HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; two in series, twice the minimum
XKP1 HOLDB RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum, holds for a bit
XKP2 HOLDB HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; minimum, holds for a bit
XKP3 HOLDB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum, clears Q with EN low
XKN1 HOLDB RB HOLDB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; three in series, speed is not needed
XKN2 HOLDB1 HOLD HOLDB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; three in series, speed is not needed
XKN3 HOLDB2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; three in series, speed is not needed

* output buffer
XOP Q HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          ; drives RXD and its wire
XON Q HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; drives RXD and its wire
.ends
