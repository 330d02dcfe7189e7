# Trim engine through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval flow {
    variable corners {slow fast}
    variable stages {synth floorplan place cts route finish}
}

# Return a file's text, or fail when the flow did not write it
proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "the flow wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the value of one variable in the output of make print-NAME
proc flow::make_variable {output name} {
    if {![regexp -line "^$name: (.*\\S)\\s*$" $output -> value]} {
        error "the flow printed no $name"
    }
    return $value
}

# Count the violations in a detailed-route DRC report
proc flow::route_violations {path} {
    set point {\(\s*-?[0-9.]+,\s*-?[0-9.]+\s*\)}
    set bbox "^\\s+bbox = $point - $point on Layer \\S+$"
    set count 0
    set boxes 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$count > $boxes} {
                error "violation $count in $path has no bbox"
            }
            incr count
        } elseif {$count > 0 && [regexp $bbox $line]} {
            if {$boxes == $count} {
                error "violation $count in $path has two bboxes"
            }
            incr boxes
        } elseif {$count > 0 && [regexp {^\s+srcs:} $line]} {
            continue
        } else {
            error "unparsed line $number in $path: $line"
        }
    }
    if {$count > $boxes} {
        error "violation $count in $path has no bbox"
    }
    return $count
}

# Return the body of one titled section of a report_metrics report
proc flow::report_section {text title} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "the report has no section '$title'"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {[string match ======* $line]} break
        lappend body $line
    }
    return [join $body \n]
}

# Return {corner slack} for every path in a report_checks section
proc flow::path_slacks {body} {
    variable corners
    set paths [lrange [split [string map [list "\nStartpoint: " "\x01"] "\n$body"] \x01] 1 end]
    if {[llength $paths] == 0} {
        error "the section reports no path"
    }
    set result {}
    foreach path $paths {
        set found [regexp -all -line -inline {^Corner: (\S+)$} $path]
        if {[llength $found] != 2} {
            error "a path has [expr {[llength $found] / 2}] corner lines"
        }
        set corner [lindex $found 1]
        if {$corner ni $corners} {
            error "a path is at corner $corner, not one of $corners"
        }
        set found [regexp -all -line -inline {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $path]
        if {[llength $found] != 3} {
            error "a path at corner $corner has [expr {[llength $found] / 3}] slack lines"
        }
        lassign $found -> slack verdict
        if {![string is double -strict $slack]} {
            error "a path at corner $corner has slack '$slack'"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "a path at corner $corner has slack $slack marked $verdict"
        }
        lappend result [list $corner $slack]
    }
    return $result
}

# Return {slack corner} of the worst path, max for setup or min for hold
proc flow::worst_slack {path delay} {
    set title "finish report_checks -path_delay $delay"
    set worst {}
    foreach pair [path_slacks [report_section [read_text $path] $title]] {
        lassign $pair corner slack
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}

# Count the cell instances of a flat gate-level netlist
proc flow::netlist_cells {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all {\mendmodule\M} $text ";" text
    set cells {}
    set modules 0
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        set word [lindex [regexp -inline {^\S+} $statement] 0]
        switch -- $word {
            module { incr modules }
            input - output - inout - wire - assign - supply0 - supply1 {}
            default {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $statement -> cell]} {
                    error "unparsed statement in $path: [string range $statement 0 60]"
                }
                dict incr cells $cell
            }
        }
    }
    if {$modules != 1 || [dict size $cells] == 0} {
        error "$path holds $modules modules and [dict size $cells] cell types"
    }
    return $cells
}

# Return each cell's leakage in nW from one Liberty file
proc flow::liberty_leakage {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    set scales {W 1e9 mW 1e6 uW 1e3 nW 1.0 pW 1e-3 fW 1e-6}
    set depth 0
    set scale ""
    set cell ""
    set leakage {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$depth == 1 && [regexp {leakage_power_unit} $line]} {
            if {![regexp {^\s*leakage_power_unit\s*:\s*"?(1|10|100)(W|mW|uW|nW|pW|fW)"?\s*;\s*$} $line -> factor unit]} {
                error "unparsed line $number in $path: $line"
            }
            set scale [expr {$factor * [dict get $scales $unit]}]
        }
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
            set cell $name
        }
        if {$depth == 2 && [regexp {cell_leakage_power} $line]} {
            if {![regexp {^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;\s*$} $line -> value]
                || ![string is double -strict $value]} {
                error "unparsed line $number in $path: $line"
            }
            if {[dict exists $leakage $cell]} {
                error "cell $cell has two leakage values in $path"
            }
            dict set leakage $cell $value
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth < 0} {
            error "unbalanced braces at line $number in $path"
        }
        if {$depth <= 1} {
            set cell ""
        }
    }
    if {$depth != 0} {
        error "unbalanced braces at the end of $path"
    }
    if {$scale eq ""} {
        error "$path has no leakage_power_unit"
    }
    if {[dict size $leakage] == 0} {
        error "$path has no cell_leakage_power"
    }
    return [dict map {name value} $leakage {expr {$value * $scale}}]
}

# Sum the leakage of the cells, in nW
proc flow::leakage_nw {cells leakage} {
    set total 0.0
    dict for {cell count} $cells {
        if {![dict exists $leakage $cell]} {
            error "cell $cell has no leakage in the Liberty files"
        }
        set total [expr {$total + $count * [dict get $leakage $cell]}]
    }
    return $total
}

# Run one make target of the stock flow, with its output in a log
proc flow::run_make {flow_home config work log args} {
    set command [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work {*}$args]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        error "make [lindex $args end] failed, see $log"
    }
}

# Run the flow into a folder and print its figures
proc flow::main {arguments} {
    variable stages

    # find the run folder and the tools
    if {[llength $arguments] > 1} {
        error "usage: tclsh flow/run_flow.tcl \[FOLDER\]"
    } elseif {[llength $arguments] == 1} {
        set work [file normalize [lindex $arguments 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        error "give a run folder, or set SIGNOFF_DIR"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file isfile [file join $flow_home Makefile]]} {
        error "no OpenROAD flow Makefile in $flow_home"
    }
    set config [file join $::root flow config.mk]

    # start from an empty flow tree
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    # run the stock flow stage by stage
    foreach stage $stages {
        puts "flow: $stage"
        run_make $flow_home $config $work [file join $work flow_$stage.log] $stage
    }

    # locate the flow's reports, results and typical Liberty
    set log [file join $work flow_variables.log]
    run_make $flow_home $config $work $log -s \
        print-REPORTS_DIR print-RESULTS_DIR print-TYP_LIB_FILES
    set output [read_text $log]
    set reports [make_variable $output REPORTS_DIR]
    set results [make_variable $output RESULTS_DIR]
    set libraries [make_variable $output TYP_LIB_FILES]

    # read the figures
    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    lassign [worst_slack [file join $reports 6_finish.rpt] max] setup setup_corner
    lassign [worst_slack [file join $reports 6_finish.rpt] min] hold hold_corner
    set cells [netlist_cells [file join $results 6_final.v]]
    set leakage {}
    foreach library $libraries {
        set leakage [dict merge [liberty_leakage $library] $leakage]
    }
    set total [leakage_nw $cells $leakage]
    set count [tcl::mathop::+ {*}[dict values $cells]]
    puts "flow: $count cells, worst setup at $setup_corner, worst hold at $hold_corner"
    puts "route_violations = $violations"
    puts "setup_slack_ns = [format %.2f $setup]"
    puts "hold_slack_ns = [format %.2f $hold]"
    puts "leakage_nw = [format %.3f $total]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "run_flow: $message"
        exit 1
    }
}
