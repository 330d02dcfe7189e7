* SORLI preset one-shot
.subckt sorli_oneshot EN PRE VDD VSS

* buffer EN
XMP1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; minimum inverter
XMN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 ENBUF ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; drives the delay resistor only
XMN2 ENBUF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* delay EN by RC
XRD ENBUF DLY VSS rppd w=0.5u l=530u                   ; 270 kohm, RC near 0.8 us for a 0.4 us pulse at VDD/2
XCD DLY VSS cap_cmim w=45u l=45u                       ; 3 pF
XMR DLY ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; empties the delay in sleep so a quick rewake gets a full pulse

* sense the slow delay node
XMP3 DLYB DLY VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1    ; long to limit crowbar current on the slow ramp
XMN3 DLYB DLY VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* PRE = EN and not DLY
XMP4 PREB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; minimum NAND
XMP5 PREB DLYB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4 PREB EN NAND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN5 NAND DLYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP6 PRE PREB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; drives the rail's preset switches
XMN6 PRE PREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
