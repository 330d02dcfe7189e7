SORLI clock comparator delay
.include cells/sorli_clkcmp.spice

.param vth=75m vswing=150m fast=1

* supplies
VDD vdd 0 {vdd}
VIDD vdd vddc 0

* bench current sunk through an NMOS mirror into a PMOS diode of five bias units
VBENCH vb 0 {vdd}
RREF vb nref 1.75meg
XMR nref nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS vbp nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMD vbp vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=5

* enable and mode
VEN enp 0 PWL(0 0 100n 0 105n {vdd})
REN enp en 2k
VFAST fastp 0 {fast*vdd}
RFAST fastp fastpin 2k

* threshold tap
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
XDUT inp inn out vbp en fastpin vddc 0 sorli_clkcmp

* latch clock and wiring load
XCL out 0 cap_cmim w=4u l=4u

* pair probes
* An extracted netlist names its fingers by number, so each pair device is copied here with its
* four terminals buffered from the comparator's nodes, and the copy's V_DS and V_DSsat are read.
EAG pag 0 inp 0 1
EAS pas 0 xdut.tail 0 1
EAD pad 0 xdut.left 0 1
XPA pad pag pas vdd sg13_lv_pmos w=8u l=1u ng=4
EBG pbg 0 inn 0 1
EBS pbs 0 xdut.tail 0 1
EBD pbd 0 xdut.right 0 1
XPB pbd pbg pbs vdd sg13_lv_pmos w=8u l=1u ng=4

.option method=gear reltol=1e-4

.control
set num_threads=1

* Cases, one a pass: FAST high at code 5 for the 8 Mb/s row, then FAST low at codes 5, 1 and 0.
* Code 0 is run for the pair's margin only, since its delay is not held to a budget.
set names = ( fast5 slow5 slow1 slow0 )
set fasts = ( 1 0 0 0 )
set swings = ( 150m 150m 50m 25m )
set thresholds = ( 75m 75m 25m 12.5m )
set timed = ( 1 1 1 0 )
let index = 1
repeat 4
  set name = $names[$&index]
  destroy all
  alterparam fast = $fasts[$&index]
  alterparam vswing = $swings[$&index]
  alterparam vth = $thresholds[$&index]
  reset

  * save again after each reset, which drops the list
  save v(vdd) v(inp) v(inn) v(out) i(vidd)
  save @n.xpa.nsg13_lv_pmos[vds] @n.xpa.nsg13_lv_pmos[vdss]
  save @n.xpb.nsg13_lv_pmos[vds] @n.xpb.nsg13_lv_pmos[vdss]
  tran 1n 5u 0 2n
  let vh = v(vdd)[0]/2

  * pair margin over the third pulse, the smaller device at each time point
  let margin_a = abs(@n.xpa.nsg13_lv_pmos[vds]) - abs(@n.xpa.nsg13_lv_pmos[vdss])
  let margin_b = abs(@n.xpb.nsg13_lv_pmos[vds]) - abs(@n.xpb.nsg13_lv_pmos[vdss])
  meas tran margina min margin_a from=3.9u to=4.49u > /dev/null
  meas tran marginb min margin_b from=3.9u to=4.49u > /dev/null
  let margin = 1000*margina
  if marginb < margina
    let margin = 1000*marginb
  end
  set margin_$name = "$&margin"

  * supply current with OUT low, between pulses
  meas tran ilow avg i(vidd) from=3.3u to=3.45u > /dev/null
  let idd = 1e6*ilow
  set idd_$name = "$&idd"

  * time the third pulse
  if $timed[$&index] = 1
    meas tran tinr when v(inp)=v(inn) rise=1 from=3.9u to=4.2u > /dev/null
    meas tran toutr when v(out)=$&vh rise=1 from=3.9u to=4.2u > /dev/null
    meas tran tinf when v(inp)=v(inn) fall=1 from=4.2u to=4.49u > /dev/null
    meas tran toutf when v(out)=$&vh fall=1 from=4.2u to=4.49u > /dev/null
    let delay_rise = 1e9*(toutr - tinr)
    let delay_fall = 1e9*(toutf - tinf)
    if delay_rise < 0 | delay_fall < 0
      echo "error: output edge ahead of its input crossing in case $name"
      quit 1
    end
    let delay = delay_rise
    if delay_fall > delay_rise
      let delay = delay_fall
    end
    set delay_$name = "$&delay"
    set rise_$name = "$&delay_rise"
    set fall_$name = "$&delay_fall"
  end
  echo "case $name done"
  let index = index + 1
end

let delay_2m = $delay_slow5
if $delay_slow1 > $delay_slow5
  let delay_2m = $delay_slow1
end
echo "delay_ns = $delay_fast5"
echo "delay_rise_ns = $rise_fast5"
echo "delay_fall_ns = $fall_fast5"
echo "delay_2m_ns = $&delay_2m"
echo "delay_2m_c1_ns = $delay_slow1"
echo "delay_2m_c5_ns = $delay_slow5"
echo "idd_ua = $idd_fast5"
echo "idd_2m_ua = $idd_slow5"
echo "pair_margin_c0_mv = $margin_slow0"
echo "pair_margin_c1_mv = $margin_slow1"
echo "pair_margin_c5_mv = $margin_slow5"
echo "pair_margin_fast_c5_mv = $margin_fast5"
.endc
.end
