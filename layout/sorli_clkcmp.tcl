# SORLI clock comparator layout

# Every device has its gate contact below and its source and drain columns above. A row has a
# channel of Metal3 tracks under it for the gates and one over it for the columns, reached by
# Metal2 stubs, and Metal2 spines at both sides join the tracks of each net.

set pitch 0.6
set spacing 0.6
set devices [dict create]
set pads {}
set tracks [dict create]
set ties {}

drc off
snap internal
load sorli_clkcmp -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {net layer x y {port 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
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
        box 0 0 0 0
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
        set gate_mid [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        dict set devices $key [list $name [lindex $gate 1] $gate_mid [lindex $columns 3]]
    }
    return [dict get $devices $key]
}

# Place a row left to right with the gate contacts level at ybase
proc row {ybase entries} {
    global spacing
    set x 0.0
    set top -1e9
    set placed {}
    foreach entry $entries {
        lassign $entry kind w l nf columns gates
        lassign [generate $kind $w $l $nf] name bottom gate_mid column_top
        set step [expr {$l + 0.38}]
        set half [expr {$nf * $step / 2.0 + 0.15}]
        set xc [expr {$x + $half}]
        set y0 [expr {$ybase - $bottom}]
        getcell $name child 0 0 parent ${xc}um ${y0}um
        lappend placed [list $xc $step $nf [expr {$y0 + $gate_mid}] [expr {$y0 + $column_top}] $columns $gates]
        set top [expr {max($top, $y0 + $column_top)}]
        set x [expr {$xc + $half + $spacing}]
    }
    return [list $placed $top [expr {$x - $spacing}]]
}

# Run Metal1 from every gate contact down, and from every column up, to a Via1
proc stubs {placed ygate ycolumn} {
    global pads
    foreach device $placed {
        lassign $device xc step nf gate_y column_top columns gates
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$xc + ($i - ($nf - 1) / 2.0) * $step}]
            rect metal1 [expr {$x - 0.13}] [expr {$ygate - 0.15}] [expr {$x + 0.13}] $gate_y
            cut via1 $x $ygate
            lappend pads [list [lindex $gates $i] $x $ygate -1]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$xc + ($k - $nf / 2.0) * $step}]
            rect metal1 [expr {$x - 0.13}] [expr {$column_top - 0.05}] [expr {$x + 0.13}] [expr {$ycolumn + 0.15}]
            cut via1 $x $ycolumn
            lappend pads [list [lindex $columns $k] $x $ycolumn 1]
        }
    }
}

