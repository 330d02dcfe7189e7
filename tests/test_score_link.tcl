# Link scoring tests

source [file join $root scripts score_link.tcl]

set period 500e-9
set enable 1e-6
set lead 3e-6
set count 127
set vdd 1.2

# Build a received clock and data record from a case description
proc synthesize {description} {
    global period enable lead count vdd
    set start 0.0
    set invert 0
    set flips {}
    set glitches {}
    set drops {}
    dict for {key value} $description {
        switch -- $key {
            start_us { set start [expr {$value * 1e-6}] }
            invert_data { set invert $value }
            flip { set flips $value }
            glitch { set glitches $value }
            drop { set drops $value }
        }
    }
    set bits [pattern::burst $period $lead $count]
    set edge 2.5e-9
    set points {}
    set rxd 0
    lappend points [list 0.0 0 0]
    foreach bit $bits index [lsearch -all $bits *] {
        set nominal [expr {$enable + ($index + 0.5) * $period}]
        if {$index in $glitches} {
            set at [expr {$nominal - $period / 4.0}]
            lappend points [list [expr {$at - $edge}] 0 $rxd] [list [expr {$at + $edge}] $vdd $rxd] \
                [list [expr {$at + 20e-9}] $vdd $rxd] [list [expr {$at + 20e-9 + 2 * $edge}] 0 $rxd]
        }
        if {$nominal - $enable < $start || $index in $drops} {
            continue
        }
        set value [expr {$bit ^ $invert ^ ($index in $flips)}]
        set next [expr {$value ? $vdd : 0}]
        lappend points [list [expr {$nominal - $edge}] 0 $rxd] [list [expr {$nominal + $edge}] $vdd $rxd] \
            [list [expr {$nominal + 10e-9}] $vdd $rxd] [list [expr {$nominal + 12e-9}] $vdd $next] \
            [list [expr {$nominal + $period / 2.0 - $edge}] $vdd $next] [list [expr {$nominal + $period / 2.0 + $edge}] 0 $next]
        set rxd $next
    }
    lappend points [list [expr {$enable + ([llength $bits] + 1) * $period}] 0 $rxd]
    set wave [dict create time {} rxclk {} rxd {} vdd {}]
    foreach point $points {
        lassign $point time clock data
        dict lappend wave time $time
        dict lappend wave rxclk $clock
        dict lappend wave rxd $data
        dict lappend wave vdd $vdd
    }
    return $wave
}

# Read a case file into a dict
proc read_case {path} {
    set description [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set description [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    return $description
}

# Check the pattern itself
set prbs [pattern::prbs7 254]
check "prbs7 repeats after 127 bits" {[lrange $prbs 0 126] eq [lrange $prbs 127 253]}
set ones 0
foreach bit [lrange $prbs 0 126] { incr ones $bit }
check "prbs7 has 64 ones in 127" {$ones == 64}
check "lead-in of 3 us at 2 Mb/s ends on a 1" {[pattern::lead_in 6] eq {0 1 0 1 0 1}}
check "lead-in of 3 us at 8 Mb/s has 24 bits" {[llength [pattern::burst 125e-9 3e-6 127]] == 151}

# Score every synthetic case
foreach path [lsort [glob -directory [file join $root tests cases] *.case]] {
    set name [file rootname [file tail $path]]
    set description [read_case $path]
    set result [score::link [synthesize $description] $period $enable $lead $count]
    check "$name errors" {[dict get $result errors] == [dict get $description expect_errors]}
    check "$name lead errors" {[dict get $result lead_errors] == [dict get $description expect_lead_errors]}
    check "$name wake" {abs([dict get $result wake_us] - [dict get $description expect_wake_us]) < 0.005}
}

# Refuse broken records
foreach name {garbled wrong_header short_line empty missing} {
    set path [file join $root tests cases $name.dat]
    check "$name record fails" {[catch {score::read_wave $path {v(rxclk) v(rxd) v(vdd)}}]}
}
check "missing pattern file fails" {[catch {score::main [list [file join $root tests cases garbled.dat]]}]}
check "pattern file without timing fails" {[catch {score::read_timing [file join $root tests cases garbled.dat]}]}
check "link pattern timing" {[score::read_timing [file join $root benches link_pattern.inc]] eq {500e-9 1e-6 3e-6 127}}
check "link8 pattern timing" {[score::read_timing [file join $root benches link8_pattern.inc]] eq {125e-9 1e-6 3e-6 127}}

# Score a perfect record through a written file
set path [file join [pwd] build tests perfect.dat]
file mkdir [file dirname $path]
set wave [synthesize {}]
set channel [open $path w]
puts $channel "time v(rxclk) v(rxd) v(vdd)"
foreach time [dict get $wave time] clock [dict get $wave rxclk] data [dict get $wave rxd] supply [dict get $wave vdd] {
    puts $channel [format "%.9e %.6e %.6e %.6e" $time $clock $data $supply]
}
close $channel
set output [exec tclsh [file join $root scripts score_link.tcl] $path [file join $root benches link_pattern.inc]]
check "perfect record through the command line" {[string match "*errors = 0*wake_us = 0.25*" $output]}

# Check PRBS5 against the trim engine's sequence
set prbs [pattern::prbs5 62]
check "prbs5 repeats after 31 bits" {[lrange $prbs 0 30] eq [lrange $prbs 31 61]}
check "prbs5 starts as the engine sends it" {[lrange $prbs 0 11] eq {0 0 0 1 1 0 1 1 1 0 1 0}}
