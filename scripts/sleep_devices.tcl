# Sleep leakage per device

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval sleep {
    variable sources {VDDT VDDR VREFT VREFR}
    variable blocks {sorli_clkcmp sorli_latch}
}

# Return the path of a device name from show, or an error when show cut the path short.
# Show prints at most 21 characters of a name, and a kit MOS device is the instance
# n.PATH.nsg13_lv_nmos (or pmos), so the tail left after PATH must start that word.
proc sleep::device_path {name} {
    if {![regexp {^n\.(.+)\.([^.]*)$} $name -> path tail]} {
        error "device name '$name' is cut before its path ends"
    }
    if {$tail eq "" || ([string first $tail nsg13_lv_nmos] != 0 && [string first $tail nsg13_lv_pmos] != 0)} {
        error "device name '$name' is cut before its path ends"
    }
    return $path
}

# Return the MOS devices of a show listing as a list of {path ids}. Every device row
# needs an ids row of the same length, a device without ids (a resistor) prints a run
# of question marks and is left out, and every other ids must be a number.
proc sleep::read_show {text} {
    set devices {}
    set names {}
    set seen {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                if {[llength $names]} {
                    error "a device row has no ids row"
                }
                set names [lrange $words 1 end]
            }
            ids {
                set values [lrange $words 1 end]
                if {[llength $names] == 0} {
                    error "an ids row has no device row"
                }
                if {[llength $values] != [llength $names]} {
                    error "[llength $names] devices but [llength $values] ids"
                }
                foreach name $names value $values {
                    if {[regexp {^\?+$} $value]} continue
                    if {![string is double -strict $value]} {
                        error "ids '$value' of $name is not a number"
                    }
                    set path [device_path $name]
                    if {$path in $seen} {
                        error "device $path is listed twice"
                    }
                    lappend seen $path
                    lappend devices [list $path $value]
                }
                set names {}
            }
        }
    }
    if {[llength $names]} {
        error "a device row has no ids row"
    }
    if {[llength $devices] == 0} {
        error "the listing holds no MOS device"
    }
    return $devices
}

# Return a figure in nA that the deck printed exactly once
proc sleep::read_figure {text name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "the deck printed $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    return $value
}

# Return the supply current in nA, and that of each drawn block, as a dict
proc sleep::read_supply {text} {
    variable blocks
    set supply [dict create all [read_figure $text supply_na]]
    foreach block $blocks {
        dict set supply $block [read_figure $text supply_na.$block]
    }
    return $supply
}

# Sort devices by the magnitude of their drain current, largest first
proc sleep::sorted {devices} {
    set rows {}
    foreach device $devices {
        lassign $device path ids
        lappend rows [list $path [expr {abs($ids) * 1e9}]]
    }
    return [lsort -real -decreasing -index 1 [lsort -index 0 $rows]]
}

# Sum the currents in all and by half. A path of one level is the bench's own device.
# A stack counts its current once for each device, so the sum exceeds the supply current.
proc sleep::sums {rows} {
    set sums [dict create all 0.0]
    foreach row $rows {
        lassign $row path current
        set half [lindex [split $path .] 0]
        if {[llength [split $path .]] == 1} {
            set half bench
        }
        if {![dict exists $sums $half]} {
            dict set sums $half 0.0
        }
        dict set sums all [expr {[dict get $sums all] + $current}]
        dict set sums $half [expr {[dict get $sums $half] + $current}]
    }
    return $sums
}

