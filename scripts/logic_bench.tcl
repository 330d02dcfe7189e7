# Trim engine against the link model

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval logic {
    variable periods {500 125}
    variable cases 10
    variable resets 5
    variable names {cases_run resets_run case_failures unknown_outputs}
    variable sources {benches/sorli_trim_tb.sv model/sorli_link_model.sv rtl/sorli_trim.sv}
    variable parameters model/sorli_link_model_typ.plusargs
}

# Read a plusarg file of the link model's parameters, skipping its comment lines
proc logic::read_plusargs {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set arguments {}
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^\+(\w+)=(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is not a plusarg with a number"
        }
        lappend arguments $line
    }
    if {[llength $arguments] == 0} {
        error "$path holds no plusargs"
    }
    return $arguments
}

# Return the committed typical parameters of the link model
proc logic::parameters {} {
    variable parameters
    return [read_plusargs [file join $::root $parameters]]
}

# Return the bench's result lines from its output as a dict. Every name must be printed
# exactly once with a whole number, and the counts must show a run that reached its end.
proc logic::read_results {text} {
    variable names
    variable cases
    variable resets
    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $results $name]} {
            error "$name is printed twice"
        }
        if {![string is digit -strict $value]} {
            error "$name = '$value' is not a count"
        }
        dict set results $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "the bench printed no $name"
        }
    }
    if {[dict get $results cases_run] != $cases || [dict get $results resets_run] != $resets} {
        error "the bench ran [dict get $results cases_run] of $cases cases and [dict get $results resets_run] of $resets resets"
    }
    return $results
}

# Return the sums of the failure counts over the runs
proc logic::totals {runs} {
    set totals [dict create case_failures 0 unknown_outputs 0]
    foreach results $runs {
        foreach name {case_failures unknown_outputs} {
            dict incr totals $name [dict get $results $name]
        }
    }
    return $totals
}

# Compile the bench with the engine at one clock period
proc logic::compile {dir period} {
    variable sources
    set vvp [file join $dir logic_$period.vvp]
    set log [file join $dir compile_$period.log]
    set command [list iverilog -g2012 -Wall -Psorli_trim_tb.PERIOD_NS=$period -o $vvp]
    foreach source $sources {
        lappend command [file join $::root $source]
    }
    file delete -force $vvp
    if {[catch {exec {*}$command >& $log}]} {
        error "the bench did not compile at $period ns, see $log"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# Run a compiled bench, pass its progress on, and return its whole output
proc logic::run {vvp period arguments} {
    set log [file join [file dirname $vvp] run_$period.log]
    set output [open $log w]
    set channel [open |[list vvp -n $vvp {*}$arguments 2>@1] r]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $output $line
        append text $line \n
        if {[string match "sorli_trim_tb: *" $line]} {
            puts "logic: $period ns: [string range $line [string length "sorli_trim_tb: "] end]"
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        error "the bench at $period ns stopped with an error, see $log: $message"
    }
    return $text
}

proc logic::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $::root build logic]
    }
    file mkdir $dir
    return $dir
}

# Run the ten cases and the reset test at both clock periods
proc logic::main {} {
    variable periods
    variable parameters
    set dir [folder]
    set arguments [logic::parameters]
    puts "logic: link model parameters from $parameters"
    set runs {}
    foreach period $periods {
        puts "logic: compiling at $period ns"
        set vvp [compile $dir $period]
        puts "logic: running at $period ns"
        set results [read_results [run $vvp $period $arguments]]
        puts "logic: $period ns: [dict get $results case_failures] case failures, [dict get $results unknown_outputs] unknown outputs"
        lappend runs $results
    }
    dict for {name value} [totals $runs] {
        puts "$name = $value"
    }
}

# Run one trim at the given offsets in volts and print its result
proc logic::single {period offset_clk offset_dat} {
    variable periods
    if {$period ni $periods} {
        error "the period must be one of $periods ns"
    }
    foreach value [list $offset_clk $offset_dat] {
        if {![string is double -strict $value]} {
            error "'$value' is not an offset in volts"
        }
    }
    set dir [folder]
    puts "logic: compiling at $period ns"
    set vvp [compile $dir $period]
    set text [run $vvp $period [concat [parameters] [list +offset_clk=$offset_clk +offset_dat=$offset_dat]]]
    foreach name {fuse_code fail done} {
        if {![regexp -line "^$name = (\\d+)$" $text -> value]} {
            error "the bench printed no $name"
        }
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        set status [catch {logic::main} message]
    } elseif {[lindex $argv 0] eq "trim" && [llength $argv] == 4} {
        set status [catch {logic::single {*}[lrange $argv 1 end]} message]
    } else {
        set status 1
        set message "usage: logic_bench.tcl \[trim PERIOD_NS OFFSET_CLK OFFSET_DAT\]"
    }
    if {$status} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
