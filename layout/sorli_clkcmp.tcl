# SORLI clock comparator layout

# Devices stand in rows between channels of Metal3 tracks. A row reaches the channel below and
# the one above through Metal1 and Metal2 stubs, gates on one side and source and drain columns
# on the other, and a flipped row turns both over. Metal4 spines join each net's tracks.

set pitch 0.6
set spacing 0.6
set devices [dict create]
set pads {}
set channels {}
set tracks [dict create]
set ties {}
set well {}

drc off
snap internal
load sorli_clkcmp -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {net x y port} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal4
    if {$port} {
        select area label
        port make
    }
}

# Draw a device once and keep its gate contact bottom and centre and its column top
proc generate {kind w l nf} {
    global devices
    set key "$kind $w $l $nf"
    if {![dict exists $devices $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind scratch w $w l $l nf $nf topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set name [instance list celldef scratch]
        select cell scratch
        delete
        load $name
        select top cell
        select area [string index $kind 0]diffc
        set columns [select bbox]
        select top cell
        select area polycont
        set gate [select bbox]
        load sorli_clkcmp
        set middle [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        dict set devices $key [list $name [lindex $gate 1] $middle [lindex $columns 3]]
    }
    return [dict get $devices $key]
}

# Run Metal1 from a contact out to end, put a Via1 just inside end and queue it for its channel
proc stub {net x end contact channel} {
    global pads
    set via [expr {($end < $contact) ? $end + 0.15 : $end - 0.15}]
    rect metal1 [expr {$x - 0.13}] [expr {min($end, $contact)}] [expr {$x + 0.13}] [expr {max($end, $contact)}]
    cut via1 $x $via
    lappend pads [list $net $x $via $channel]
}

# Place a row from x0, upright (sense 1) or flipped (sense -1), over the via line ybelow
# An upright row has its gate contacts below and its source and drain columns above, and
# queues their pads for the channel below and the channel above.
proc row {x0 sense entries ybelow below above} {
    global spacing
    set x $x0
    set placed {}
    set reach 1e9
    foreach entry $entries {
        lassign $entry kind w l nf columns gates
        lassign [generate $kind $w $l $nf] name bottom middle top
        set reach [expr {min($reach, $bottom - $top)}]
        set step [expr {$l + 0.38}]
        set half [expr {$nf * $step / 2.0 + 0.15}]
        lappend placed [list $name [expr {$x + $half}] $step $nf $bottom $middle $top $columns $gates]
        set x [expr {$x + 2 * $half + $spacing}]
    }

    # Level the gate contacts, and for a flipped row keep the lowest column clear of the channel
    if {$sense > 0} {
        set gate_level [expr {$ybelow + 0.3}]
    } else {
        set gate_level [expr {$ybelow + 0.45 - $reach}]
    }
    set far [expr {-$sense * 1e9}]
    foreach device $placed {
        lassign $device name xc step nf bottom middle top columns gates
        set y0 [expr {$gate_level - $sense * $bottom}]
        set orient [expr {$sense > 0 ? "0" : "v"}]
        getcell $name $orient child 0 0 parent ${xc}um ${y0}um
        set edge [expr {$y0 + $sense * $top}]
        set far [expr {$sense > 0 ? max($far, $edge) : min($far, $edge)}]
    }
    if {$sense > 0} {
        set ygate [expr {$ybelow - 0.15}]
        set ycolumn [expr {$far + 0.6}]
        set yabove $ycolumn
    } else {
        set ycolumn [expr {$ybelow - 0.15}]
        set ygate [expr {$gate_level + 0.45}]
        set yabove $ygate
    }

    # Stub every gate to the gate side and every column to the other
    set gate_channel [expr {$sense > 0 ? $below : $above}]
    set column_channel [expr {$sense > 0 ? $above : $below}]
    foreach device $placed {
        lassign $device name xc step nf bottom middle top columns gates
        set y0 [expr {$gate_level - $sense * $bottom}]
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$xc + ($i - ($nf - 1) / 2.0) * $step}]
            stub [lindex $gates $i] $xg $ygate [expr {$y0 + $sense * $middle}] $gate_channel
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $step}]
            stub [lindex $columns $k] $xs $ycolumn [expr {$y0 + $sense * ($top - 0.05)}] $column_channel
        }
    }
    return [list [expr {$x - $spacing}] $yabove]
}

# NMOS loads as a quad, each matched pair on a diagonal, with dummies
set dn {nmos 0.5 1 1 {VSS VSS} {VSS}}
set m3 {nmos 0.5 1 1 {LEFT VSS} {LEFT}}
set m4 {nmos 0.5 1 1 {RIGHT VSS} {RIGHT}}
set m5 {nmos 0.575 1 1 {LEFT VSS} {RIGHT}}
set m6 {nmos 0.575 1 1 {RIGHT VSS} {LEFT}}