# Return the sleep deck turned into an operating point with a device listing. Each drawn
# block's VDD pin is fed through its own 0 V source, found through the subcircuit that holds
# the block and that subcircuit's instance at the top level.
proc sleep::op_deck {text} {
    variable sources
    variable blocks
    set lines {}
    set inside 0
    set found {control 0 tran 0 end 0}
    set subckt ""
    set holders [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        set model [string tolower [lindex $words end]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            }
            continue
        }
        switch -- $word {
            .control {
                set inside 1
                dict incr found control
                continue
            }
            .tran {
                dict incr found tran
                continue
            }
            .subckt {
                set subckt [string tolower [lindex $words 1]]
            }
            .ends {
                set subckt ""
            }
            .end {
                dict incr found end
                lappend lines {*}[op_control $holders]
            }
        }
        if {$model in $blocks && $subckt ne ""} {
            if {[dict exists $holders $model]} {
                error "the sleep deck holds $model twice"
            }
            set nodes [lrange $words 1 end-1]
            set index [lsearch -exact -nocase $nodes VDD]
            if {$index < 0} {
                error "$model in $subckt has no VDD pin"
            }
            set probe "VSUPPLY_[string toupper $model]"
            lappend lines "$probe VDD VDD_$model 0"
            set line [join [list [lindex $words 0] {*}[lreplace $nodes $index $index VDD_$model] $model]]
            dict set holders $model [list $subckt [string tolower $probe]]
        } elseif {$subckt eq "" && $word ne "" && [string index $word 0] eq "x"} {
            dict for {block holder} $holders {
                if {[lindex $holder 0] eq $model} {
                    dict set holders $block [list $word [lindex $holder 1] top]
                }
            }
        }
        lappend lines $line
    }
    dict for {name count} $found {
        if {$count != 1} {
            error "the sleep deck holds $count .$name lines"
        }
    }
    if {$inside} {
        error "the sleep deck's .control block has no .endc"
    }
    return [join $lines \n]
}

# Return the control block of the operating point
proc sleep::op_control {holders} {
    variable sources
    variable blocks
    set terms {}
    foreach source $sources {
        lappend terms "i($source)"
    }
    set control [list .control "set num_threads=1" "set width=100000" op "show n : ids"]
    lappend control "let supply_na = -([join $terms " + "])*1e9" {echo "supply_na = $&supply_na"}
    foreach block $blocks {
        if {![dict exists $holders $block] || [llength [dict get $holders $block]] != 3} {
            error "the sleep deck holds no instance of $block inside an instance at the top level"
        }
        lassign [dict get $holders $block] instance probe
        lappend control "let block_na = i(v.$instance.$probe)*1e9" "echo \"supply_na.$block = \$&block_na\""
    }
    lappend control .endc
    return $control
}

proc sleep::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sleep::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run the sleep bench, then its operating point, and print the table
proc sleep::main {corner} {
    variable blocks
    set out [file join $::root build sleep_devices]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file delete -force $out

    # run the bench once for its deck and cells
    # signoff sim exits non-zero on a missed row as well, so the run is judged by its figure.
    puts "sleep_devices: signoff sim of the sleep bench at $corner"
    catch {exec signoff sim signoff/sorli.toml sleep --corner $corner --out $out 2>@1} message
    puts $message
    if {![regexp -line "^sleep $corner: .*idd_na=\\S+" $message]} {
        error "signoff sim printed no idd_na"
    }
    set run [file join $out spec sleep $corner]

    # turn the deck into an operating point beside the kit's spiceinit
    set dir [file join $out op]
    file mkdir $dir
    file copy [file join $run cells.spice] $dir
    file copy [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    write_file [file join $dir op.sp] [op_deck [read_file [file join $run run.sp]]]

    # run the operating point
    puts "sleep_devices: operating point in $dir"
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $pdk_root
    set log [file join $dir op.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b op.sp > op.log 2>&1"} message]} {
        error "ngspice failed, see $log: $message"
    }
    set text [read_file $log]
    set rows [sorted [read_show $text]]
    set supply [read_supply $text]
    set others [dict get $supply all]
    foreach block $blocks {
        set others [expr {$others - [dict get $supply $block]}]
    }

    # print the table
    puts [format "%-28s %10s" device ids_na]
    foreach row $rows {
        puts [format "%-28s %10.3f" {*}$row]
    }
    set sums [sums $rows]
    puts [format "%-28s %10.3f" sum [dict get $sums all]]
    dict for {half current} $sums {
        if {$half eq "bench"} {
            puts [format "%-28s %10.3f" bench $current]
        } elseif {$half ne "all"} {
            puts [format "%-28s %10.3f" "half $half" $current]
        }
    }
    puts [format "%-28s %10.3f" "supply (VDD and VREF)" [dict get $supply all]]
    foreach block $blocks {
        puts [format "%-28s %10.3f" "supply of $block" [dict get $supply $block]]
    }
    puts [format "%-28s %10.3f" "supply of the other blocks" $others]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "fast_hot"}]
    if {[llength $argv] > 1 || $corner ni {typ slow_cold fast_hot}} {
        puts stderr "usage: sleep_devices.tcl \[typ|slow_cold|fast_hot\]"
        exit 1
    }
    if {[catch {sleep::main $corner} message]} {
        puts stderr "sleep_devices: $message"
        exit 1
    }
}
