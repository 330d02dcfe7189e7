# SORLI data latch layout

load sorli_latch
units microns
snap internal
box 0 0 0 0

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc labelled {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc where {name} {
    findlabel $name
    lassign [box values] x y
    return [list $x $y]
}

# devices: model, finger width, length, then the drain, gate and source nets
array set kind {
    dpi  {pmos 2   0.25 VDD   VDD   VDD}
    inp  {pmos 2   0.25 MIDP  GATEP TAIL}
    inn  {pmos 2   0.25 MIDN  GATEN TAIL}
    canp {pmos 2   0.25 CLKD  GATEP CLKD}
    cann {pmos 2   0.25 CLKD  GATEN CLKD}
    dpl  {pmos 1   0.2  VDD   VDD   VDD}
    lps  {pmos 1   0.2  S     R     MIDN}
    lpr  {pmos 1   0.2  R     S     MIDP}
    tail {pmos 0.5 1    TAIL  CLKB  VDD}
    gp1  {pmos 1   0.13 CLKB  CLK   VDD}
    gp2  {pmos 1   0.13 CLKB  EN    VDD}
    dap  {pmos 2   0.13 CLKA  CLKB  VDD}
    dbp  {pmos 2   0.13 CLKD  CLKA  VDD}
    bsp  {pmos 1   0.13 SB    S     VDD}
    brp  {pmos 1   0.13 RB    R     VDD}
    hp1  {pmos 0.5 0.13 HOLD  SB    VDD}
    hp2  {pmos 0.5 0.13 HOLD  HOLDB VDD}
    kp1  {pmos 0.5 0.13 HOLDB RB    VDD}
    kp2  {pmos 0.5 0.13 HOLDB HOLD  VDD}
    kp3  {pmos 0.5 0.13 HOLDB EN    VDD}
    op   {pmos 2   0.13 Q     HOLDB VDD}
    dnl  {nmos 0.5 0.2  VSS   VSS   VSS}
    lns  {nmos 0.5 0.2  S     R     VSS}
    lnr  {nmos 0.5 0.2  R     S     VSS}
    rs   {nmos 0.5 0.13 S     CLKB  VSS}
    rr   {nmos 0.5 0.13 R     CLKB  VSS}
    rmn  {nmos 0.5 0.13 MIDN  CLKB  VSS}
    rmp  {nmos 0.5 0.13 MIDP  CLKB  VSS}
    bsn  {nmos 0.5 0.13 SB    S     VSS}
    brn  {nmos 0.5 0.13 RB    R     VSS}
    gn1  {nmos 1   0.13 CLKB  CLK   GATEMID}
    gn2  {nmos 1   0.13 GATEMID EN  VSS}
    dan  {nmos 1   0.13 CLKA  CLKB  VSS}
    dbn  {nmos 0.15 2   CLKD  CLKA  VSS}
    hn1  {nmos 1   0.13 HOLD  SB    HOLD1}
    hn2  {nmos 1   0.13 HOLD1 HOLDB VSS}
    kn1  {nmos 1   0.13 HOLDB RB    HOLDB1}
    kn2  {nmos 1   0.13 HOLDB1 HOLD HOLDB2}
    kn3  {nmos 1   0.13 HOLDB2 EN   VSS}
    on   {nmos 1   0.13 Q     HOLDB VSS}
}

# Rows run from the top. The input pair, its cancellation copies and both
# cross-coupled pairs are one-finger devices in ABBA order with shorted dummies.
set rows {
    VDD {dpi canp cann cann canp canp cann cann canp dpi dbp}
    VDD {dpi inp inn inn inp inp inn inn inp dpi tail}
    VDD {dpl lps lpr lpr lps dpl bsp brp hp1 hp2 kp1 kp2 kp3 op dap gp1 gp2}
    VSS {dnl lns lnr lnr lns dnl rs rr rmn rmp brn bsn hn1 hn2 kn1 kn2 kn3 on}
    VSS {gn1 gn2 dan dbn}
}
set pair_row 1

# Nodes inside a series stack join neighbouring devices on Metal2 above the row.
set local {GATEMID HOLD1 HOLDB1 HOLDB2}

# Spines run from the far left to the rows in this order, so pairs sit side by side.
set order {VDD VSS CLK EN Q HOLD HOLDB SB RB CLKA CLKD CLKB GATEN GATEP MIDP MIDN S R}

# A clock coupled to S or R alone moves the decision by more than the input does,
# so a grounded shield runs beside every track and spine of these nets.
set shielded {S R MIDP MIDN GATEP GATEN TAIL}

set left 17.8
set gap 0.5
set pitch 0.45
set spine_x0 6.5

# stack tracks at one pitch, or two with a shield where a shielded net is involved
proc stack {nets} {
    global pitch shielded
    set offset 0.0
    set places {}
    set shields {}
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            if {$net in $shielded || $previous in $shielded} {
                lappend shields [expr {$offset + $pitch}]
                set offset [expr {$offset + 2 * $pitch}]
            } else {
                set offset [expr {$offset + $pitch}]
            }
        }
        dict set places $net $offset
        set previous $net
    }
    set span [expr {[llength $nets] ? $offset + $pitch : 0.0}]
    return [list $places $shields $span]
}