# second-stage and output devices, the stacks as two fingers on one diffusion
set m8 {nmos 0.25 1 1 {MIRROR FOOT} {LEFT}}
set m9 {nmos 0.5 1 1 {OUTB FOOT} {RIGHT}}
set mon {nmos 0.5 0.13 1 {OUT VSS} {OUTB}}
set mf {nmos 2 0.13 1 {FOOT VSS} {EN}}
set m10 {pmos 0.5 0.5 1 {MIRROR VDD} {MIRROR}}
set m11 {pmos 1.3 0.5 1 {OUTB VDD} {MIRROR}}
set ms {pmos 0.5 0.13 1 {OUTB VDD} {EN}}
set mop {pmos 1 0.13 2 {VDD OUTP OUT} {ENB OUTB}}

# enable and mode inverters, tail header and mode switch
set ien {nmos 0.15 0.13 2 {ENB ENBN VSS} {EN EN}}
set ifn {nmos 0.15 0.13 2 {FASTB FASTBN VSS} {FAST FAST}}
set iep {pmos 0.3 0.13 2 {VDD ENBP ENB} {EN EN}}
set ifp {pmos 0.3 0.13 2 {VDD FASTBP FASTB} {FAST FAST}}
set mh {pmos 2 0.13 2 {HEAD VDD HEAD} {ENB ENB}}
set mfs {pmos 2 0.13 1 {SWITCHED HEAD} {FASTB}}

# input pair, XM1 as A and XM2 as B, one ABBA diffusion in each row between dummies
set dp {pmos 2 1 1 {VDD VDD} {VDD}}
set abba {pmos 2 1 4 {LEFT TAIL RIGHT TAIL LEFT} {INP INN INN INP}}

# tail in four rows, the units under the header facing those behind the mode switch
set tail4 {pmos 1 2 4 {TAIL HEAD TAIL HEAD TAIL} {VBP VBP VBP VBP}}
set tail4f {pmos 1 2 4 {TAIL SWITCHED TAIL SWITCHED TAIL} {VBP VBP VBP VBP}}
set tail3 {pmos 1 2 3 {TAIL HEAD TAIL HEAD} {VBP VBP VBP}}
set tail3f {pmos 1 2 3 {TAIL SWITCHED TAIL SWITCHED} {VBP VBP VBP}}

# Stack from the bottom. Rows that face one another share a channel, with their columns
# lined up on the same nets. LEFT, RIGHT, MIRROR and OUTB are kept short and apart, because
# every femtofarad on them slows the decision.
# The enable and mode logic sits at the bottom and the header row at the top, clear of the
# spines of the inner nets, which lengthened and slowed the decision by 3 ns in the middle rows.
set stack [list \
    {tie VSS} \
    {channel {EN FAST}} \
    [list row 0 1 [list $ien $ifn]] \
    {channel {ENB ENBN FASTB FASTBN VSS}} \
    {tie VSS} \
    {channel {RIGHT VSS}} \
    [list row 0 1 [list $dn $m5 $m4 $dn]] \
    {channel {LEFT VSS RIGHT}} \
    [list row 0 -1 [list $dn $m3 $m6 $dn]] \
    {channel {LEFT VSS RIGHT OUTB EN}} \
    [list row 1.14 1 [list $m8 $m9 $mon $mf]] \
    {channel {MIRROR VSS OUTB VSS OUT FOOT}} \
    {tie VSS} {well} {tie VDD} \
    {channel {MIRROR EN OUTB ENB}} \
    [list row 0.6 1 [list $m10 $m11 $ms $mop]] \
    {channel {MIRROR VDD OUTB VDD OUT OUTP}} \
    {channel {VDD INP INN}} \
    [list row 0 1 [list $dp $abba $dp]] \
    {channel {LEFT TAIL RIGHT VDD}} \
    [list row 0 -1 [list $dp $abba $dp]] \
    {channel {VDD INP INN}} \
    {tie VDD} \
    {channel {VBP}} \
    [list row 0 1 [list $tail4]] \
    {channel {TAIL HEAD SWITCHED}} \
    [list row 0 -1 [list $tail4f]] \
    {channel {VBP}} \
    [list row 0 1 [list $tail3]] \
    {channel {TAIL HEAD SWITCHED}} \
    [list row 0 -1 [list $tail3f]] \
    {channel {VBP ENB FASTB EN FAST}} \
    [list row 0 1 [list $mh $mfs $iep $ifp]] \
    {channel {HEAD SWITCHED ENBP ENB FASTBP FASTB VDD}} \
    {tie VDD} {well}]

