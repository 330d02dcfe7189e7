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

# Return the supply current in nA and each block's share as a dict, with the blocks under
# "blocks" as a list of {path current}. Each figure must be printed exactly once.
proc sleep::read_supply {text} {
    set supply [dict create blocks {}]
    set seen {}
    foreach {line name value} [regexp -all -inline -line {^supply_na(\S*) = (.*)$} $text] {
        if {![string is double -strict $value]} {
            error "supply_na$name '$value' is not a number"
        }
        if {$name in $seen} {
            error "the deck printed supply_na$name twice"
        }
        lappend seen $name
        if {$name eq ""} {
            dict set supply all $value
        } elseif {[regexp {^\.(\S+)$} $name -> path]} {
            dict lappend supply blocks [list $path $value]
        } else {
            error "cannot read the figure supply_na$name"
        }
    }
    if {![dict exists $supply all]} {
        error "the deck printed no supply_na"
    }
    if {[llength [dict get $supply blocks]] == 0} {
        error "the deck printed no block's supply"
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

# Sum the blocks' supplies by half, and those of the drawn blocks under "drawn"
proc sleep::block_sums {rows} {
    variable blocks
    set totals [dict create drawn 0.0]
    foreach row $rows {
        lassign $row path current
        set parts [split $path .]
        set half [lindex $parts 0]
        if {![dict exists $totals $half]} {
            dict set totals $half 0.0
        }
        dict set totals $half [expr {[dict get $totals $half] + $current}]
        if {[lindex $parts end] in $blocks} {
            dict set totals drawn [expr {[dict get $totals drawn] + $current}]
        }
    }
    return $totals
}

# Return the sleep deck turned into an operating point with a device listing. The VDD and
# VREF pins of every block inside the halves' subcircuits are fed through 0 V sources of
# their own, so that each block's supply can be printed.
proc sleep::op_deck {text} {
    set lines {}
    set inside 0
    set found {control 0 tran 0 end 0}
    set subckt ""
    set probes [dict create]
    set tops {}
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
                lappend lines {*}[op_control $probes $tops]
            }
        }
        if {[string index $word 0] eq "x" && $subckt ne ""} {
            set nodes [lrange $words 1 end-1]
            set sources {}
            foreach pin {VDD VREF} {
                set index [lsearch -exact -nocase $nodes $pin]
                if {$index < 0} continue
                set probe [string toupper "VP_${word}_$pin"]
                lappend lines "$probe $pin ${pin}_$word 0"
                lappend sources [string tolower $probe]
                set nodes [lreplace $nodes $index $index ${pin}_$word]
            }
            if {[llength $sources]} {
                set line [join [list [lindex $words 0] {*}$nodes [lindex $words end]]]
                dict lappend probes $subckt [list $word $model $sources]
            }
        } elseif {[string index $word 0] eq "x"} {
            lappend tops [list $word $model]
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
proc sleep::op_control {probes tops} {
    variable sources
    variable blocks
    set terms {}
    foreach source $sources {
        lappend terms "i($source)"
    }
    set control [list .control "set num_threads=1" "set width=100000" op "show n : ids"]
    lappend control "let supply_na = -([join $terms " + "])*1e9" {echo "supply_na = $&supply_na"}
    set models {}
    foreach top $tops {
        lassign $top instance subckt
        if {![dict exists $probes $subckt]} continue
        foreach block [dict get $probes $subckt] {
            lassign $block name model currents
            set terms {}
            foreach probe $currents {
                lappend terms "i(v.$instance.$probe)"
            }
            lappend control "let block_na = ([join $terms " + "])*1e9" \
                "echo \"supply_na.$instance.$name.$model = \$&block_na\""
            lappend models $model
        }
    }
    foreach block $blocks {
        if {$block ni $models} {
            error "the sleep deck holds no instance of $block inside a half"
        }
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

    # print the devices
    puts [format "%-32s %10s" device ids_na]
    foreach row $rows {
        puts [format "%-32s %10.3f" {*}$row]
    }
    set sums [sums $rows]
    puts [format "%-32s %10.3f" sum [dict get $sums all]]
    dict for {half current} $sums {
        if {$half eq "bench"} {
            puts [format "%-32s %10.3f" bench $current]
        } elseif {$half ne "all"} {
            puts [format "%-32s %10.3f" "half $half" $current]
        }
    }

    # print each block's supply, the halves and the drawn blocks apart
    puts [format "%-32s %10s" block supply_na]
    set blocks_supply [lsort -real -decreasing -index 1 [lsort -index 0 [dict get $supply blocks]]]
    foreach row $blocks_supply {
        puts [format "%-32s %10.3f" {*}$row]
    }
    set totals [block_sums $blocks_supply]
    set inside 0.0
    dict for {name current} $totals {
        if {$name ne "drawn"} {
            puts [format "%-32s %10.3f" "supply of half $name" $current]
            set inside [expr {$inside + $current}]
        }
    }
    puts [format "%-32s %10.3f" "supply (VDD and VREF)" [dict get $supply all]]
    puts [format "%-32s %10.3f" "supply outside the blocks" [expr {[dict get $supply all] - $inside}]]
    puts [format "%-32s %10.3f" "supply of [join $blocks " and "]" [dict get $totals drawn]]
    puts [format "%-32s %10.3f" "supply of the other blocks" [expr {[dict get $supply all] - [dict get $totals drawn]}]]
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
