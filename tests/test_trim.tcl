# Trim bench scoring tests

source [file join $root scripts trim_bench.tcl]

# Check the expected engine result for per-code verdicts
check "first code passes" {[trim::expected {1}] eq {1 0}}
check "code 2 passes" {[trim::expected {0 0 1}] eq {3 0}}
check "code 6 passes" {[trim::expected {0 0 0 0 0 0 1}] eq {7 0}}
check "only code 7 passes" {[trim::expected {0 0 0 0 0 0 0 1}] eq {7 0}}
check "no code passes" {[trim::expected {0 0 0 0 0 0 0 0}] eq {7 1}}
check "verdicts stop short" {[trim::expected {0 0}] eq {}}

# Check the code error in both directions
check "engine right" {[trim::code_error 3 0 {0 0 1}] == 0}
check "engine one high" {[trim::code_error 4 0 {0 0 1}] == 1}
check "engine one low" {[trim::code_error 2 0 {0 0 1}] == 1}
check "engine two high" {[trim::code_error 5 0 {0 0 1}] == 2}
check "engine fails a passing die" {[trim::code_error 7 1 {0 0 0 0 0 0 0 1}] == 1}
check "engine passes a dead die" {[trim::code_error 7 0 {0 0 0 0 0 0 0 0}] == 1}
check "engine stops too early" {[trim::code_error 3 0 {0 0 0}] == 1}

# Choose the codes to run on their own from the engine's result
check "codes run below fuse code 1" {[trim::highest_code 1 0] == 0}
check "codes run below fuse code 4" {[trim::highest_code 4 0] == 3}
check "code 7 run for fuse code 7" {[trim::highest_code 7 0] == 7}
check "code 7 run for a fail" {[trim::highest_code 7 1] == 7}
check "code 0 run for fuse code 0" {[trim::highest_code 0 0] == 0}

# Judge the engine as the bench does, on a die whose lowest passing code is given (8 for none)
proc passes_from {lowest code} {
    return [expr {$code >= $lowest}]
}
proc judged_error {lowest fuse fail} {
    set verdicts [trim::verdicts [trim::highest_code $fuse $fail] [list passes_from $lowest]]
    return [trim::code_error $fuse $fail $verdicts]
}
check "verdicts stop at the first pass" {[trim::verdicts 7 {passes_from 2}] eq {0 0 1}}
check "verdicts stop at the highest code" {[trim::verdicts 3 {passes_from 8}] eq {0 0 0 0}}
check "lowest passing code 0, engine right" {[judged_error 0 1 0] == 0}
check "lowest passing code 6, engine right" {[judged_error 6 7 0] == 0}
check "lowest passing code 7, engine right" {[judged_error 7 7 0] == 0}
check "no passing code, engine right" {[judged_error 8 7 1] == 0}
check "lowest passing code 0, engine without the step" {[judged_error 0 0 0] == 1}
check "lowest passing code 6, engine fails the die" {[judged_error 6 7 1] == 1}
check "lowest passing code 7, engine fails the die" {[judged_error 7 7 1] == 1}
check "lowest passing code 7, engine wraps to 0" {[judged_error 7 0 0] == 1}
check "no passing code, engine passes the die" {[judged_error 8 7 0] == 1}
check "expected for lowest passing code 0" {[trim::expected [trim::verdicts 0 {passes_from 0}]] eq {1 0}}
check "expected for lowest passing code 7" {[trim::expected [trim::verdicts 7 {passes_from 7}]] eq {7 0}}
check "expected for no passing code" {[trim::expected [trim::verdicts 7 {passes_from 8}]] eq {7 1}}

# Write a record for the scoring procedures
proc write_record {path names rows} {
    set channel [open $path w]
    puts $channel [concat time $names]
    foreach row $rows { puts $channel $row }
    close $channel
}
set work [file join [pwd] build tests]
file mkdir $work

# Read the engine result when done rises
set path [file join $work engine.dat]
write_record $path {v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)} {
    {0 0 0 0 0 0 1.2} {1e-6 0 0 0 0 0 1.2} {1.002e-6 1.2 0 0 1.2 1.2 1.2}
}
check "engine result code 3" {[trim::engine_result $path] eq {3 0}}
write_record $path {v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)} {
    {0 0 0 0 0 0 1.2} {1e-6 0 0 0 0 0 1.2} {1.002e-6 1.2 1.2 1.2 1.2 1.2 1.2}
}
check "engine result fail" {[trim::engine_result $path] eq {7 1}}
write_record $path {v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)} {
    {0 0 0 0 0 0 1.2} {1e-6 0 0 1.2 0 0 1.2}
}
check "engine without done fails" {[catch {trim::engine_result $path}]}

