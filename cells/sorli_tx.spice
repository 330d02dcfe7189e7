* SORLI transmitter
.subckt sorli_tx VDD VSS EN C0 C1 C2 FAST VREF IBIAS TXCLK TXD CLKP DATP
* FAST sets only the receiver's comparator current. The transmitter takes the pin so that
* both halves share one pin list, and leaves it unconnected.

* bias and reference
XBIAS IBIAS EN VBP VBN VDD VSS sorli_bias
XSTR VREF EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS sorli_string
XSEL T2 T4 T6 T8 T10 T12 T14 VREF C0 C1 C2 VREFSEL VDD VSS sorli_tgsel

* swing rail loop
XOTA VREFSEL VSW G VBP VDD VSS sorli_ota
XPRE EN PRE VDD VSS sorli_oneshot
XRAIL G VSW VBN EN PRE VDD VSS sorli_rail

* line drivers
XDCK TXCLK EN VSW CLKP VDD VSS sorli_driver
XDDT TXD EN VSW DATP VDD VSS sorli_driver

* estimated wire loads
CW1 VBP VSS 10f
CW2 VBN VSS 10f
CW3 VREFSEL VSS 5f
CW4 G VSS 5f
CW5 PRE VSS 5f
CW6 VSW VSS 50f
.ends
