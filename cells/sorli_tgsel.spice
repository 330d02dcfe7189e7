* SORLI tap selector
.subckt sorli_tgsel I0 I1 I2 I3 I4 I5 I6 I7 C0 C1 C2 OUT VDD VSS

* local code inverters
* The code is static and may be either level in sleep, so both sides are stacks of two, with
* long PMOS devices, which leak far less than short ones at fast_hot.
XP0A C0B C0 P0 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XP0B P0 C0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XN0A C0B C0 N0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN0B N0 C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP1A C1B C1 P1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XP1B P1 C1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XN1A C1B C1 N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1B N1 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2A C2B C2 P2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XP2B P2 C2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XN2A C2B C2 N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2B N2 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* first level by C0
* The taps sit 12 to 200 mV above ground, so the NMOS half of each gate carries the signal.
XA0N I0 C0B A0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; a few kohm against a high-impedance load
XA0P I0 C0 A0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA1N I1 C0 A0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1P I1 C0B A0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA2N I2 C0B A1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA2P I2 C0 A1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA3N I3 C0 A1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA3P I3 C0B A1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA4N I4 C0B A2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA4P I4 C0 A2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA5N I5 C0 A2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA5P I5 C0B A2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA6N I6 C0B A3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA6P I6 C0 A3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA7N I7 C0 A3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA7P I7 C0B A3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* second level by C1
XB0N A0 C1B B0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB0P A0 C1 B0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB1N A1 C1 B0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1P A1 C1B B0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB2N A2 C1B B1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2P A2 C1 B1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB3N A3 C1 B1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB3P A3 C1B B1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* third level by C2
XC0N B0 C2B OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC0P B0 C2 OUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XC1N B1 C2 OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1P B1 C2B OUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