# Judge per-code records built from the PRBS5 burst
proc reference_rows {flip} {
    set rows {{0 0 0 1.2}}
    set rxd 0
    set period $trim::period
    set first [expr {int(round($trim::wait / $period))}]
    foreach bit [pattern::prbs5 $trim::bits] index [lsearch -all [pattern::prbs5 $trim::bits] *] {
        set nominal [expr {$trim::enable + ($first + $index + 0.5) * $period}]
        set next [expr {($bit ^ ($index == $flip)) ? 1.2 : 0}]
        lappend rows [list [expr {$nominal - 2e-9}] 0 $rxd 1.2] [list [expr {$nominal + 2e-9}] 1.2 $rxd 1.2] \
            [list [expr {$nominal + 10e-9}] 1.2 $next 1.2] [list [expr {$nominal + $period / 2.0}] 0 $next 1.2]
        set rxd $next
    }
    lappend rows [list [expr {$trim::enable + ($first + $trim::bits + 2) * $period}] 0 $rxd 1.2]
    return $rows
}
set path [file join $work reference.dat]
write_record $path {v(rxclk) v(rxd) v(vdd)} [reference_rows -1]
check "clean per-code run passes" {[trim::reference_passes $path] == 1}
write_record $path {v(rxclk) v(rxd) v(vdd)} [reference_rows 30]
check "last bit wrong fails" {[trim::reference_passes $path] == 0}
write_record $path {v(rxclk) v(rxd) v(vdd)} [reference_rows 0]
check "first bit wrong fails" {[trim::reference_passes $path] == 0}
check "missing per-code record fails" {[catch {trim::reference_passes [file join $work none.dat]}]}
check "missing per-code record in a session fails" {[catch {trim::reference_verdict [file join $work none] 0}]}

# Read the mismatch that a session printed
set probes [list {@n.xrx.xcmp.xm1.nsg13_lv_pmos[delvto]} {@n.xrx.xlat.xinn.nsg13_lv_pmos[delvto]} {@n.xtx.xota.xm4.nsg13_lv_nmos[delvto]}]
set log "junk\n@n.xrx.xcmp.xm1.nsg13_lv_pmos\[delvto\] = -3.5e-04\n@n.xtx.xota.xm4.nsg13_lv_nmos\[delvto\] = 2e-4\n@n.xrx.xlat.xinn.nsg13_lv_pmos\[delvto\] = 0\n"
check "probes read in order" {[trim::read_probes $log $probes] eq {-3.5e-04 0 2e-4}}
check "a missing probe fails" {[catch {trim::read_probes [string map {xinn xinx} $log] $probes}]}
check "a probe on another device does not count" {[catch {trim::read_probes [string map {xrx.xlat.xinn xrxaxlat.xinn} $log] $probes}]}

# Find the probed devices in a netlist, schematic and extracted alike
set netlist [file join $work probes.spice]
set channel [open $netlist w]
puts $channel "* cells
.subckt sorli_ota INP INN OUT VBP VDD VSS
XMT TAIL VBP VDD VDD sg13_lv_pmos w=5u l=2u ng=5
XM4 OUT MIR VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends
.SUBCKT sorli_clkcmp INP INN OUT VBP VBN EN VDD VSS
X0 a_1# INP TAIL VDD
+ sg13_lv_pmos w=2u l=1u
C1 INP VSS 1f
X7 OUT a_2# VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.subckt sorli_latch INP INN CLK EN Q VDD VSS
XR1 INP GATEP VSS rppd w=0.5u l=19u
XQ Q HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends"
close $channel
check "probes found by netlist" {[trim::probes $netlist] eq [list {@n.xtx.xota.xmt.nsg13_lv_pmos[delvto]} {@n.xtx.xota.xm4.nsg13_lv_nmos[delvto]} {@n.xrx.xcmp.x0.nsg13_lv_pmos[delvto]} {@n.xrx.xcmp.x7.nsg13_lv_nmos[delvto]} {@n.xrx.xlat.xq.nsg13_lv_pmos[delvto]}]}
check "a cell without MOS fails" {[catch {trim::probes [file join $::root tests cases short_line.dat]}]}
check "a missing netlist fails" {[catch {trim::probes [file join $work none.spice]}]}

