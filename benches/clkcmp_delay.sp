SORLI clock comparator delay
.include cells/sorli_clkcmp.spice

.param vth=75m vswing=150m

* supplies
VDD vdd 0 {vdd}
VIDD vdd vddc 0

* bench current sunk through an NMOS mirror into a PMOS diode of five bias units
VBENCH vb 0 {vdd}
RREF vb nref 1.75meg
XMR nref nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS vbp nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMD vbp vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=5

* enable
VEN enp 0 PWL(0 0 100n 0 105n {vdd})
REN enp en 2k

* threshold tap, code 5
VTH th 0 {vth}
RTH th inn 50k
CTH inn 0 2p

* four 2 Mb/s clock pulses once the bias has settled
VCLK src 0 PWL(0 0 3u 0 3.002u {vswing} 3.25u {vswing} 3.252u 0
+ 3.5u 0 3.502u {vswing} 3.75u {vswing} 3.752u 0
+ 4u 0 4.002u {vswing} 4.25u {vswing} 4.252u 0
+ 4.5u 0 4.502u {vswing} 4.75u {vswing} 4.752u 0)
RSRC src l0 1k

* line, five sections and the pin
RL1 l0 l1 20
CL1 l1 0 1p
RL2 l1 l2 20
CL2 l2 0 1p
RL3 l2 l3 20
CL3 l3 0 1p
RL4 l3 l4 20
CL4 l4 0 1p
RL5 l4 inp 20
CL5 inp 0 1p
CPIN inp 0 2p

* comparator
XDUT inp inn out vbp en 0 vddc 0 sorli_clkcmp

* latch clock and wiring load
XCL out 0 cap_cmim w=4u l=4u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) i(vidd)
tran 1n 5u 0 2n
let vh = v(vdd)[0]/2

* time the third pulse
meas tran tinr when v(inp)=v(inn) rise=1 from=3.9u to=4.2u > /dev/null
meas tran toutr when v(out)=$&vh rise=1 from=3.9u to=4.2u > /dev/null
meas tran tinf when v(inp)=v(inn) fall=1 from=4.2u to=4.49u > /dev/null
meas tran toutf when v(out)=$&vh fall=1 from=4.2u to=4.49u > /dev/null

* supply current with OUT low, between pulses
meas tran ilow avg i(vidd) from=3.3u to=3.45u > /dev/null

let delay_rise = 1e9*(toutr - tinr)
let delay_fall = 1e9*(toutf - tinf)
let delay_ns = delay_rise
if delay_fall > delay_rise
  let delay_ns = delay_fall
end
let idd_ua = 1e6*ilow

if delay_rise < 0 | delay_fall < 0
  echo "error: output edge ahead of its input crossing"
  quit 1
end
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "idd_ua = $&idd_ua"
.endc
.end
