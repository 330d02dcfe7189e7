* SORLI swing rail
.subckt sorli_rail G VSW VBN EN PRE VDD VSS

* source follower and sink
* The drain switch is the second off device under VDD in sleep, because a long follower leaks
* about 26 nA at fast_hot whatever its length. L=0.5u gives it the least leakage for its resistance.
XMH FD ENB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       ; about 4 kohm, 20 mV at code 7 with the line
XMF FD G VSW VSS sg13_lv_nmos w=3.35u l=2u ng=1        ; W/L 1.7 centres G in the OTA range with the 1.6 uA sink
XMK VSW VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=16      ; sixteen NMOS units, 1.6 uA, to narrow the follower's V_GS spread

* compensation
XRC0 G RC1 VSS rppd w=0.5u l=825u                      ; R_C 1.26 Mohm in three 420 kohm pieces
XRC1 RC1 RC2 VSS rppd w=0.5u l=825u
XRC2 RC2 CC VSS rppd w=0.5u l=825u
XCC CC VSS cap_cmim w=20u l=20u                        ; C_C 0.6 pF, zero near 1.3 Mrad/s, sized between code 7 slew and code 0 overshoot

* reservoir, ten plates
XCR0 VSW VSS cap_cmim w=72u l=72u                      ; 7.8 pF each, under the 8 pF plate limit
XCR1 VSW VSS cap_cmim w=72u l=72u
XCR2 VSW VSS cap_cmim w=72u l=72u
XCR3 VSW VSS cap_cmim w=72u l=72u
XCR4 VSW VSS cap_cmim w=72u l=72u
XCR5 VSW VSS cap_cmim w=72u l=72u
XCR6 VSW VSS cap_cmim w=72u l=72u
XCR7 VSW VSS cap_cmim w=72u l=72u
XCR8 VSW VSS cap_cmim w=72u l=72u
XCR9 VSW VSS cap_cmim w=72u l=72u

* local inverters, NMOS stacked because both outputs are high in sleep
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE1 ENB EN NE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNE2 NE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPP PREB PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNP1 PREB PRE NP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNP2 NP PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* replica follower for the preset
XMSF1 FS PREB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1  ; stacked feed switch, on only while PRE is high
XMSF2 FEED PREB FS VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ; about 20 kohm in all against the feed resistor
XRF FEED REP VSS rppd w=0.5u l=590u                    ; 300 kohm, 2 to 4 uA over corners
XMRP REP REP VSS VSS sg13_lv_nmos w=10.05u l=2u ng=3   ; three 3.35u/2u follower units at about 1 uA each, just under the code 0 gate

* preset G and the C_C node
XMPG G PRE REP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; small, it loads the gate
XMPC CC PRE REP VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; charges C_C in a few tens of ns

* sleep discharge
* Their gates sit at VDD in sleep, and gate leakage at fast_hot is about 2 nA per um2 of gate,
* so each is kept small.
XMDG G ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; small, it loads the gate
XMDC CC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties C_C within a few ns
XMDV VSW ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; empties C_RES to under 1 mV within 0.5 us
.ends
