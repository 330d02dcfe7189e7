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

# Read the mismatch that a session printed
set log "junk\n@n.xrx.xcmp.xm1.nsg13_lv_pmos\[delvto\] = -3.5e-04\n@n.xrx.xcmp.xm2.nsg13_lv_pmos\[delvto\] = 7.8e-04\n@n.xrx.xlat.xinp.nsg13_lv_pmos\[delvto\] = 1.0e-03\n@n.xrx.xlat.xinn.nsg13_lv_pmos\[delvto\] = 0\n@n.xtx.xota.xm1.nsg13_lv_pmos\[delvto\] = 2e-4\n@n.xtx.xota.xm2.nsg13_lv_pmos\[delvto\] = -2e-4\n"
check "probes read in order" {[trim::read_probes $log] eq {-3.5e-04 7.8e-04 1.0e-03 0 2e-4 -2e-4}}
check "a missing probe fails" {[catch {trim::read_probes [string map {xinn xinx} $log]}]}
check "a probe on another device does not count" {[catch {trim::read_probes [string map {xrx.xlat.xinp xrxaxlat.xinp} $log]}]}