# Walk the stack, giving each channel its tracks and placing each row on the channel below
puts "sorli_clkcmp: placing rows"
set width 0.0
set y 0.0
foreach item $stack {
    switch [lindex $item 0] {
        tie {
            lappend ties [list [lindex $item 1] [expr {$y + 0.6}]]
            set y [expr {$y + 1.2}]
        }
        well {
            lappend well $y
        }
        channel {
            set nets [lindex $item 1]
            lappend channels [list $y $nets]
            set y [expr {$y + [llength $nets] * $pitch}]
        }
        row {
            lassign $item kind x0 sense entries
            set below [expr {[llength $channels] - 1}]
            lassign [row $x0 $sense $entries $y $below [llength $channels]] xend yabove
            set width [expr {max($width, $xend)}]
            set y [expr {$yabove + 0.6}]
        }
    }
}
rect nwell -0.5 [lindex $well 0] [expr {$width + 0.5}] [lindex $well 1]

# Drop each queued pad onto its Metal3 track, and lay shields where a supply is named again
puts "sorli_clkcmp: wiring [llength $channels] channels"
set index 0
foreach channel $channels {
    lassign $channel ybase nets
    foreach pad $pads {
        lassign $pad net x ypad target
        if {$target != $index} {
            continue
        }
        set ytrack [expr {$ybase + [lsearch $nets $net] * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {min($ypad, $ytrack) - 0.15}] \
            [expr {$x + 0.1}] [expr {max($ypad, $ytrack) + 0.15}]
        cut via2 $x $ytrack
        dict lappend tracks "$net $ytrack" $x
    }
    set position 0
    foreach net $nets {
        if {[lsearch $nets $net] < $position} {
            dict lappend tracks "$net [expr {$ybase + $position * $pitch}]" 0.0 $width
        }
        incr position
    }
    incr index
}

# Place the Metal4 spines of inner nets by hand near their pads, and the rest at the sides
set spine [dict create MIRROR 0.75 LEFT 2.43 RIGHT 5.19 OUTB 6.6]
set x -0.8
foreach net {TAIL HEAD SWITCHED INN INP VSS VDD} {
    dict set spine $net $x
    set x [expr {$x - $pitch}]
}
set x [expr {$width + 0.8}]
foreach net {OUT VBP EN ENB FASTB FAST} {
    dict set spine $net $x
    set x [expr {$x + $pitch}]
}

# Draw the tie strips out to their spines and climb to Metal4
set reach [dict create]
foreach tie $ties {
    lassign $tie net y
    set xs [dict get $spine $net]
    set diffusion [expr {$net eq "VSS" ? "psd" : "nsd"}]
    set contact [expr {$net eq "VSS" ? "psc" : "nsc"}]
    rect $diffusion -0.07 [expr {$y - 0.15}] [expr {$width + 0.07}] [expr {$y + 0.15}]
    rect $contact 0 [expr {$y - 0.08}] $width [expr {$y + 0.08}]
    rect metal1 [expr {min($xs, 0) - 0.15}] [expr {$y - 0.15}] [expr {max($xs, $width) + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$xs - 0.15}] [expr {$y - 0.3}] [expr {$xs + 0.15}] [expr {$y + 0.3}]
    rect metal3 [expr {$xs - 0.15}] [expr {$y - 0.3}] [expr {$xs + 0.15}] [expr {$y + 0.3}]
    cut via1 $xs $y
    cut via2 $xs $y
    cut via3 $xs $y
    dict lappend reach $net $y
}

# Run each track to its spine, at least 0.6 um long for the Metal3 area rule
# The middle of a stack stays in its channel, so its track only joins its own pads.
set local {FOOT OUTP ENBN ENBP FASTBN FASTBP}
dict for {key xs} $tracks {
    lassign $key net y
    if {$net in $local} {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
        rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        continue
    }
    set xs [dict get $spine $net]
    set x1 [expr {[tcl::mathfunc::min $xs {*}[dict get $tracks $key]] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max $xs {*}[dict get $tracks $key]] + 0.15}]
    if {$x2 - $x1 < 0.6} {
        set x1 [expr {$xs - 0.3}]
        set x2 [expr {$xs + 0.3}]
    }
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    cut via3 $xs $y
    dict lappend reach $net $y
}

# Draw each spine over all its tracks and label it, as a port unless the net is inner
dict for {net ys} $reach {
    set xs [dict get $spine $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
    label_at $net $xs [expr {$y2 - 0.1}] [expr {$net ni {LEFT RIGHT TAIL MIRROR OUTB HEAD SWITCHED ENB FASTB}}]
}

# Write the cell
select top cell
file mkdir build/gds
gds write build/gds/sorli_clkcmp.gds
puts "sorli_clkcmp: [format %.2f $width] um wide, [format %.2f $y] um tall"
quit -noprompt
