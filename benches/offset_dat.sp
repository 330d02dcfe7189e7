* SORLI data latch offset
.include cells/sorli_latch.spice

.param vth=0.075 delta=0 bit=0 tenable=10n tclock=25n tstep=800n

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* V_TH tap and its decoupling
VTH thsrc 0 {vth}
RTH thsrc inn 50k
XCTH inn 0 cap_cmim w=36.5u l=36.5u

* data line with its pin capacitance, V_S then 0 with bit=1
VDAT datsrc datstep {vth+delta+bit*vth}
VSTEP datstep 0 pwl(0 0 {tstep} 0 {tstep+2n} {-2*bit*vth})
RDAT datsrc inp 1k
XCDAT inp 0 cap_cmim w=36.5u l=36.5u

* enable
VEN en 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})

* recovered clock through an inverter, 2 MHz from tclock
VCLK clkdrv 0 pulse({vdd} 0 {tclock} 2n 2n 248n 500n)
XCKP clk clkdrv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCKN clk clkdrv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
CCLK clk 0 10f

XDUT inp inn clk en q vddl 0 sorli_latch

* RXD load
XLDP rxd q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLDN rxd q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
CQ q 0 5f

.control
set num_threads=1
save q clk inn vddl#branch

* Step every run at 10 ps at most, because coarser steps moved the threshold by up to 0.5 mV.
* Read Q 24 ns after the clock edge, inside the 25 ns of the 8 Mb/s budget, because the
* drawn latch takes 14.5 ns at slow_cold with a 1.08 V supply.

* check the ends of the search range
set low = -0.05
set high = 0.05
alterparam delta = $low
reset
tran 10p 55n 0 10p
meas tran qlow find v(q) at=50n
if qlow > 0.5
  echo "error: decision high at the low end of the search, $low V"
  quit 1
end
destroy all
alterparam delta = $high
reset
tran 10p 55n 0 10p
meas tran qhigh find v(q) at=50n
if qhigh < 0.5
  echo "error: decision low at the high end of the search, $high V"
  quit 1
end
destroy all
echo "threshold lies within $low to $high V"

* bisect ten times to a 0.1 mV bracket
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  destroy all
  alterparam delta = $middle
  reset
  tran 10p 55n 0 10p
  meas tran qmiddle find v(q) at=50n
  if qmiddle > 0.5
    set high = $middle
  else
    set low = $middle
  end
  echo "bracket $low to $high V"
end

* measure kickback near the threshold
meas tran innref find v(inn) at=24n
meas tran innmax max v(inn) from=20n to=55n
meas tran innmin min v(inn) from=20n to=55n
let kick_near = 1000 * max(innmax - innref, innref - innmin)
set kick_near = "$&kick_near"
let offset_mv = 1000 * ($low + $high) / 2
set offset_mv = "$&offset_mv"
destroy all

* run a 1 and a 0 at 2 MHz, after a clock edge with EN low
echo "running the 2 MHz bit pair"
alterparam delta = 0
alterparam bit = 1
alterparam tenable = 300n
reset
tran 10p 1.2u 0 20p
meas tran vsupply find v(vddl) at=100n
let half = vsupply / 2
meas tran qsleep find v(q) at=290n
meas tran isleep avg i(VDDL) from=60n to=270n
meas tran iheld avg i(VDDL) from=700n to=770n
meas tran ireset avg i(VDDL) from=950n to=1020n
meas tran qcycle integ i(VDDL) from=500n to=1000n
meas tran delayrise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
meas tran delayfall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1
meas tran innref find v(inn) at=515n
meas tran innmax max v(inn) from=480n to=790n
meas tran innmin min v(inn) from=480n to=790n

if qsleep > 0.1
  echo "error: Q is $&qsleep V with EN low"
  quit 1
end

let kick_mv = max(1000 * max(innmax - innref, innref - innmin), $kick_near)
let clk_to_q_ns = 1e9 * max(delayrise, delayfall)
let idd_sleep_na = -1e9 * isleep
let idd_idle_na = -1e9 * min(iheld, ireset)
let energy_fj = -1e15 * qcycle * vsupply
echo "offset_mv = $offset_mv"
echo "kick_mv = $&kick_mv"
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "idd_sleep_na = $&idd_sleep_na"
echo "idd_idle_na = $&idd_idle_na"
echo "energy_fj = $&energy_fj"
.endc
.end
