* SORLI preset one-shot
.subckt sorli_oneshot EN PRE VDD VSS

* buffer EN
* The side of each gate that is off in sleep is a stack of two devices.
XMP1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; minimum inverter
XMN1A ENB EN N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1B N1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2A ENBUF ENB P2 VDD sg13_lv_pmos w=1u l=0.3u ng=1   ; about 10 kohm with XMP2B, small against the delay resistor
XMP2B P2 ENB VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMN2 ENBUF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay EN by RC
XRD ENBUF DLY VSS rppd w=0.5u l=530u                   ; 270 kohm, RC near 0.8 us for a 0.4 us pulse
XCD DLY VSS cap_cmim w=45u l=45u                       ; 3 pF
XMR DLY ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties the delay in sleep so a quick rewake gets a full pulse

* sense the slow delay node
* The long NMOS alone leaks about 6 nA at fast_hot, so it stands on two short feet that EN
* opens in sleep. Awake they add under 1 % to its resistance and keep the threshold.
XMP3 DLYB DLY VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1    ; long to limit crowbar current on the slow ramp
XMN3 DLYB DLY N3 VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMF3A N3 EN F3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF3B F3 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PRE = EN and not DLY
XMP4 PREB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; NAND with a stacked EN input
XMP5 PREB DLYB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4A PREB EN N4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN4B N4 EN NAND VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN5 NAND DLYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP6A PRE PREB P6 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; drives the rail's preset switches
XMP6B P6 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN6 PRE PREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
