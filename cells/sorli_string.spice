* SORLI reference string
.subckt sorli_string VTOP EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* sixteen equal segments
XR16 VTOP T15 VSS rppd w=0.5u l=197u   ; 100 kohm, 0.125 uA from 200 mV
XR15 T15 T14 VSS rppd w=0.5u l=197u
XR14 T14 T13 VSS rppd w=0.5u l=197u
XR13 T13 T12 VSS rppd w=0.5u l=197u
XR12 T12 T11 VSS rppd w=0.5u l=197u
XR11 T11 T10 VSS rppd w=0.5u l=197u
XR10 T10 T9 VSS rppd w=0.5u l=197u
XR9 T9 T8 VSS rppd w=0.5u l=197u
XR8 T8 T7 VSS rppd w=0.5u l=197u
XR7 T7 T6 VSS rppd w=0.5u l=197u
XR6 T6 T5 VSS rppd w=0.5u l=197u
XR5 T5 T4 VSS rppd w=0.5u l=197u
XR4 T4 T3 VSS rppd w=0.5u l=197u
XR3 T3 T2 VSS rppd w=0.5u l=197u
XR2 T2 T1 VSS rppd w=0.5u l=197u
XR1 T1 BOT VSS rppd w=0.5u l=197u

* enable switch, two in series so that VREF sees a stack in sleep
XMS1 BOT EN MS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; about 1.7 kohm with XMS2, under 2 % of a segment
XMS2 MS EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
