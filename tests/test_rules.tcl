# Rule measurement tests

# Write one GDS record
proc gds_record {channel type data} {
    puts -nonewline $channel [binary format S [expr {[string length $data] + 4}]]
    puts -nonewline $channel [binary format H4 $type]
    puts -nonewline $channel $data
}

# Write a GDS string, padded to an even length
proc gds_string {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

# Write a one-cell GDS from boxes of {layer datatype x1 y1 x2 y2}, in um with a 1 nm grid
proc write_gds {path boxes} {
    set channel [open $path wb]
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    gds_record $channel 0002 [binary format S 600]
    gds_record $channel 0102 $date
    gds_record $channel 0206 [gds_string CASES]

    # 1e-3 um and 1e-9 m per database unit, as GDS eight-byte reals
    gds_record $channel 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    gds_record $channel 0502 $date
    gds_record $channel 0606 [gds_string CASE]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {int(round($value * 1000))}}] x1 y1 x2 y2
        gds_record $channel 0800 ""
        gds_record $channel 0D02 [binary format S $layer]
        gds_record $channel 0E02 [binary format S $datatype]
        gds_record $channel 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_record $channel 1100 ""
    }
    gds_record $channel 0700 ""
    gds_record $channel 0400 ""
    close $channel
}

# Run the measurement and return {status figures}
proc measure_rules {args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so the rule measurement cannot run"
    }
    set status [catch {exec $::env(PYTHON_EXE) [file join $::root scripts measure_rules.py] {*}$args 2>@1} output]
    set figures {}
    foreach name {lu_b_violations wide_space_violations} {
        if {[regexp -line "^$name = (\\d+)$" $output -> value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

# Write a case into tests/cases and return its two counts, or the failure
proc rule_case {name boxes} {
    set path [file join $::root tests cases $name.gds]
    write_gds $path $boxes
    lassign [measure_rules $path] status figures
    if {$status || [dict size $figures] != 2} {
        return failed
    }
    return [list [dict get $figures lu_b_violations] [dict get $figures wide_space_violations]]
}

# N+ area, substrate tie with a contact, and N-well, in um
proc nplus {x y} { return [list [list 1 0 $x $y [expr {$x + 1}] [expr {$y + 1}]]] }
proc tie {x y} {
    return [list [list 1 0 $x $y [expr {$x + 1}] [expr {$y + 1}]] \
                 [list 14 0 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]] \
                 [list 6 0 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]]]
}

# Check the tie distance from the far edge of the N+ area on each side of 20 um
puts "rules: LU.b cases"
check "N+ 19.9 um from a tie" {[rule_case lub_19p9 [concat [nplus 0 0] [tie 19.9 0]]] eq {0 0}}
check "N+ 20.1 um from a tie" {[rule_case lub_20p1 [concat [nplus 0 0] [tie 20.1 0]]] eq {1 0}}
check "N+ 19.8 um from a tie, diagonal" {[rule_case lub_diagonal_in [concat [nplus 0 0] [tie 14 14]]] eq {0 0}}
check "N+ 20.2 um from a tie, diagonal" {[rule_case lub_diagonal_out [concat [nplus 0 0] [tie 14.3 14.3]]] eq {1 0}}
check "near then far N+" {[rule_case lub_near_far [concat [tie 0 0] [nplus 19 0] [nplus -22 0]]] eq {1 0}}
check "far then near N+" {[rule_case lub_far_near [concat [tie 0 0] [nplus -22 0] [nplus 19 0]]] eq {1 0}}
check "N+ inside a well" {[rule_case lub_in_well [concat [tie 0 0] [nplus 40 0] [list {31 0 39 -1 42 2}]]] eq {0 0}}
check "tie without a contact" {[rule_case lub_no_contact [concat [nplus 0 0] [lrange [tie 5 0] 0 1]]] eq {1 0}}

# Metal1 line 0.5 um wide beside a 0.2 um line over a run of 5 um
proc beside {layer wide_width narrow_width gap run} {
    set edge [expr {$wide_width + $gap}]
    return [list [list $layer 0 0 0 $wide_width $run] \
                 [list $layer 0 $edge 0 [expr {$edge + $narrow_width}] $run]]
}

# Check each gap on each side of its limit
puts "rules: wide-metal spacing cases"
check "Metal1 gap 0.23 um" {[rule_case m1_gap_0p23 [beside 8 0.5 0.2 0.23 5]] eq {0 0}}
check "Metal1 gap 0.21 um" {[rule_case m1_gap_0p21 [beside 8 0.5 0.2 0.21 5]] eq {0 1}}
check "Metal1 0.3 um line is not wide" {[rule_case m1_not_wide [beside 8 0.3 0.2 0.21 5]] eq {0 0}}
check "Metal1 run of 0.9 um" {[rule_case m1_run_0p9 [beside 8 0.5 0.2 0.21 0.9]] eq {0 0}}
check "Metal1 run of 1.1 um" {[rule_case m1_run_1p1 [beside 8 0.5 0.2 0.21 1.1]] eq {0 1}}
check "Metal2 gap 0.25 um" {[rule_case m2_gap_0p25 [beside 10 0.5 0.2 0.25 5]] eq {0 0}}
check "Metal2 gap 0.23 um" {[rule_case m2_gap_0p23 [beside 10 0.5 0.2 0.23 5]] eq {0 1}}
check "Metal5 gap 0.23 um" {[rule_case m5_gap_0p23 [beside 67 0.5 0.2 0.23 5]] eq {0 1}}
check "Metal3 11 um wide, gap 0.65 um" {[rule_case m3_gap_0p65 [beside 30 11 0.2 0.65 11]] eq {0 0}}
check "Metal3 11 um wide, gap 0.55 um" {[rule_case m3_gap_0p55 [beside 30 11 0.2 0.55 11]] eq {0 1}}
check "Metal3 11 um wide, run 9 um" {[rule_case m3_run_9 [beside 30 11 0.2 0.55 9]] eq {0 0}}
check "TopMetal2 gap 5.1 um" {[rule_case tm2_gap_5p1 [beside 134 6 2 5.1 60]] eq {0 0}}
check "TopMetal2 gap 4.9 um" {[rule_case tm2_gap_4p9 [beside 134 6 2 4.9 60]] eq {0 1}}
check "TopMetal2 run of 45 um" {[rule_case tm2_run_45 [beside 134 6 2 4.9 45]] eq {0 0}}
set close [beside 8 0.5 0.2 0.21 5]
set wide_ok [list {8 0 -0.43 0 -0.23 5}]
check "close then clear neighbour" {[rule_case m1_close_clear [concat $close $wide_ok]] eq {0 1}}
check "clear then close neighbour" {[rule_case m1_clear_close [concat $wide_ok [lreverse $close]]] eq {0 1}}

# Check that a missing or garbled layout fails
puts "rules: bad inputs"
check "missing layout fails" {[lindex [measure_rules [file join $::root tests cases no_such.gds]] 0] != 0}
set garbled [file join $::root tests cases garbled.gds]
set channel [open $garbled wb]
puts -nonewline $channel [binary format H* 0006000202580000DEADBEEF]
close $channel
check "garbled layout fails" {[lindex [measure_rules $garbled] 0] != 0}
check "no layout given fails" {[lindex [measure_rules] 0] != 0}