proc spine {net} {
    global spine_places spine_x0
    return [expr {$spine_x0 + [dict get $spine_places $net]}]
}

# place the rows from the bottom, each gate channel below and drain channel above
set rails {}
set shields {}
set ends {}
set wells {}
set y 0.0
set right 0.0
set index 0
set previous ""
for {set r [expr {[llength $rows] / 2 - 1}]} {$r >= 0} {incr r -1} {
    set supply [lindex $rows [expr {2 * $r}]]
    set row [lindex $rows [expr {2 * $r + 1}]]

    # leave room between an NMOS row and a well
    if {$previous ne "" && $previous ne $supply} {
        lappend rails $y $previous
        set y [expr {$y + 2.0}]
    }
    lappend rails $y $supply
    set previous $supply

    # collect the nets of each channel
    set gate_nets {}
    set drain_nets {}
    foreach name $row {
        lassign $kind($name) model w l drain gate source
        if {$gate ne $supply && [lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni [list $supply {*}$local] && [lsearch $drain_nets $net] < 0} {
                lappend drain_nets $net
            }
        }
    }

    # place the devices
    lassign [stack $gate_nets] gate_places gate_shields gate_span
    set bottom [expr {$y + 0.9 + $gate_span}]
    set x $left
    set height 0.0
    set placed {}
    foreach name $row {
        lassign $kind($name) model w l drain gate source
        set instance $name[incr index]
        box ${x}um ${bottom}um ${x}um ${bottom}um
        magic::gencell sg13g2::sg13_lv_$model $instance w $w l $l nf 1 guard 0 topc 0 \
            polycov 40 viagate 0
        select cell $instance
        lassign [box values] x0 y0 x1 y1
        set x [expr {$x1 + $gap}]
        set height [expr {max($height, $y1 - $bottom)}]
        lappend placed $instance $drain $gate $source
    }
    select clear
    set right [expr {max($right, $x)}]
    set top [expr {$bottom + $height}]
    lassign [stack $drain_nets] drain_places drain_shields drain_span
    set next_rail [expr {$top + 1.3 + $drain_span}]

    # strap each terminal on Metal2 to its channel track or to a rail
    # Every strap is at least 0.75 um long, to keep the Metal2 minimum area.
    foreach {instance drain gate source} $placed {
        foreach {pin net} [list G $gate D $drain S $source] {
            lassign [where $instance/$pin] px py
            if {$pin eq "G"} {
                set ty [expr {$net eq $supply ? $y + 0.28 : $y + 0.9 + [dict get $gate_places $net]}]
                rect metal1 [expr {$px - 0.13}] [expr {$py - 0.5}] [expr {$px + 0.13}] $py
                via via1 $px [expr {$py - 0.35}]
                rect metal2 [expr {$px - 0.1}] [expr {min($ty - 0.15, $py - 0.95)}] [expr {$px + 0.1}] [expr {$py - 0.2}]
            } elseif {$net in $local} {
                set ty [expr {$top + 0.3}]
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$py + 0.5}]
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + 0.1}]
                dict lappend ends $net:[format %.3f $ty] $px
                continue
            } else {
                set ty [expr {$net eq $supply ? $next_rail - 0.28 : $top + 0.9 + [dict get $drain_places $net]}]
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$py + 0.5}]
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {max($ty + 0.15, $py + 0.75)}]
            }
            via via2 $px $ty
            dict lappend ends $net:[format %.3f $ty] $px
        }
    }

    # keep the shields of both channels
    foreach offset $gate_shields {lappend shields [expr {$y + 0.9 + $offset}] $supply}
    foreach offset $drain_shields {lappend shields [expr {$top + 0.9 + $offset}] $supply}

    if {$supply eq "VDD"} {lappend wells [expr {$y - 0.6}] [expr {$next_rail + 0.6}]}
    set band($r) [list $bottom $top]
    set y $next_rail
}
lappend rails $y $previous


# give a spine to the supplies, the ports and every net in more than one channel
set count {}
foreach key [dict keys $ends] {
    dict incr count [lindex [split $key :] 0]
}
set spines {}
foreach net $order {
    if {$net in {VDD VSS CLK EN Q GATEP GATEN} || ([dict exists $count $net] && [dict get $count $net] > 1)} {
        lappend spines $net
    }
}
lassign [stack $spines] spine_places spine_shields spine_span
if {$spine_x0 + $spine_span > $left} {error "the spines run into the rows"}

