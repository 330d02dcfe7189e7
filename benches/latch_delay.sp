* SORLI data latch clock to Q
.include cells/sorli_latch.spice

.param vth=0.075

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* V_TH tap and its decoupling
VTH thsrc 0 {vth}
RTH thsrc inn 50k
XCTH inn 0 cap_cmim w=36.5u l=36.5u

* data line with its pin capacitance, V_S for the first edge and 0 for the second
VDAT datsrc 0 pwl(0 {2*vth} 500n {2*vth} 502n 0)
RDAT datsrc inp 1k
XCDAT inp 0 cap_cmim w=36.5u l=36.5u

* enable
VEN en 0 pwl(0 0 100n 0 102n {vdd})

* recovered clock through an inverter, rising at 250 ns and 750 ns
VCLK clkdrv 0 pulse({vdd} 0 250n 2n 2n 248n 500n)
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
save q clk inn vddl

* run a 1 then a 0 at 2 MHz
tran 10p 1u 0 20p
meas tran vsupply find v(vddl) at=100n
let half = vsupply / 2
meas tran qsleep find v(q) at=90n
meas tran delayrise trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran delayfall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran innref find v(inn) at=240n
meas tran innmax max v(inn) from=240n to=990n
meas tran innmin min v(inn) from=240n to=990n

if qsleep > 0.1
  echo "error: Q is $&qsleep V with EN low"
  quit 1
end

let clk_to_q_ns = 1e9 * max(delayrise, delayfall)
let kick_mv = 1000 * max(innmax - innref, innref - innmin)
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "kick_mv = $&kick_mv"
.endc
.end
