* SORLI receiver input-referred noise, estimated from .noise
.include cells/sorli_clkcmp.spice

.param vth=75m step=10m

* supplies
VDD vdd 0 {vdd}

* bench current sunk through an NMOS mirror into a PMOS diode of five bias units
VBENCH vb 0 {vdd}
RREF vb nref 1.75meg
XMR nref nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS vbp nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMD vbp vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=5

* threshold taps, code 5, through the string's resistance onto C_TH
VTH th 0 {vth}
RTH1 th thc 50k
CTH1 thc 0 2p
RTH2 th thl 50k
CTH2 thl 0 2p

* clock comparator with FAST low, its pin held 10 mV above V_TH through the line
* A hysteretic stage has no stable balanced point, so the pin sits just outside the
* hysteresis and the first stage is still far from its rails.
VCLK clk_src 0 {vth + step} ac 1
RC1 clk_src c1 20
CC1 c1 0 1p
RC2 c1 c2 20
CC2 c2 0 1p
RC3 c2 c3 20
CC3 c3 0 1p
RC4 c3 c4 20
CC4 c4 0 1p
RC5 c4 clkr 20
CC5 clkr 0 1p
CCP clkr 0 2p
XCMP clkr thc rxclk vbp vdd 0 vdd 0 sorli_clkcmp
XCL rxclk 0 cap_cmim w=4u l=4u

* data latch input pair during integration: copies of the latch's input resistors, tail and
* pair, with the drains into noiseless loads
* The latch regenerates at any DC point with its clock high, and there the pair sits in triode
* with no gain, so .noise can only see the pair as it is while the middle nodes are still low.
VDAT dat_src 0 {vth} ac 1
RD1 dat_src d1 20
CD1 d1 0 1p
RD2 d1 d2 20
CD2 d2 0 1p
RD3 d2 d3 20
CD3 d3 0 1p
RD4 d3 d4 20
CD4 d4 0 1p
RD5 d4 datr 20
CD5 datr 0 1p
CDP datr 0 2p
XRP datr gatep 0 rppd w=0.5u l=19u
XRN thl gaten 0 rppd w=0.5u l=19u
XPT ptail 0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XPP midp gatep ptail vdd sg13_lv_pmos w=8u l=0.25u ng=4
XPN midn gaten ptail vdd sg13_lv_pmos w=8u l=0.25u ng=4
RMP midp 0 20k noisy=0
RMN midn 0 20k noisy=0

.control
set num_threads=1

* gain at 1 kHz from each pin to its first-stage outputs
ac dec 10 1k 10k
let gain_clk = abs(v(xcmp.left) - v(xcmp.right))[0]
let gain_dat = abs(v(midp) - v(midn))[0]
print gain_clk gain_dat

* comparator output noise over the whole band, referred by that gain
* Each noise run leaves a spectrum plot and a plot of totals, noise2 and noise4 here.
noise v(xcmp.left, xcmp.right) VCLK dec 20 1k 10g
let clk_noise_uv = noise2.onoise_total / ac1.gain_clk * 1e6
print clk_noise_uv

* pair input noise up to 100 MHz
* The latch integrates for about 5 ns before it regenerates, a noise bandwidth of 1/(2 x 5 ns).
noise v(midp, midn) VDAT dec 20 1k 100meg
let dat_noise_uv = noise4.inoise_total * 1e6
print dat_noise_uv
.endc
.end
