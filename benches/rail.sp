* SORLI swing rail testbench
.include cells/sorli_bias.spice
.include cells/sorli_ota.spice
.include cells/sorli_oneshot.spice
.include cells/sorli_rail.spice

.param lbot=98u ltop=688u rline=57.14k lbrk=1e6 cinj=1
.param vref_hi=0.2 vref_lo=0.2 tstep=100u
.param ton=0.5u toff=100u ton2=200u ibias_ref=0

* supplies, one per cell for the current figures
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDO vddo 0 {vdd}
VDDR vddr 0 {vdd}

* enable, 2 ns edges through 2 kohm
VEN enr 0 dc {vdd} pwl(0 0 {ton} 0 {ton+2n} {vdd} {toff} {vdd} {toff+2n} 0 {ton2} 0 {ton2+2n} {vdd})
REN enr en 2k

* bias current sunk by an NMOS mirror
* A positive ibias_ref feeds the mirror from a set current in place of RREF, so the bias range
* records can hold IBIAS at a chosen value at every corner.
VBENCH vb 0 {vdd}
RREF vb nref {ibias_ref > 0 ? 1e15 : 1.75meg}
IREF vb nref {ibias_ref}
XMR nref nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMS ibs nref 0 0 sg13_lv_nmos w=1u l=4u ng=1
VIBIAS ib ibs 0
XBIAS ib en vbp vbn vddb 0 sorli_bias

* reference divider in place of the string and selector
* The tap is 98u/688u of rppd for code 0 and the top of 785u for code 7, both near 400 kohm.
VREF vrefs 0 dc {vref_hi} pwl(0 {vref_hi} {tstep} {vref_hi} {tstep+2n} {vref_lo})
RSRC vrefs vtop 10k
XRT vtop inp 0 rppd w=0.5u l={ltop}
XRB inp 0 0 rppd w=0.5u l={lbot}

* loop under test
* LBRK closes the loop for the operating point and opens it for AC, where CINJ drives the INN gate.
XOTA inp inn g vbp vddo 0 sorli_ota
XONE en pre vdd 0 sorli_oneshot
XRAIL g vsw vbn en pre vddr 0 sorli_rail
LBRK vsw inn {lbrk}
CINJ inj inn {cinj}
VINJ inj 0 dc 0 ac 1

* average line current at 2 Mb/s, 7 pF x V_S x 2.5 M edges/s
RLINE vsw 0 {rline}

* wire loads
CWVSW vsw 0 50f
CWG g 0 5f
CWINP inp 0 10f
CWPRE pre 0 5f
CWEN en 0 10f
CWVBP vbp 0 5f
CWVBN vbn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsw) v(inn) v(g) v(inp) v(en) v(pre) v(vdd) v(xrail.cc) v(xota.tail)
save vdd#branch vddb#branch vddo#branch vddr#branch
save @n.xota.xm2.nsg13_lv_pmos[vdss] @n.xota.xm4.nsg13_lv_nmos[vdss]

* loop gain and operating point, codes 0 and 7, with and without the line
let pm_case = vector(4)
let hi_case = vector(4)
let lo_case = vector(4)
let error_case = vector(4)
let ibias_case = vector(4)
let k = 0
foreach code 0 7
  foreach load 57.14k 1e9
    if $code = 0
      alterparam lbot = 98u
      alterparam ltop = 688u
    else
      alterparam lbot = 785u
      alterparam ltop = 0.5u
    end
    alterparam rline = $load
    alterparam lbrk = 1e6
    alterparam cinj = 1
    reset

    * gate margins and rail error
    op
    let ceiling = v(xota.tail) - @n.xota.xm2.nsg13_lv_pmos[vdss]
    let floor = @n.xota.xm4.nsg13_lv_nmos[vdss]
    let hi = (ceiling - v(g))*1000
    let lo = (v(g) - floor)*1000
    let error = (v(vsw) - v(inp))*1000
    let idd_ota = -vddo#branch*1e6
    let idd_rail = -vddr#branch*1e6
    let idd_oneshot = -vdd#branch*1e9
    let idd_bias = -vddb#branch*1e6
    let ibias = vibias#branch*1e6
    echo "code $code rline $load: G $&v(g) V VSW $&v(vsw) V V_REFSEL $&v(inp) V margins $&hi $&lo mV, OTA $&idd_ota uA, rail $&idd_rail uA, one-shot $&idd_oneshot nA, bias $&idd_bias uA"
    set opplot = $curplot

    * loop gain from the INN gate around to VSW
    ac dec 20 100 1g
    let loop = -v(vsw)/v(inn)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac fc when loop_db=0 fall=1
    meas ac phase_c find loop_phase at=fc
    let pm = 180 + phase_c
    echo "code $code rline $load: crossover $&fc Hz, phase margin $&pm deg"
    set acplot = $curplot

    setplot const
    let pm_case[k] = {$acplot}.pm
    let hi_case[k] = {$opplot}.hi
    let lo_case[k] = {$opplot}.lo
    let error_case[k] = {$opplot}.error
    let ibias_case[k] = {$opplot}.ibias
    let k = k + 1
  end
end

