* SORLI clock comparator
.subckt sorli_clkcmp INP INN OUT VBP EN FAST VDD VSS

* enable inverter
* Both sides are stacked, since EN and FAST sit still in sleep and either side can be the off one.
XIEP1 ENBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1     ; static gate, small
XIEP2 ENB EN ENBP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1     ; stacked with XIEP1
XIEN1 ENB EN ENBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1    ; minimum, off in sleep
XIEN2 ENBN EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1    ; stacked with XIEN1

* mode inverter
XIFP1 FASTBP FAST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static gate, small
XIFP2 FASTB FAST FASTBP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; stacked with XIFP1
XIFN1 FASTB FAST FASTBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
XIFN2 FASTBN FAST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; stacked with XIFN1

* tail header and mode switch
XMH HEAD ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1        ; off in sleep, wide so its drop leaves the tail current
XMFS SWITCHED FASTB HEAD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; FAST high adds seven tail units

* tail
XMT TAIL VBP HEAD VDD sg13_lv_pmos w=7u l=2u ng=7          ; seven bias units, 0.7 uA, the 2 Mb/s delay
XMTF TAIL VBP SWITCHED VDD sg13_lv_pmos w=7u l=2u ng=7     ; seven more for the 8 Mb/s delay with wiring

* input pair
* Bulks go to VDD so that the back bias raises |Vth| and keeps the pair saturated with the inputs at ground.
XM1 LEFT INP TAIL VDD sg13_lv_pmos w=8u l=1u ng=4         ; 8 um2 each for about 1 mV of pair offset
XM2 RIGHT INN TAIL VDD sg13_lv_pmos w=8u l=1u ng=4        ; matches XM1

* diode loads and cross-coupled hysteresis
XM3 LEFT LEFT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1       ; long and narrow to cut load offset at small gate area
XM4 RIGHT RIGHT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1     ; matches XM3
XM5 LEFT RIGHT VSS VSS sg13_lv_nmos w=0.575u l=1u ng=1    ; 1.15 times the diode for about 5 mV of hysteresis
XM6 RIGHT LEFT VSS VSS sg13_lv_nmos w=0.575u l=1u ng=1    ; matches XM5

* second stage
* Only the XM8 and XM10 branch draws static current, so XM9 and XM11 are made stronger for speed.
* XM8 copies the load current, so the second stage follows the tail in both modes.
XM8 MIRROR LEFT FOOT VSS sg13_lv_nmos w=0.25u l=1u ng=1   ; half of XM3 keeps the total near 1.5 uA
XM9 OUTB RIGHT FOOT VSS sg13_lv_nmos w=0.5u l=1u ng=1     ; twice XM8
XM10 MIRROR MIRROR VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; short to keep the mirror node fast
XM11 OUTB MIRROR VDD VDD sg13_lv_pmos w=1.3u l=0.5u ng=1  ; 2.6 times XM10 to even the rising and falling delays
XMF FOOT EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; off in sleep under XM8 and XM9, about 1 mV awake

* sleep pull-up holds OUT low
XMS OUTB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum switch

* output inverter
* The PMOS side is off in sleep, so an ENB switch is put in series with it. A second OUTB gate
* instead would load OUTB, which sets the delay.
XMOP1 OUTP ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; off in sleep, fully on awake
XMOP2 OUT OUTB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; drives the latch clock
XMON OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the PMOS width
.ends
