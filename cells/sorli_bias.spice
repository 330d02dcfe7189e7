* SORLI bias cell
.subckt sorli_bias IBIAS EN VBP VBN VDD VSS

* enable inverter, NMOS stacked since ENB is high in sleep
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN1 ENB EN NI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIN2 NI EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PMOS diode for the sunk bench current
XMD VBP VBP VDD VDD sg13_lv_pmos w=5u l=2u ng=5     ; five 1u/2u units, 0.1 uA each

* series switch opens IBIAS in sleep
* Two transmission gates in series. The middle node settles between VDD and the sink, which
* turns the upper NMOS and the lower PMOS harder off. Keep their drop to a few mV, because the
* bench sink's current, and with it VBP, moves with the headroom that they leave it.
XSP1 VBP ENB SW VDD sg13_lv_pmos w=2u l=1u ng=1
XSN1 VBP EN SW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP2 SW ENB IBIAS VDD sg13_lv_pmos w=2u l=1u ng=1
XSN2 SW EN IBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* 1:10 branch into the NMOS diode
* Two units in series carry half a unit's current, and the NMOS diode is stacked the same way,
* so each NMOS unit that mirrors VBN still runs at 0.1 uA.
XMB1 MB VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMB2 VBN VBP MB VDD sg13_lv_pmos w=1u l=2u ng=1
XMN1 VBN VBN MN VSS sg13_lv_nmos w=1u l=2u ng=1
XMN2 MN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* sleep clamps
XCP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCN VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