# Give each net of a channel a track from y upward and bring its waiting pads down or up to it
proc channel {y nets side} {
    global pads pitch tracks
    set rest {}
    foreach pad $pads {
        lassign $pad net x ypad sense
        set index [lsearch $nets $net]
        if {$index < 0 || $sense != $side} {
            lappend rest $pad
            continue
        }
        set ytrack [expr {$y + $index * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {min($ypad, $ytrack) - 0.15}] \
            [expr {$x + 0.1}] [expr {max($ypad, $ytrack) + 0.15}]
        cut via2 $x $ytrack
        dict lappend tracks "$net $ytrack" $x
    }
    set pads $rest
    return [expr {$y + [llength $nets] * $pitch}]
}

# NMOS loads as a quad, each matched pair on a diagonal, with dummies
set dn {nmos 0.5 1 1 {VSS VSS} {VSS}}
set m3 {nmos 0.5 1 1 {LEFT VSS} {LEFT}}
set m4 {nmos 0.5 1 1 {RIGHT VSS} {RIGHT}}
set m5 {nmos 0.575 1 1 {LEFT VSS} {RIGHT}}
set m6 {nmos 0.575 1 1 {RIGHT VSS} {LEFT}}

# second-stage and output NMOS
set m8 {nmos 0.25 1 1 {MIRROR VSS} {LEFT}}
set m9 {nmos 0.5 1 1 {OUTB VSS} {RIGHT}}
set mon {nmos 0.5 0.13 1 {OUT VSS} {OUTB}}

# input pair units, XM1 as A and XM2 as B, and their dummies
set dp {pmos 2 1 1 {VDD VDD} {VDD}}
set ma {pmos 2 1 1 {LEFT TAIL} {INP}}
set mb {pmos 2 1 1 {RIGHT TAIL} {INN}}

# tail, mirror, sleep pull-up and output PMOS
set mt {pmos 1 2 7 {TAIL VDD TAIL VDD TAIL VDD TAIL VDD} {VBP VBP VBP VBP VBP VBP VBP}}
set m10 {pmos 0.5 0.5 1 {MIRROR VDD} {MIRROR}}
set m11 {pmos 1 0.5 1 {OUTB VDD} {MIRROR}}
set ms {pmos 0.5 0.13 1 {OUTB VDD} {EN}}
set mop {pmos 1 0.13 1 {OUT VDD} {OUTB}}

# rows from the bottom: gate tracks, devices, column tracks
set rows [list \
    [list {VSS RIGHT} [list $dn $m5 $m4 $dn] {VSS LEFT RIGHT}] \
    [list {VSS LEFT RIGHT OUTB} [list $dn $m3 $m6 $dn $m8 $m9 $mon] {VSS LEFT RIGHT MIRROR OUTB OUT}] \
    [list {VDD INP INN MIRROR} [list $dp $ma $mb $mb $ma $dp $m10 $m11] {VDD TAIL LEFT RIGHT MIRROR OUTB}] \
    [list {VDD INP INN EN OUTB} [list $dp $mb $ma $ma $mb $dp $ms $mop] {VDD TAIL LEFT RIGHT OUTB OUT}] \
    [list {VBP} [list $mt] {VDD TAIL}]]

# Stack the rows, with a substrate tie below each half and well ties around the PMOS rows
set width 0.0
lappend ties {VSS psc psd 0.0}
set y 1.2
set index 0
foreach spec $rows {
    lassign $spec gate_nets entries column_nets
    if {$index == 2} {
        lappend ties [list VSS psc psd [expr {$y + 0.2}]]
        set well_bottom [expr {$y + 1.4}]
        lappend ties [list VDD nsc nsd [expr {$y + 2.0}]]
        set y [expr {$y + 3.2}]
    }
    set ygate [expr {$y + [llength $gate_nets] * $pitch}]
    lassign [row [expr {$ygate + 0.3}] $entries] placed column_top xend
    set width [expr {max($width, $xend)}]
    set ycolumn [expr {$column_top + 0.45}]
    stubs $placed $ygate $ycolumn
    channel $y $gate_nets -1
    set y [channel [expr {$ycolumn + 0.6}] $column_nets 1]
    incr index
}
lappend ties [list VDD nsc nsd [expr {$y + 0.6}]]
rect nwell -0.5 $well_bottom [expr {$width + 0.5}] [expr {$y + 1.2}]

# Assign spines, outer ones first on each side
set spine [dict create]
set index 0
foreach net {VSS VDD INP INN TAIL RIGHT LEFT} {
    dict set spine $net [expr {-0.8 - (6 - $index) * $pitch}]
    incr index
}
set index 0
foreach net {MIRROR OUTB OUT VBP EN} {
    dict set spine $net [expr {$width + 0.8 + $index * $pitch}]
    incr index
}

# Draw the tie strips out to their spines
set reach [dict create]
foreach tie $ties {
    lassign $tie net contact diffusion y
    set xs [dict get $spine $net]
    rect $diffusion -0.07 [expr {$y - 0.15}] [expr {$width + 0.07}] [expr {$y + 0.15}]
    rect $contact 0 [expr {$y - 0.08}] $width [expr {$y + 0.08}]
    rect metal1 [expr {min($xs, 0) - 0.15}] [expr {$y - 0.15}] [expr {max($xs, $width) + 0.15}] [expr {$y + 0.15}]
    cut via1 $xs $y
    dict lappend reach $net $y
}

# Run each track out to its spine
dict for {key xs} $tracks {
    lassign $key net y
    set xs [dict get $spine $net]
    set x1 [tcl::mathfunc::min $xs {*}[dict get $tracks $key]]
    set x2 [tcl::mathfunc::max $xs {*}[dict get $tracks $key]]
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    cut via2 $xs $y
    dict lappend reach $net $y
}

# Draw each spine over all its tracks and label it, as a port unless the net is inner
dict for {net ys} $reach {
    set xs [dict get $spine $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal2 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
    label_at $net metal2 $xs [expr {($y1 + $y2) / 2.0}] [expr {$net ni {LEFT RIGHT TAIL MIRROR OUTB}}]
}

# Label VBN on a Metal2 shape of its own, since nothing inside uses it
set xs [expr {$width + 0.8 + 5 * $pitch}]
rect metal2 [expr {$xs - 0.15}] 1.0 [expr {$xs + 0.15}] 3.0
label_at VBN metal2 $xs 2.0

# Write the cell
select top cell
file mkdir build/gds
gds write build/gds/sorli_clkcmp.gds
puts "sorli_clkcmp: [format %.2f $width] um wide, [format %.2f [expr {$y + 1.2}]] um tall"
quit -noprompt
