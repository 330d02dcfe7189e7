SORLI clock comparator offset and delay
.include cells/sorli_rxbias.spice
.include cells/sorli_clkcmp.spice

.param code=5 fast=0
.param vth={(code + 1) * 12.5m} vswing={(code + 1) * 25m}

* supplies
VDD vdd 0 {vdd}
VIDD vdd vddc 0

* bias current sunk through an NMOS mirror
VBENCH vb 0 {vdd}
RREF vb nref 1.75meg
XMR nref nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS ib nref 0 0 sg13_lv_nmos w=1u l=4u ng=1

* enable, low again at 27 us for the sleep check
VEN enp 0 PWL(0 0 100n 0 105n {vdd} 27u {vdd} 27.005u 0)
REN enp en 2k

* mode, FAST low for the 2 Mb/s rows
VFAST fastp 0 {fast*vdd}
RFAST fastp fastpin 2k

* threshold tap, code 5
VTH th 0 {vth}
RTH th inn 50k
CTH inn 0 2p

* clock source, triangle and then 2 Mb/s pulses
* The triangle runs 10 us per ramp, so the 7 ns line lag adds well under 1 mV to the hysteresis.
VCLK src 0 PWL(0 0 2u 0 12u {vswing} 22u 0
+ 23u 0 23.002u {vswing} 23.25u {vswing} 23.252u 0
+ 23.5u 0 23.502u {vswing} 23.75u {vswing} 23.752u 0
+ 24u 0 24.002u {vswing} 25.5u {vswing} 25.502u 0)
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

* bias and comparator
XBIAS ib en vbp vdd 0 sorli_rxbias
XDUT inp inn out vbp en fastpin vddc 0 sorli_clkcmp

* wire loads
CWBP vbp 0 5f

* latch clock and wiring load
XCL out 0 cap_cmim w=4u l=4u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(th) v(inp) v(inn) v(out) i(vidd)
tran 1n 30u 0 2n
let vh = v(vdd)[0]/2

* find the two switching points on the triangle
meas tran tup when v(out)=$&vh rise=1 from=2u to=22u > /dev/null
meas tran tdn when v(out)=$&vh fall=1 from=2u to=22u > /dev/null
meas tran vup find v(inp) at=$&tup > /dev/null
meas tran vdn find v(inp) at=$&tdn > /dev/null
meas tran vthm find v(th) at=2u > /dev/null

* time the second 2 Mb/s pulse
meas tran tinr when v(inp)=v(inn) rise=1 from=23.4u to=23.7u > /dev/null
meas tran toutr when v(out)=$&vh rise=1 from=23.4u to=23.7u > /dev/null
meas tran tinf when v(inp)=v(inn) fall=1 from=23.7u to=23.99u > /dev/null
meas tran toutf when v(out)=$&vh fall=1 from=23.7u to=23.99u > /dev/null

* supply current in both states and in sleep
meas tran ihigh avg i(vidd) from=24.5u to=25.5u > /dev/null
meas tran ilow avg i(vidd) from=26u to=27u > /dev/null
meas tran isleep avg i(vidd) from=29u to=30u > /dev/null
meas tran vsleep find v(out) at=30u > /dev/null

let offset_mv = 1000*((vup + vdn)/2 - vthm)
let hysteresis_mv = 1000*(vup - vdn)
let delay_rise = 1e9*(toutr - tinr)
let delay_fall = 1e9*(toutf - tinf)
let delay_ns = delay_rise
if delay_fall > delay_rise
  let delay_ns = delay_fall
end
let idd_ua = 1e6*ihigh
if ilow > ihigh
  let idd_ua = 1e6*ilow
end
let sleep_na = 1e9*isleep
let out_sleep_mv = 1000*vsleep

* report only figures that were measured in their windows
if tup > tdn
  echo "error: up trip not before down trip"
  quit 1
end
if delay_rise < 0 | delay_fall < 0
  echo "error: output edge ahead of its input crossing"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "idd_ua = $&idd_ua"
echo "sleep_na = $&sleep_na"
echo "out_sleep_mv = $&out_sleep_mv"
.endc
.end
