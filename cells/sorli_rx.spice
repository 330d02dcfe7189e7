* SORLI receiver
.subckt sorli_rx VDD VSS EN C0 C1 C2 FAST VREF IBIAS CLKP DATP RXCLK RXD

* bias and threshold
XBIAS IBIAS EN VBP VDD VSS sorli_rxbias
XSTR VREF EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS sorli_string
XSEL T1 T2 T3 T4 T5 T6 T7 T8 C0 C1 C2 VTH VDD VSS sorli_tgsel
XCTH VTH VSS cap_cmim w=36u l=36u   ; 2 pF holds V_TH against the latch's kickback

* clock comparator and data latch
XCMP CLKP VTH RXCLK VBP EN FAST VDD VSS sorli_clkcmp
XLAT DATP VTH RXCLK EN RXD VDD VSS sorli_latch

* estimated wire loads
CW1 VBP VSS 10f
CW2 VTH VSS 20f
CW3 RXCLK VSS 10f
.ends
