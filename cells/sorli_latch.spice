* SORLI data latch
.subckt sorli_latch INP INN CLK EN Q VDD VSS

* gate the clock with EN
* EN is doubled in the NMOS stack, so that two devices are off in sleep whatever CLK does.
XGP1A CLKB CLK CLKBP1 VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; stacked, the reset edge has 250 ns
XGP1B CLKBP1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; stacked with XGP1A
XGP2A CLKB EN CLKBP2 VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; stacked, static
XGP2B CLKBP2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; stacked with XGP2A
XGN1 CLKB CLK GATEMID VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series at 1.5 um, the old tail turn-on
XGN2 GATEMID EN GATEMID2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series at 1.5 um, the old tail turn-on
XGN3 GATEMID2 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; three in series at 1.5 um, the old tail turn-on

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
XDAP1 CLKA CLKB CLKAP VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; off in sleep, so stacked and narrow, CLKD falls slowly anyway
XDAP2 CLKAP CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; stacked with XDAP1
XDAN CLKA CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; fast, the copies follow the tail
XDBP CLKD CLKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; fast rise, the pair charge leaves within 2 ns of reset
XDBN1 CLKD CLKA CLKDN VSS sg13_lv_nmos w=0.15u l=1u ng=1    ; weak, CLKD falls as slowly as the pair charge builds
XDBN2 CLKDN CLKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1     ; two halves of the former 2 um device, off in sleep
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
* Each side is two devices in series, so the NMOS side, off in sleep, leaks through a stack.
XBSP1 SB S SBP VDD sg13_lv_pmos w=1u l=0.13u ng=1           ; small equal load on S
XBSP2 SBP S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; stacked with XBSP1
XBSN1 SB S SBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; small equal load on S
XBSN2 SBN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; stacked with XBSN1
XBRP1 RB R RBP VDD sg13_lv_pmos w=1u l=0.13u ng=1           ; small equal load on R
XBRP2 RBP R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; stacked with XBRP1
XBRN1 RB R RBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; small equal load on R
XBRN2 RBN R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; stacked with XBRN1

* NAND SR latch, cleared by EN low
* Every PMOS is two in series, and the NMOS stacks already hold two or three.
XHP1A HOLD SB HOLDP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; off in sleep, holds for a bit
XHP1B HOLDP1 SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; stacked with XHP1A
XHP2A HOLD HOLDB HOLDP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; off in sleep, holds for a bit
XHP2B HOLDP2 HOLDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; stacked with XHP2A
XHN1 HOLD SB HOLD1 VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; two in series, twice the minimum
XHN2 HOLD1 HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; two in series, twice the minimum
XKP1A HOLDB RB HOLDBP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds for a bit
XKP1B HOLDBP1 RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; stacked with XKP1A
XKP2A HOLDB HOLD HOLDBP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds for a bit
XKP2B HOLDBP2 HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; stacked with XKP2A
XKP3A HOLDB EN HOLDBP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clears Q with EN low
XKP3B HOLDBP3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; stacked with XKP3A
XKN1 HOLDB RB HOLDB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; three in series, speed is not needed
XKN2 HOLDB1 HOLD HOLDB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; three in series, speed is not needed
XKN3 HOLDB2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; three in series, speed is not needed

* output buffer
XOP1 Q HOLDB QP VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; RXD is one small gate, and the stack is off in sleep
XOP2 QP HOLDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; stacked with XOP1
XON1 Q HOLDB QN VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; drives RXD and its wire
XON2 QN HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; stacked with XON1
.ends