* wake from an empty reservoir, line load on
let settle_case = vector(2)
let overshoot_case = vector(2)
let preset_case = vector(2)
let k = 0
foreach code 0 7
  if $code = 0
    alterparam lbot = 98u
    alterparam ltop = 688u
  else
    alterparam lbot = 785u
    alterparam ltop = 0.5u
  end
  alterparam rline = 57.14k
  alterparam lbrk = 1n
  alterparam cinj = 1e-18
  reset
  tran 2n 5u
  let vhalf = 0.5*v(vdd)[0]
  meas tran t_en when v(en)=vhalf rise=1
  meas tran v_final avg v(vsw) from=4.5u to=5u
  let band = abs(v(vsw) - v_final) - 0.05*v_final
  meas tran t_out when band=0 cross=last
  meas tran t_pre_rise when v(pre)=vhalf rise=1
  meas tran t_pre_fall when v(pre)=vhalf fall=1
  meas tran i_sleep_logic find vdd#branch at=0.4u
  meas tran i_sleep_bias find vddb#branch at=0.4u
  meas tran i_sleep_ota find vddo#branch at=0.4u
  meas tran i_sleep_rail find vddr#branch at=0.4u
  let settle = (t_out - t_en)*1e6
  let pre_us = (t_pre_fall - t_pre_rise)*1e6
  let idd_sleep_na = -(i_sleep_logic + i_sleep_bias + i_sleep_ota + i_sleep_rail)*1e9

  * overshoot of VSW, and the preset gate against the settled gate
  meas tran v_peak max v(vsw) from=t_en to=5u
  meas tran g_preset find v(g) at=t_pre_fall
  meas tran g_final avg v(g) from=4.5u to=5u
  let overshoot = (v_peak - v_final)*1000
  let preset_gap = (g_preset - g_final)*1000
  echo "wake code $code: final $&v_final V, settled $&settle us after EN, PRE $&pre_us us, sleep $&idd_sleep_na nA"
  echo "wake code $code: peak $&v_peak V, overshoot $&overshoot mV, G preset $&g_preset V against $&g_final V"
  wrdata wake_code$code v(en) v(vsw)
  set tranplot = $curplot
  setplot const
  let settle_case[k] = {$tranplot}.settle
  let overshoot_case[k] = {$tranplot}.overshoot
  let preset_case[k] = {$tranplot}.preset_gap
  let k = k + 1
end

* burst at code 6, 1 us of sleep, then wake at code 0 without the line
* VREF steps while EN is low, standing in for the selector moving to code 0.
alterparam lbot = 785u
alterparam ltop = 0.5u
alterparam rline = 1e12
alterparam vref_hi = 0.1798
alterparam vref_lo = 0.0257
alterparam tstep = 5u
alterparam toff = 4.5u
alterparam ton2 = 5.5u
reset
tran 2n 5.6u
let vhalf = 0.5*v(vdd)[0]
meas tran v_burst find v(vsw) at=4.49u
meas tran t_off when v(en)=vhalf fall=1
meas tran t_wake when v(en)=vhalf rise=2
let t_check = t_off + 0.5u
meas tran vsw_check find v(vsw) at=t_check
meas tran g_check find v(g) at=t_check
meas tran cc_check find v(xrail.cc) at=t_check
meas tran v_wake find v(vsw) at=t_wake
let vsw_burst_mv = v_burst*1000
let vsw_at_wake_mv = v_wake*1000
echo "sleep 0.5 us after EN fell: VSW $&vsw_check V, G $&g_check V, C_C node $&cc_check V"
set r7plot = $curplot
setplot const
let vsw_burst_mv = {$r7plot}.vsw_burst_mv
let vsw_at_wake_mv = {$r7plot}.vsw_at_wake_mv

* figures
* take the lower of a pair as (a + b - |a - b|)/2
let pm_c0_deg = (pm_case[0] + pm_case[1] - abs(pm_case[0] - pm_case[1]))/2
let pm_c7_deg = (pm_case[2] + pm_case[3] - abs(pm_case[2] - pm_case[3]))/2
let pm_deg = (pm_c0_deg + pm_c7_deg - abs(pm_c0_deg - pm_c7_deg))/2
let gate_margin_hi_mv = (hi_case[2] + hi_case[3] - abs(hi_case[2] - hi_case[3]))/2
let gate_margin_lo_mv = (lo_case[0] + lo_case[1] - abs(lo_case[0] - lo_case[1]))/2
let rail_error_c0_mv = error_case[0]
let rail_error_c7_mv = error_case[2]
let settle_us_c0 = settle_case[0]
let settle_us_c7 = settle_case[1]
let overshoot_mv = overshoot_case[0]
let overshoot_c7_mv = overshoot_case[1]
let preset_gap_mv = preset_case[0]
let ibias_ua = ibias_case[0]

* worst rail error of the four cases
let rail_error_max_mv = vecmax(abs(error_case))

echo "pm_deg = $&pm_deg"
echo "pm_c0_deg = $&pm_c0_deg"
echo "pm_c7_deg = $&pm_c7_deg"
echo "settle_us_c0 = $&settle_us_c0"
echo "settle_us_c7 = $&settle_us_c7"
echo "overshoot_mv = $&overshoot_mv"
echo "overshoot_c7_mv = $&overshoot_c7_mv"
echo "preset_gap_mv = $&preset_gap_mv"
echo "rail_error_c0_mv = $&rail_error_c0_mv"
echo "rail_error_c7_mv = $&rail_error_c7_mv"
echo "rail_error_max_mv = $&rail_error_max_mv"
echo "gate_margin_hi_mv = $&gate_margin_hi_mv"
echo "gate_margin_lo_mv = $&gate_margin_lo_mv"
echo "vsw_burst_mv = $&vsw_burst_mv"
echo "vsw_at_wake_mv = $&vsw_at_wake_mv"
echo "ibias_ua = $&ibias_ua"
.endc
.end
