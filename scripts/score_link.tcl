# Link bit scoring

source [file join [file dirname [info script]] pattern.tcl]

namespace eval score {}

# Read the wrdata columns into a dict of lists
proc score::read_wave {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set header [string trim [gets $channel]]
    set fields [regexp -all -inline {\S+} $header]
    set want [concat time $names]
    if {[string tolower $fields] ne [string tolower $want]} {
        close $channel
        error "$path: header '$header' is not '$want'"
    }
    set columns [llength $want]
    set wave [dict create]
    foreach name $want { dict set wave $name {} }
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != $columns} {
            close $channel
            error "$path:$line_number: expected $columns numbers"
        }
        foreach name $want value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$line_number: '$value' is not a number"
            }
            dict lappend wave $name $value
        }
    }
    close $channel
    if {[llength [dict get $wave time]] < 2} {
        error "$path: no samples"
    }
    return $wave
}

# Return the times at which a signal rises through a threshold
proc score::rising_edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Return a signal's value at a time, by linear interpolation
proc score::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Judge bits against the received clock and data; bit i of expected is the
# bit sampled at enable + (first + i + 0.5) periods. Returns the wrong flags
# and the sampling times.
proc score::judge {wave period enable expected first} {
    set times [dict get $wave time]
    set threshold [expr {[lindex [dict get $wave vdd] 0] / 2.0}]
    set edges [rising_edges $times [dict get $wave rxclk] $threshold]

    # Judge each bit by the received clock edges in its own window
    set wrong {}
    set sampled {}
    set index $first
    foreach bit $expected {
        set nominal [expr {$enable + ($index + 0.5) * $period}]
        incr index
        set early [expr {$nominal - $period / 2.0}]
        set late [expr {$nominal + $period / 2.0}]
        set mine {}
        foreach edge $edges {
            if {$edge > $early && $edge <= $late} { lappend mine $edge }
        }
        if {[llength $mine] != 1} {
            lappend wrong 1
            lappend sampled $nominal
            continue
        }
        set edge [lindex $mine 0]
        set rxd [value_at $times [dict get $wave rxd] [expr {$edge + $period / 2.0}]]
        set received [expr {$rxd >= $threshold ? 1 : 0}]
        lappend wrong [expr {$received != $bit}]
        lappend sampled $edge
    }
    return [list $wrong $sampled]
}

# Score every bit of the burst, lead-in included
proc score::link {wave period enable lead count} {
    set expected [pattern::burst $period $lead $count]
    set nlead [expr {[llength $expected] - $count}]
    set times [dict get $wave time]
    lassign [judge $wave $period $enable $expected 0] wrong sampled

    # Count the scored bits and find the first bit after which none is wrong
    set errors 0
    foreach flag [lrange $wrong $nlead end] { incr errors $flag }
    set lead_errors 0
    foreach flag [lrange $wrong 0 [expr {$nlead - 1}]] { incr lead_errors $flag }
    set last_wrong [lsearch -all -exact $wrong 1]
    if {[llength $last_wrong] == 0} {
        set first_good 0
    } else {
        set first_good [expr {[lindex $last_wrong end] + 1}]
    }
    if {$first_good >= [llength $expected]} {
        # The last bit is wrong, so no bit qualifies: report the end of the record
        set wake [expr {[lindex $times end] - $enable}]
    } else {
        set wake [expr {[lindex $sampled $first_good] - $enable}]
    }
    return [dict create errors $errors lead_errors $lead_errors wake_us [format %.4f [expr {$wake * 1e6}]]]
}

# Read the timing line of a stimulus file from scripts/make_patterns.tcl
proc score::read_timing {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* pattern: period (\S+) enable (\S+) lead (\S+) bits (\d+) stop (\S+)$} \
            $text -> period enable lead count stop]} {
        error "$path has no pattern line"
    }
    foreach value [list $period $enable $lead $stop] {
        if {![string is double -strict $value]} { error "$path: '$value' is not a number" }
    }
    return [list $period $enable $lead $count]
}

# Read a record of the received clock, data and supply under their short names
proc score::read_link_wave {path} {
    set wave [read_wave $path {v(rxclk) v(rxd) v(vdd)}]
    foreach name {rxclk rxd vdd} {
        dict set wave $name [dict get $wave v($name)]
    }
    return $wave
}

# Score a link record against the stimulus file that made it
proc score::link_file {wave_path pattern_path} {
    lassign [read_timing $pattern_path] period enable lead count
    return [link [read_link_wave $wave_path] $period $enable $lead $count]
}

proc score::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: score_link.tcl WAVE_FILE PATTERN_FILE"
    }
    dict for {name value} [link_file {*}$argv] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {score::main $argv} message]} {
        puts stderr "score_link: $message"
        exit 1
    }
}
