* SORLI link bench setup
* The including deck drives en, txclk, txd and the code pins c0 to c2, and sets .param fast.

* A 1 Tohm shunt on every node: without it the whole-link transient stopped with
* "timestep too small" at some clock edges (1 pA per volt, far below every current measured).
* The tight truncation tolerance keeps the data latch's decisions right at small overdrive:
* with the default, a code 0 run read 8 of 31 bits wrong that a tighter run read right.
.option rshunt=1e12 trtol=1

* supplies: the macro's own, and the bench's logic and references
VDDT vddt 0 {vdd}
VDDR vddr 0 {vdd}
VBENCH vb 0 {vdd}
VREFT vreft_src 0 0.2
VREFR vrefr_src 0 0.2
RREFT vreft_src vreft 1k
RREFR vrefr_src vrefr 1k

* bench IBIAS sinks, 0.5 uA each at typ
RSET1 vb nset1 1.75meg
XMR1 nset1 nset1 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS1 ibt nset1 0 0 sg13_lv_nmos w=1u l=4u ng=1
RSET2 vb nset2 1.75meg
XMR2 nset2 nset2 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS2 ibr nset2 0 0 sg13_lv_nmos w=1u l=4u ng=1

* FAST pin of both halves, static, from the including deck's .param fast
VFAST fast_src 0 {vdd * fast}
RFAST fast_src fast 10k

* transmitter, two lines, receiver
XTX vddt 0 en c0 c1 c2 fast vreft ibt txclk txd clkp datp sorli_tx
RCK1 clkp ck1 20
CCK1 ck1 0 1p
RCK2 ck1 ck2 20
CCK2 ck2 0 1p
RCK3 ck2 ck3 20
CCK3 ck3 0 1p
RCK4 ck3 ck4 20
CCK4 ck4 0 1p
RCK5 ck4 clkr 20
CCK5 clkr 0 1p
CCKP clkr 0 2p
RDT1 datp dt1 20
CDT1 dt1 0 1p
RDT2 dt1 dt2 20
CDT2 dt2 0 1p
RDT3 dt2 dt3 20
CDT3 dt3 0 1p
RDT4 dt3 dt4 20
CDT4 dt4 0 1p
RDT5 dt4 datr 20
CDT5 datr 0 1p
CDTP datr 0 2p
XRX vddr 0 en c0 c1 c2 fast vrefr ibr clkr datr rxclk rxd sorli_rx

* EN pin and wire loads, and the next-stage loads
CWEN en 0 20f
CWFAST fast 0 20f
CLRXCLK rxclk 0 10f
CLRXD rxd 0 10f
VSENSE vdd 0 {vdd}

