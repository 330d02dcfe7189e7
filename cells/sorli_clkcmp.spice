* SORLI clock comparator
.subckt sorli_clkcmp INP INN OUT VBP EN FAST VDD VSS

* tail
XMT TAIL VBP VDD VDD sg13_lv_pmos w=14u l=2u ng=14        ; fourteen bias units, 1.4 uA, for the delay with wiring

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
* Only the XM8 and XM10 branch draws static current, so XM9 and XM11 are made twice as strong for speed.
XM8 MIRROR LEFT VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1    ; half of XM3 keeps the total near 1.5 uA
XM9 OUTB RIGHT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1      ; twice XM8
XM10 MIRROR MIRROR VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; short to keep the mirror node fast
XM11 OUTB MIRROR VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1    ; twice XM10 to balance XM9

* sleep pull-up holds OUT low
XMS OUTB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum switch

* output inverter
XMOP OUT OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; drives the latch clock
XMON OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the PMOS width
.ends