# Refuse a run folder that ngspice would lower
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    set saved($name) [expr {[info exists env($name)] ? $env($name) : ""}]
}
array set env [list SIGNOFF_HEADER none SIGNOFF_NETLIST none SIGNOFF_DIR [file join $work Upper] SIGNOFF_VDD 1.2]
check "a run folder with capitals fails" {
    [catch {trim::main energy} message] && [string match "*lower case*" $message]
}
foreach name [array names saved] {
    if {$saved($name) eq ""} { unset -nocomplain env($name) } else { set env($name) $saved($name) }
}

# Offset records: a triangle on the clock pin in 0.8 mV steps, then a ramp on the data pin
proc offset_rows {up down latch_trip} {
    set rows {}
    set vth 0.075
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step * 1e-7}]
        set clkm [expr {$time <= 5e-6 ? 0.055 + 0.008 * $time * 1e6 : 0.095 - 0.008 * ($time * 1e6 - 5)}]
        lappend rows [list $time $clkm 0 $vth 0 0 1.2]
    }
    set rxd 0
    for {set i 0} {$i < 20} {incr i} {
        set edge [expr {11e-6 + $i * 500e-9}]
        set datm [expr {0.065 + 0.001 * $i}]
        set next [expr {$datm - $vth >= $latch_trip ? 1.2 : 0}]
        lappend rows [list [expr {$edge - 1e-9}] 0 $datm $vth 0 $rxd 1.2] [list [expr {$edge + 1e-9}] 0.15 $datm $vth 1.2 $rxd 1.2] \
            [list [expr {$edge + 10e-9}] 0.15 $datm $vth 1.2 $next 1.2] [list [expr {$edge + 250e-9}] 0 $datm $vth 0 $next 1.2]
        set rxd $next
    }
    lappend rows [list 21.5e-6 0 0.085 $vth 0 $rxd 1.2]

    # Put the clock's edges where the triangle crosses the trip levels
    set result {}
    foreach row $rows {
        lassign $row time clkm
        if {$time < 11e-6} {
            set rising [expr {$time <= 5e-6}]
            set high [expr {$rising ? $clkm - $vth >= $up : $clkm - $vth > $down}]
            lset row 4 [expr {$high ? 1.2 : 0}]
        }
        lappend result $row
    }
    return $result
}
proc clock_case {up down} {
    set path [file join $::work offset.dat]
    write_record $path {v(clkm) v(datm) v(xrx.vth) v(rxclk) v(rxd) v(vdd)} [offset_rows $up $down 0.003]
    return [trim::clock_offset [trim::read_offset_wave $path] 0 10.5e-6]
}
proc latch_case {trip} {
    set path [file join $::work offset.dat]
    write_record $path {v(clkm) v(datm) v(xrx.vth) v(rxclk) v(rxd) v(vdd)} [offset_rows 0.005 -0.005 $trip]
    return [trim::latch_offset [trim::read_offset_wave $path] 10.5e-6]
}

# Check each offset with its sign, within the record's 1 mV steps
check "clock offset centred" {abs([clock_case 0.005 -0.005]) < 1.0}
check "clock offset +6 mV" {abs([clock_case 0.011 0.001] - 6.0) < 1.0}
check "clock offset -6 mV" {abs([clock_case -0.001 -0.011] + 6.0) < 1.0}
check "latch offset +3 mV" {abs([latch_case 0.003] - 3.0) < 1.0}
check "latch offset -6 mV" {abs([latch_case -0.006] + 6.0) < 1.0}
check "latch that never decides 1 fails" {[catch {latch_case 0.05}]}
check "latch that always decides 1 fails" {[catch {latch_case -0.05}]}
check "clock that never trips fails" {[catch {clock_case 0.05 0.04}]}
check "missing offset record fails" {[catch {trim::read_offset_wave [file join $work none.dat]}]}
check "garbled offset record fails" {[catch {trim::read_offset_wave [file join $::root tests cases garbled.dat]}]}
check "largest of 2 and -5" {[trim::largest 2 -5] == 5}
check "largest of -5 and 2" {[trim::largest -5 2] == 5}