# draw each rail as a tap strip under a wide Metal3 track
set rail_left [expr {$spine_x0 - 0.3}]
foreach {ry net} $rails {
    set tap [expr {$net eq "VDD" ? "nsd" : "psd"}]
    set contact [expr {$net eq "VDD" ? "nsc" : "psc"}]
    rect $tap $rail_left [expr {$ry - 0.18}] $right [expr {$ry + 0.18}]
    rect $contact [expr {$rail_left + 0.1}] [expr {$ry - 0.08}] [expr {$right - 0.1}] [expr {$ry + 0.08}]
    rect metal1 $rail_left [expr {$ry - 0.18}] $right [expr {$ry + 0.18}]
    rect metal3 $rail_left [expr {$ry - 0.4}] $right [expr {$ry + 0.4}]
    set sx [spine $net]
    rect metal2 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$sx + 0.2}] [expr {$ry + 0.2}]
    via via1 $sx $ry
    via via2 $sx $ry
    via via3 $sx $ry
    dict lappend reach $net $ry
}

# cover each PMOS row and its rails with well
foreach {y0 y1} $wells {
    rect nwell [expr {$rail_left - 0.6}] $y0 [expr {$right + 0.6}] $y1
}

# draw the channel tracks, with a spine where a net leaves its channel
foreach {key xs} $ends {
    lassign [split $key :] net ty
    if {$net in {VDD VSS}} continue
    set xs [lsort -real $xs]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    if {$net in $local} {
        rect metal2 [expr {$x0 - 0.1}] [expr {$ty - 0.1}] [expr {$x1 + 0.1}] [expr {$ty + 0.1}]
        continue
    }
    if {$net in $spines} {
        set x0 [spine $net]
        via via3 $x0 $ty
        dict lappend reach $net $ty
    }
    rect metal3 [expr {$x0 - 0.15}] [expr {$ty - 0.1}] [expr {$x1 + 0.15}] [expr {$ty + 0.1}]
}

# draw the channel shields from their supply spine
foreach {sy net} $shields {
    set sx [spine $net]
    rect metal3 [expr {$sx - 0.15}] [expr {$sy - 0.1}] $right [expr {$sy + 0.1}]
    via via3 $sx $sy
    dict lappend reach $net $sy
}

# place the input resistors with their gate ends in the pair's row
set k [cif scale out]
set hints {}
lassign $band($pair_row) bottom top
foreach {name input gate column} {rinp INP GATEP 0.0 rinn INN GATEN 2.5} {
    set level [expr {$bottom + ($gate eq "GATEP" ? 0.7 : 1.6)}]
    box ${column}um 0 ${column}um 0
    magic::gencell sg13g2::rppd $name w 0.5 l 19 bar 0
    lassign [where $name/R1] hx hy
    select cell $name
    move n [expr {$level - $hy}]um
    select clear
    lassign [where $name/R1] hx hy
    lassign [where $name/R2] lx ly

    # wire the gate end to its spine and the input end out to the left edge
    foreach {px py} [list $hx $hy $lx $ly] {
        rect metal2 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
        via via2 $px $py
    }
    set sx [spine $gate]
    rect metal3 [expr {$hx - 0.15}] [expr {$hy - 0.1}] [expr {$sx + 0.15}] [expr {$hy + 0.1}]
    via via3 $sx $hy
    dict lappend reach $gate $hy
    labelled $input metal3 -1.5 [expr {$ly - 0.1}] [expr {$lx + 0.15}] [expr {$ly + 0.1}]

    # tie the guard ring to the nearest VSS rail below it on Metal1
    set yc [expr {($hy + $ly) / 2.0}]
    set tie -1
    foreach {ry net} $rails {
        if {$net eq "VSS" && $ry < $yc - 10.6} {set tie $ry}
    }
    rect metal1 -0.5 [expr {$tie - 0.18}] $rail_left [expr {$tie + 0.18}]
    rect metal1 [expr {$hx - 0.96}] [expr {$tie - 0.18}] [expr {$hx - 0.66}] [expr {$yc - 10.41}]

    # add the extension block that Magic leaves out of rppd
    foreach value [list [expr {$hx - 0.43}] [expr {$yc - 10.11}] [expr {$hx + 0.43}] [expr {$yc + 10.11}]] {
        lappend hints [expr {round($value / $k)}]
    }
}
units internal
property MASKHINTS_EXTBLOCK $hints
units microns

# run each spine over every track and rail of its net, and label the ports
dict for {net levels} $reach {
    set sx [spine $net]
    set levels [lsort -real $levels]
    set y0 [expr {[lindex $levels 0] - 0.15}]
    set y1 [expr {[lindex $levels end] + 0.15}]
    if {$net in {VDD VSS CLK EN Q}} {
        labelled $net metal4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] $y1
    } else {
        rect metal4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] $y1
    }
}

# run the spine shields over the whole height, tied at every VSS rail
set last [lindex $rails end-1]
foreach offset $spine_shields {
    set sx [expr {$spine_x0 + $offset}]
    rect metal4 [expr {$sx - 0.1}] -0.25 [expr {$sx + 0.1}] [expr {$last + 0.25}]
    foreach {ry net} $rails {
        if {$net eq "VSS"} {via via3 $sx $ry}
    }
}

# write the GDS
select top cell
file mkdir build/gds
gds write build/gds/sorli_latch.gds
puts "sorli_latch: [llength $spines] spines to x = [expr {$spine_x0 + $spine_span}], wrote build/gds/sorli_latch.gds"
quit -noprompt
