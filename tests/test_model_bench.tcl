# Link model bench measurement tests

source [file join $root scripts model_bench.tcl]

set cases [file join $root tests cases]
set work [file join [pwd] build tests model]
file mkdir $work

# Return a value within a relative tolerance of another
proc near {value want {tolerance 0.01}} {
    return [expr {abs($value - $want) <= $tolerance * abs($want)}]
}

# Return a piecewise-linear signal's value at a time
proc pwl_at {points at} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    if {$at <= [lindex $times 0]} { return [lindex $values 0] }
    if {$at >= [lindex $times end]} { return [lindex $values end] }
    return [score::value_at $times $values $at]
}

# Write a record of piecewise-linear signals, sampled at every corner of every signal
# and at extra times
proc model_record {path signals {extra {}}} {
    set times $extra
    dict for {name points} $signals {
        foreach {time value} $points { lappend times $time }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel [concat time [dict keys $signals]]
    foreach time $times {
        set row [list $time]
        dict for {name points} $signals { lappend row [pwl_at $points $time] }
        puts $channel $row
    }
    close $channel
}

# Read SPICE numbers
puts "test_model_bench: numbers"
check "number plain" {[model::number 20] == 20}
check "number pico" {[model::number 1p] == 1e-12}
check "number femto" {[model::number 800f] == 8e-13}
check "number meg" {[model::number 1.75meg] == 1.75e6}
check "number milli, not mega" {[model::number 1M] == 1e-3}
check "number exponent and unit" {[model::number 2.5e-3ohm] == 2.5e-3}
check "garbled number fails" {[catch {model::number abc}]}

# Read the lines from the link setup
puts "test_model_bench: line readers"
set line [model::read_setup [file join $root benches link_setup.inc]]
check "link setup has five sections" {[dict get $line sections] == 5}
check "link setup section resistance" {[dict get $line r_line] == 20}
check "link setup section capacitance" {[near [dict get $line c_line] 1e-12 1e-9]}
check "link setup pin capacitance" {[near [dict get $line c_pin] 2e-12 1e-9]}
set line [model::read_setup [file join $cases model_setup_short.inc]]
check "short line sections" {[dict get $line sections] == 4}
check "short line resistance" {[dict get $line r_line] == 25}
check "short line section capacitance" {[near [dict get $line c_line] 0.8e-12 1e-9]}
check "short line pin capacitance" {[near [dict get $line c_pin] 3e-12 1e-9]}
check "unequal sections fail" {[catch {model::read_setup [file join $cases model_setup_unequal.inc]}]}
check "unequal pins fail" {[catch {model::read_setup [file join $cases model_setup_pins.inc]}]}
check "missing setup fails" {[catch {model::read_setup [file join $cases none.inc]}]}
check "setup without a transmitter fails" {[catch {model::read_setup [file join $cases model_rail.spice]}]}

# Hold the link setup's section count to the model's SECTIONS
puts "test_model_bench: section count"
set model_file [file join $root model sorli_link_model.sv]
check "model written for five sections" {[model::model_sections $model_file] == 5}
check "model source without SECTIONS fails" {[catch {model::model_sections [file join $cases logic_broken.sv]}]}
check "missing model source fails" {[catch {model::model_sections [file join $cases none.sv]}]}
set five [model::read_setup [file join $root benches link_setup.inc]]
set four [model::read_setup [file join $cases model_setup_short.inc]]
check "five-section setup passes" {![catch {model::check_sections $five 5}]}
check "four-section setup fails" {[catch {model::check_sections $four 5} message] && [string match "*4 sections*SECTIONS = 5*" $message]}
check "five-section setup fails against SECTIONS = 4" {[catch {model::check_sections $five 4}]}

# Stop the block runs on a four-section setup before any simulation
foreach name {SIGNOFF_VDD} {
    set saved($name) [expr {[info exists env($name)] ? $env($name) : ""}]
}
set env(SIGNOFF_VDD) 1.2
set model::setup_file tests/cases/model_setup_short.inc
check "block runs stop on a four-section setup" {
    [catch {model::block_runs [file join $work sections]} message] && [string match "*4 sections*SECTIONS = 5*" $message]
}
set model::setup_file benches/link_setup.inc
foreach name [array names saved] {
    if {$saved($name) eq ""} { unset -nocomplain env($name) } else { set env($name) $saved($name) }
}

# Read the reservoir's plates from the rail cell
puts "test_model_bench: reservoir reader"
set devices [model::reservoir_devices [file join $cases model_rail.spice]]
check "two plates on VSW" {[llength $devices] == 2}
check "plate sizes across a continuation line" {[near [lindex $devices 0 0] 72e-6 1e-9] && [near [lindex $devices 0 1] 60e-6 1e-9]}
check "plate written VSS first, length first" {[near [lindex $devices 1 0] 40e-6 1e-9] && [near [lindex $devices 1 1] 50e-6 1e-9]}
check "rail without plates fails" {[catch {model::reservoir_devices [file join $cases model_rail_empty.spice]}]}
check "netlist without the rail fails" {[catch {model::reservoir_devices [file join $cases model_setup_short.inc]}]}

# Integrate and average sampled signals
puts "test_model_bench: integrals"
set times {0 1 2 3}
set ramp {0 1 2 3}
check "ramp integral" {[near [model::integral $times $ramp 0 2] 2.0 1e-12]}
check "ramp integral between samples" {[near [model::integral $times $ramp 0.5 2.5] 3.0 1e-12]}
check "ramp average" {[near [model::average $times $ramp 1 3] 2.0 1e-12]}
check "constant integral" {[near [model::integral $times {2 2 2 2} 0.25 0.75] 1.0 1e-12]}
check "window past the record fails" {[catch {model::integral $times $ramp 1 4}]}
check "reversed window fails" {[catch {model::integral $times $ramp 2 1}]}

# Find crossings one way
set wave {0 1 0 1 0}
check "rising crossings" {[model::crossings {0 1 2 3 4} $wave 0.5 rise] eq {0.5 2.5}}
check "falling crossings" {[model::crossings {0 1 2 3 4} $wave 0.5 fall] eq {1.5 3.5}}
check "first fall after a time" {[model::first_crossing {0 1 2 3 4} $wave 0.5 fall 2] == 3.5}
check "no crossing fails" {[catch {model::first_crossing {0 1 2 3 4} $wave 0.5 rise 3}]}

# Fit a settling step
puts "test_model_bench: settling fit"
proc step_record {start final tau {ring 0}} {
    set times {}
    set values {}
    for {set index 0} {$index < 400} {incr index} {
        set time [expr {$index * 10e-9}]
        set value 0.0
        if {$time > $start} {
            set value [expr {$final * (1 - exp(-($time - $start) / $tau))}]
            if {$value > 0.95 * $final} { set value [expr {$value + $ring * sin($time / 20e-9)}] }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
lassign [step_record 0.4e-6 0.15 0.3e-6] times values
check "time constant of a step" {[near [model::settle_tau $times $values 0.4e-6 0.15] 0.3e-6]}
lassign [step_record 0.4e-6 0.15 0.6e-6] times values
check "twice the time constant" {[near [model::settle_tau $times $values 0.4e-6 0.15] 0.6e-6]}
lassign [step_record 0.4e-6 0.15 0.3e-6 0.05] times values
check "ringing after the band is left out" {[near [model::settle_tau $times $values 0.4e-6 0.15] 0.3e-6]}
check "a step that never rises fails" {[catch {model::settle_tau $times [lmap value $values {expr {0.0}}] 0.4e-6 0.15}]}
check "a step to zero fails" {[catch {model::settle_tau $times $values 0.4e-6 0}]}

# Write and read the plusarg file
puts "test_model_bench: plusargs"
set parameters {}
foreach name $model::names index [lsearch -all $model::names *] {
    dict set parameters $name [expr {($index + 1) * 1.5e-3}]
}
set path [file join $work model.plusargs]
set arguments [model::write_plusargs $path $parameters]
check "every parameter written" {[llength $arguments] == [llength $model::names]}
check "plusarg form" {[lindex $arguments 0] eq "+vdd=0.0015" && [lindex $arguments end] eq "+[lindex $model::names end]=[format %.6g [expr {[llength $model::names] * 1.5e-3}]]"}
check "plusargs read back" {[model::read_plusargs $path] eq $arguments}
check "missing parameter fails" {[catch {model::write_plusargs $path [dict remove $parameters hyst]}]}
check "unknown parameter fails" {[catch {model::write_plusargs $path [dict merge $parameters {v_s5 0.15}]}]}
check "parameter not a number fails" {[catch {model::write_plusargs $path [dict merge $parameters {tau3 nan}]}]}
check "garbled plusarg file fails" {[catch {model::read_plusargs [file join $cases model_garbled.plusargs]}]}
check "missing plusarg file fails" {[catch {model::read_plusargs [file join $cases none.plusargs]}]}
set arguments [model::write_plusargs $path $parameters {"first comment" "second comment"}]
set channel [open $path]
set text [read $channel]
close $channel
check "comments head the plusarg file" {[string match "# first comment\n# second comment\n+vdd=0.0015\n*" $text]}
check "comments skipped on reading" {[model::read_plusargs $path] eq $arguments}
check "empty plusarg file fails" {[catch {logic::read_plusargs [file join $cases empty.dat]}]}

# Hold the committed parameter file to the model's parameters and its header
set committed [file join $root $logic::parameters]
set names {}
foreach argument [logic::parameters] {
    regexp {^\+(\w+)=} $argument -> name
    lappend names $name
}
check "committed parameters are the model's" {[lsort $names] eq [lsort $model::names]}
set channel [open $committed]
set text [read $channel]
close $channel
check "committed parameters name the corner and generator" {
    [string match "# SORLI link model parameters at the typ corner\n# Generated by make model_params*" $text]
}
set header [model::parameter_header slow_cold params]
check "header names the corner" {[string match "*at the slow_cold corner" [lindex $header 0]]}
check "header names the commit" {[regexp {cells of (commit [0-9a-f]+|an unknown commit)} [join $header " "]]}
check "header names make model_params" {[string match "Generated by make model_params (tclsh scripts/model_bench.tcl params *" [lindex $header 1]]}
check "header names make records" {[string match "Generated by make records (tclsh scripts/model_bench.tcl records *" [lindex [model::parameter_header typ records] 1]]}
check "header for another mode fails" {[catch {model::parameter_header typ link}]}

# Read printed figures
set log "VCD info\nmodel_energy_pj = 7.31\nmodel_wake_us = 0.765\nmodel_errors = 0\n"
check "figures read" {[model::figures $log {model_errors model_energy_pj}] eq {model_errors 0 model_energy_pj 7.31}}
check "missing figure fails" {[catch {model::figures $log {model_vsw_mv}}]}
check "garbled figure fails" {[catch {model::figures "model_errors = x\n" {model_errors}}]}
check "energy error above" {[near [model::error_pct 7.7 7.0] 10.0 1e-9]}
check "energy error below" {[near [model::error_pct 6.3 7.0] 10.0 1e-9]}
check "energy error against the transistors" {[near [model::error_pct 7.0 7.7] 9.0909 1e-4]}

# Transmit half records: a step after the preset at each code
puts "test_model_bench: block run readers"
set vdd 1.2
set dir [file join $work tx]
file mkdir $dir
for {set code 0} {$code < 8} {incr code} {
    set final [expr {($code + 1) * 0.025}]
    set tau [expr {(0.2 + 0.02 * $code) * 1e-6}]
    set points {}
    for {set time 1.4e-6} {$time < 9e-6} {set time [expr {$time + 20e-9}]} {
        lappend points $time [expr {$final * (1 - exp(-($time - 1.4e-6) / $tau))}]
    }
    model_record [file join $dir tx_$code.dat] [dict create \
        v(en) {0 0 1e-6 0 1.002e-6 1.2 9e-6 1.2} \
        v(xtx.pre) {0 0 1.0015e-6 0 1.0025e-6 1.2 1.4e-6 1.2 1.401e-6 0 9e-6 0} \
        v(xtx.vsw) [concat {0 0 1.4e-6 0} $points] \
        i(vddt) [list 0 -1e-9 1e-6 -1e-9 1.1e-6 -[expr {3e-6 + $code * 1e-7}] 9e-6 -[expr {3e-6 + $code * 1e-7}]] \
        i(vreft) {0 0 1e-6 0 1.1e-6 -0.5e-6 9e-6 -0.5e-6}]
}
set tx [model::read_tx $dir $vdd]
check "preset from EN to the end of PRE" {[near [dict get $tx t_preset] 0.3995e-6 1e-3]}
check "final VSW at code 0" {[near [dict get $tx vs0] 0.025 1e-3]}
check "final VSW at code 7" {[near [dict get $tx vs7] 0.2 1e-3]}
check "time constant at code 0" {[near [dict get $tx tau0] 0.2e-6 0.02]}
check "time constant at code 7" {[near [dict get $tx tau7] 0.34e-6 0.02]}
check "transmit static current at code 5" {[near [dict get $tx i_tx5] 4.0e-6 1e-6]}
check "transmit static current at code 0" {[near [dict get $tx i_tx0] 3.5e-6 1e-6]}
check "transmit static current at code 7" {[near [dict get $tx i_tx7] 4.2e-6 1e-6]}

# Receive half records: V_TH settling from 200 mV after EN at 1 us, and the static current
set dir [file join $work rx]
file mkdir $dir
for {set code 0} {$code < 8} {incr code} {
    set vth [expr {($code + 1) * 0.0125}]

    # code 6 settles slowly, as a long string does, and is still 9 mV high at 3.5 us
    set tau [expr {$code == 6 ? 1.0e-6 : 0.2e-6 + 0.05e-6 * $code}]
    set points {0 0.2 1e-6 0.2}
    for {set step 1} {$step <= 180} {incr step} {
        set time [expr {1e-6 + $step * 50e-9}]
        lappend points $time [expr {$vth + (0.2 - $vth) * exp(-($time - 1e-6) / $tau)}]
    }
    model_record [file join $dir rx_$code.dat] [dict create \
        v(xrx.vth) $points \
        i(vddr) [list 0 0 2e-6 -[expr {3e-6 + $code * 1e-7}] 10e-6 -[expr {3e-6 + $code * 1e-7}]] \
        i(vrefr) {0 0 2e-6 -0.5e-6 10e-6 -0.5e-6}]
}
set rx [model::read_rx $dir]
check "threshold at code 0" {[near [dict get $rx vth0] 0.0125 1e-9]}
check "threshold at code 6" {[near [dict get $rx vth6] 0.0875 1e-3]}
check "threshold at code 7" {[near [dict get $rx vth7] 0.1 1e-3]}
check "threshold at wake" {[near [dict get $rx vth_wake] 0.2 1e-6]}
check "threshold time constant at code 0" {[near [dict get $rx tau_th0] 0.2e-6 0.03]}
check "threshold time constant at code 7" {[near [dict get $rx tau_th7] 0.55e-6 0.03]}
check "threshold time constant at code 6" {[near [dict get $rx tau_th6] 1.0e-6 0.03]}
check "receive static current at code 5" {[near [dict get $rx i_rx5] 4.0e-6 1e-6]}
check "receive static current at code 2" {[near [dict get $rx i_rx2] 3.7e-6 1e-6]}
file delete [file join $dir rx_3.dat]
check "missing receive record fails" {[catch {model::read_rx $dir}]}

# Driver record: eight charge pulses of 40 fC, then the pin under the test current
set dir [file join $work driver]
file mkdir $dir
dict with model::driver_times {}
set supply [list 0 -1e-9]
for {set index 0} {$index < 8} {incr index} {
    set at [expr {$toggles + $index * 250e-9}]
    lappend supply $at -1e-9 [expr {$at + 2e-9}] -20.001e-6 [expr {$at + 4e-9}] -1e-9
}
lappend supply $stop -1e-9
set pull_up 200.0
set pull_down 160.0
set current $model::test_current
set pad [list 0 0 $high 0 [expr {$high + 5e-9}] 0.15 \
    [expr {$high + 0.5e-6}] 0.15 [expr {$high + 0.51e-6}] [expr {0.15 - $current * $pull_up}] \
    [expr {$high + 1e-6}] [expr {0.15 - $current * $pull_up}] [expr {$high + 1.01e-6}] 0.15 \
    $low 0.15 [expr {$low + 5e-9}] 0 \
    [expr {$low + 0.5e-6}] 0 [expr {$low + 0.51e-6}] [expr {$current * $pull_down}] \
    [expr {$low + 1e-6}] [expr {$current * $pull_down}] [expr {$low + 1.01e-6}] 0 $stop 0]
model_record [file join $dir driver.dat] [dict create v(pad) $pad i(vddd) $supply]
set driver [model::read_driver $dir $vdd]
check "predriver energy per transition" {[near [dict get $driver e_drive] [expr {40e-15 * $vdd}] 0.01]}
check "driver resistance, mean of both switches" {[near [dict get $driver r_drive] 180.0 0.01]}

# Comparator record: trips at +3 mV and -2 mV on the triangle, then 15 ns up and 20 ns down
set dir [file join $work comparator]
file mkdir $dir
dict with model::comparator_times {}
set vth 0.075
set span $model::triangle_span
set slope [expr {2 * $span / $ramp}]
set up [expr {$triangle + ($span + 0.003) / $slope}]
set down [expr {$triangle + $ramp + ($span + 0.002) / $slope}]
set pin [list 0 0 [expr {$triangle - 0.5e-6}] 0 [expr {$triangle - 0.498e-6}] [expr {$vth - $span}] \
    $triangle [expr {$vth - $span}] [expr {$triangle + $ramp}] [expr {$vth + $span}] \
    [expr {$triangle + 2 * $ramp}] [expr {$vth - $span}] [expr {$triangle + 2 * $ramp + 2e-9}] 0]
set out [list 0 0 [expr {$up - 1e-9}] 0 [expr {$up + 1e-9}] 1.2 [expr {$down - 1e-9}] 1.2 [expr {$down + 1e-9}] 0]
for {set index 0} {$index < 4} {incr index} {
    set at [expr {$pulses + $index * 500e-9}]
    lappend pin $at 0 [expr {$at + 2e-9}] 0.15 [expr {$at + 250e-9}] 0.15 [expr {$at + 252e-9}] 0
    set rise [expr {$at + 1e-9 + 15e-9}]
    set fall [expr {$at + 251e-9 + 20e-9}]
    lappend out [expr {$rise - 1e-9}] 0 [expr {$rise + 1e-9}] 1.2 [expr {$fall - 1e-9}] 1.2 [expr {$fall + 1e-9}] 0
}
lappend pin $stop 0
lappend out $stop 0
model_record [file join $dir comparator.dat] [dict create v(clkr) $pin v(vth) [list 0 $vth $stop $vth] \
    v(rxclk) $out i(vddc) [list 0 -2.5e-6 $stop -2.5e-6]]
set comparator [model::read_comparator $dir $vdd]
check "hysteresis, upper trip less lower" {[near [dict get $comparator hyst] 0.005 0.01]}
check "comparator delay, mean of both edges" {[near [dict get $comparator t_cmp] 17.5e-9 0.01]}

# Latch record: each decision 4 ns up or 6 ns down after its clock edge, 0.3 pC each
set dir [file join $work latch]
file mkdir $dir
dict with model::latch_times {}
set clock {0 0}
set q {0 0}
set supply {0 -1e-9}
set level 0
foreach bit $model::decisions index [lsearch -all $model::decisions *] {
    set edge [expr {$first + 250e-9 + $index * 500e-9}]
    lappend clock [expr {$edge - 1e-9}] 0 [expr {$edge + 1e-9}] 1.2 [expr {$edge + 249e-9}] 1.2 [expr {$edge + 251e-9}] 0
    lappend supply [expr {$edge - 1e-9}] -1e-9 [expr {$edge + 1e-9}] -150.001e-6 [expr {$edge + 3e-9}] -1e-9
    if {$bit != $level} {
        set at [expr {$edge + ($bit ? 4e-9 : 6e-9)}]
        lappend q [expr {$at - 0.5e-9}] [expr {$level ? 1.2 : 0}] [expr {$at + 0.5e-9}] [expr {$bit ? 1.2 : 0}]
        set level $bit
    }
}
lappend clock $stop 0
lappend q $stop $level
lappend supply $stop -1e-9
model_record [file join $dir latch.dat] [dict create v(rxclk) $clock v(rxd) $q i(vddl) $supply]
set latch [model::read_latch $dir $vdd]
check "latch clock to Q, mean of both edges" {[near [dict get $latch t_latch] 5e-9 0.01]}
check "latch energy per decision" {[near [dict get $latch e_latch] [expr {0.3e-12 * $vdd}] 0.01]}
model_record [file join $dir latch.dat] [dict create v(rxclk) $clock v(rxd) {0 0 5.2e-6 0} i(vddl) $supply]
check "a wrong decision fails" {[catch {model::read_latch $dir $vdd}]}

# Draw the receiver offsets for the trim records
puts "test_model_bench: trim records"
set pairs [model::offset_pairs 2000 7 4e-3 8e-3]
check "offset draws repeat from the seed" {[model::offset_pairs 3 7 4e-3 8e-3] eq [lrange $pairs 0 2]}
check "another seed draws otherwise" {[model::offset_pairs 3 8 4e-3 8e-3] ne [lrange $pairs 0 2]}
foreach column {0 1} want {4e-3 8e-3} {
    set sum 0.0
    set squares 0.0
    foreach pair $pairs {
        set value [lindex $pair $column]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / [llength $pairs]}]
    set sigma [expr {sqrt($squares / [llength $pairs] - $mean * $mean)}]
    check "offset sigma, column $column" {[near $sigma $want 0.05]}
    check "offset mean, column $column" {abs($mean) < 0.1 * $want}
}

# Read a trim run and the model's wave files
check "trim result read" {[model::read_trim "x\nfuse_code = 2\nfail = 0\ndone = 1\n"] eq {2 0}}
check "trim without done fails" {[catch {model::read_trim "fuse_code = 2\nfail = 0\ndone = 0\n"}]}
check "trim without a code fails" {[catch {model::read_trim "fail = 0\ndone = 1\n"}]}
set path [file join $work wave.txt]
set channel [open $path w]
puts $channel "time vsw clk_pin dat_pin\n0 0 0 0\n1e-8 1.5e-1 0 0"
close $channel
model::wave_to_csv $path [file join $work wave.csv]
set channel [open [file join $work wave.csv]]
set text [read $channel]
close $channel
check "wave written as CSV" {$text eq "time,vsw,clk_pin,dat_pin\n0,0,0,0\n1e-8,1.5e-1,0,0\n"}
set channel [open $path w]
puts $channel "time vsw clk_pin dat_pin\n0 0 0 0\n1e-8 x 0 0"
close $channel
check "garbled wave fails" {[catch {model::wave_to_csv $path [file join $work wave.csv]}]}
check "missing wave fails" {[catch {model::wave_to_csv [file join $work none.txt] [file join $work wave.csv]}]}
check "plusarg value found" {[model::argument {+vs0=0.03 +vs5=0.15} vs5] == 0.15}
check "missing plusarg fails" {[catch {model::argument {+vs0=0.03} vs5}]}

# Run the model on the committed parameters and score its record with the link scorer
puts "test_model_bench: model runs"
set dir [file join $work runs]
file mkdir $dir
set vvp [model::compile $dir]
set arguments [logic::parameters]
set result [model::run_model $vvp $arguments 5]
check "model at code 5 makes no error" {[dict get $result errors] == 0}
check "model at code 5 wakes within 3 us" {[dict get $result wake_us] > 0.25 && [dict get $result wake_us] < 3}
check "model energy is a figure" {[dict get $result energy_pj] > 1 && [dict get $result energy_pj] < 20}

# Stuck data gives a known count: PRBS7 has 64 ones and 63 zeros in 127 bits
set result [model::run_model $vvp $arguments 5 {+offset_dat=0.3}]
check "data stuck low misses the 64 ones" {[dict get $result errors] == 64}
set result [model::run_model $vvp $arguments 5 {+offset_dat=-0.3}]
check "data stuck high misses the 63 zeros" {[dict get $result errors] == 63}
set result [model::run_model $vvp $arguments 5 {+offset_clk=0.3}]
check "no received clock misses every bit" {[dict get $result errors] == 127}

# Fail on a run that cannot write its record or lacks a parameter
check "missing parameter stops the model" {
    [catch {model::run_model $vvp [lsearch -all -inline -not -glob $arguments +hyst=*] 5} message]
        && [string match "*+hyst= is missing*" $message]
}
set options [model::stimulus_options [file join $root benches link_pattern.inc]]
check "testbench without a record stops" {
    [catch {exec vvp -n $vvp {*}$options +code=5 {*}$arguments 2>@1} message] && [string match "*+edges=*" $message]
}
check "testbench that cannot write its record stops" {
    [catch {exec vvp -n $vvp {*}$options +code=5 +edges=[file join $work none x.dat] {*}$arguments 2>@1} message]
        && [string match "*cannot write*" $message]
}
check "stimulus options from the link pattern" {$options eq {+period_ns=500.0 +enable_ns=1000.0 +lead_ns=3000.0 +prbs_bits=127}}
