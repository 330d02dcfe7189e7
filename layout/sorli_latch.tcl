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

proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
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
    gp1a {pmos 1   0.13 CLKB  CLK   CLKBP1}
    gp1b {pmos 1   0.13 CLKBP1 CLK  VDD}
    gp2a {pmos 1   0.13 CLKB  EN    CLKBP2}
    gp2b {pmos 1   0.13 CLKBP2 EN   VDD}
    dap1 {pmos 1   0.13 CLKA  CLKB  CLKAP}
    dap2 {pmos 1   0.13 CLKAP CLKB  VDD}
    dbp  {pmos 2   0.13 CLKD  CLKA  VDD}
    bsp1 {pmos 1   0.13 SB    S     SBP}
    bsp2 {pmos 1   0.13 SBP   S     VDD}
    brp1 {pmos 1   0.13 RB    R     RBP}
    brp2 {pmos 1   0.13 RBP   R     VDD}
    hp1a {pmos 0.5 0.13 HOLD  SB    HOLDP1}
    hp1b {pmos 0.5 0.13 HOLDP1 SB   VDD}
    hp2a {pmos 0.5 0.13 HOLD  HOLDB HOLDP2}
    hp2b {pmos 0.5 0.13 HOLDP2 HOLDB VDD}
    kp1a {pmos 0.5 0.13 HOLDB RB    HOLDBP1}
    kp1b {pmos 0.5 0.13 HOLDBP1 RB  VDD}
    kp2a {pmos 0.5 0.13 HOLDB HOLD  HOLDBP2}
    kp2b {pmos 0.5 0.13 HOLDBP2 HOLD VDD}
    kp3a {pmos 0.5 0.13 HOLDB EN    HOLDBP3}
    kp3b {pmos 0.5 0.13 HOLDBP3 EN  VDD}
    op1  {pmos 1   0.13 Q     HOLDB QP}
    op2  {pmos 1   0.13 QP    HOLDB VDD}
    dnl  {nmos 0.5 0.2  VSS   VSS   VSS}
    lns  {nmos 0.5 0.2  S     R     VSS}
    lnr  {nmos 0.5 0.2  R     S     VSS}
    rs   {nmos 0.5 0.13 S     CLKB  VSS}
    rr   {nmos 0.5 0.13 R     CLKB  VSS}
    rmn  {nmos 0.5 0.13 MIDN  CLKB  VSS}
    rmp  {nmos 0.5 0.13 MIDP  CLKB  VSS}
    bsn1 {nmos 0.5 0.13 SB    S     SBN}
    bsn2 {nmos 0.5 0.13 SBN   S     VSS}
    brn1 {nmos 0.5 0.13 RB    R     RBN}
    brn2 {nmos 0.5 0.13 RBN   R     VSS}
    gn1  {nmos 1.5 0.13 CLKB  CLK   GATEMID}
    gn2  {nmos 1.5 0.13 GATEMID EN  GATEMID2}
    gn3  {nmos 1.5 0.13 GATEMID2 EN VSS}
    dan  {nmos 1   0.13 CLKA  CLKB  VSS}
    dbn1 {nmos 0.15 1   CLKD  CLKA  CLKDN}
    dbn2 {nmos 0.15 1   CLKDN CLKA  VSS}
    hn1  {nmos 1   0.13 HOLD  SB    HOLD1}
    hn2  {nmos 1   0.13 HOLD1 HOLDB VSS}
    kn1  {nmos 1   0.13 HOLDB RB    HOLDB1}
    kn2  {nmos 1   0.13 HOLDB1 HOLD HOLDB2}
    kn3  {nmos 1   0.13 HOLDB2 EN   VSS}
    on1  {nmos 1   0.13 Q     HOLDB QN}
    on2  {nmos 1   0.13 QN    HOLDB VSS}
}

# twins, exchanged between the two halves of the core
array set twin {
    inp inn  canp cann  lps lpr  lns lnr  rs rr  rmn rmp  bsp1 brp1  bsp2 brp2  bsn1 brn1  bsn2 brn2
    GATEP GATEN  MIDP MIDN  S R  SB RB  SBP RBP  SBN RBN
}
foreach {a b} [array get twin] {set twin($b) $a}

proc swap {name} {
    global twin
    return [expr {[info exists twin($name)] ? $twin($name) : $name}]
}

# Rows run from the top. A core row names its left half from the axis outwards. Its right
# half is the mirror image with every device and net replaced by its twin, so the input pair,
# its copies and both cross-coupled pairs are common-centroid, each pair with shorted dummies
# at its ends. The full rows above the core hold the clock gate, the tail and the delayed
# clock, and those below it hold the SR latch.
set rows {
    VSS full {gn1 gn2 gn3 dan dbn1 dbn2}
    VDD full {gp1a gp1b gp2a gp2b tail dap1 dap2 dbp}
    VDD core {canp cann cann canp dpi}
    VDD core {inp inn inn inp dpi}
    VDD core {lps dpl bsp1 bsp2}
    VDD core {lpr dpl}
    VSS core {lns dnl rs bsn1 bsn2}
    VSS core {lnr dnl rmn}
    VSS full {hn1 hn2 kn1 kn2 kn3 on1 on2}
    VDD full {hp1a hp1b hp2a hp2b kp1a kp1b kp2a kp2b kp3a kp3b op1 op2}
}
set pair_row 3

# Nodes inside a series stack join neighbouring devices on Metal2 above the row.
set local {GATEMID GATEMID2 CLKBP1 CLKBP2 CLKAP CLKDN HOLD1 HOLDB1 HOLDB2 HOLDP1 HOLDP2
    HOLDBP1 HOLDBP2 HOLDBP3 QP QN SBP SBN RBP RBN}

# Spine distance from the axis. A twin's right-half spine mirrors its twin's left-half spine,
# and a Metal5 line joins the two halves of each twin. The gate spines share places with the
# latch spines, which start below them. A net that passes the core without a twin gets a spine
# on the axis or a mirrored pair, so both halves see it alike.
array set slot {
    TAIL 0  GATEP 1.2  GATEN 2.2  R 1.2  S 2.2  MIDP 3.2  MIDN 4.2
    SB 5.2  CLKB 6.2  CLKD 7.2  EN 8.2
}

set gap 0.5
set pitch 0.45

proc stack {nets} {
    global pitch
    set places {}
    foreach net $nets {dict set places $net [expr {[dict size $places] * $pitch}]}
    return [list $places [expr {[llength $nets] * $pitch}]]
}

# place a device with its left edge at x, or mirrored with its right edge at x
proc place {name instance x bottom side} {
    global kind
    lassign $kind($name) model w l
    box ${x}um ${bottom}um ${x}um ${bottom}um
    magic::gencell sg13g2::sg13_lv_$model $instance w $w l $l nf 1 guard 0 topc 0 \
        polycov 40 viagate 0
    select cell $instance
    lassign [box values] x0 y0 x1 y1
    set span [expr {$x1 - $x0}]
    if {$side eq "L"} {
        shift [expr {-$span}] 0
        sideways
    }
    select clear
    return [list $span [expr {$y1 - $y0}]]
}

# place the rows from the bottom, each gate channel below and drain channel above
set rails {}
set wells {}
set tracks {}
set y 0.0
set half 0.0
set index 0
set previous ""
set previous_form ""
for {set r [expr {[llength $rows] / 3 - 1}]} {$r >= 0} {incr r -1} {
    lassign [lrange $rows [expr {3 * $r}] [expr {3 * $r + 2}]] supply form names

    # leave room between an NMOS row and a well, and in the core for the latch lines
    if {$previous ne "" && $previous ne $supply} {
        lappend rails $y $previous
        set y [expr {$y + ($form eq "core" && $previous_form eq "core" ? 3.0 : 2.0)}]
    }
    lappend rails $y $supply
    set previous $supply
    set previous_form $form

    # list the devices with their side: L and R mirrored, F in a full row
    set devices {}
    if {$form eq "core"} {
        foreach name $names {lappend devices $name L [swap $name] R}
    } else {
        foreach name $names {lappend devices $name F}
    }

    # collect the nets of each channel, the left half standing for the right
    set gate_nets {}
    set drain_nets {}
    foreach {name side} $devices {
        if {$side eq "R"} continue
        lassign $kind($name) model w l drain gate source
        if {$gate ne $supply && $gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni [list $supply {*}$local] && $net ni $drain_nets} {lappend drain_nets $net}
        }
    }
    lassign [stack $gate_nets] gate_places gate_span
    lassign [stack $drain_nets] drain_places drain_span
    set bottom [expr {$y + 0.9 + $gate_span}]

    # place the devices outwards from the axis, or left to right in a full row
    set placed {}
    set height 0.0
    set inner [expr {$gap / 2.0}]
    set x 0.0
    foreach {name side} $devices {
        set instance $name[incr index]
        if {$side eq "L"} {
            lassign [place $name $instance [expr {-$inner}] $bottom L] span h
        } elseif {$side eq "R"} {
            lassign [place $name $instance $inner $bottom R] span h
            set inner [expr {$inner + $span + $gap}]
        } else {
            lassign [place $name $instance $x $bottom F] span h
            set x [expr {$x + $span + $gap}]
        }
        set height [expr {max($height, $h)}]
        lappend placed $instance $name $side
    }
    set top [expr {$bottom + $height}]
    set next_rail [expr {$top + 1.3 + $drain_span}]

    # centre a full row on the axis
    if {$form eq "full"} {
        set span [expr {$x - $gap}]
        foreach {instance name side} $placed {
            select cell $instance
            shift [expr {-$span / 2.0}] 0
        }
        select clear
        set inner [expr {$span / 2.0}]
    }
    set half [expr {max($half, $inner)}]

    # strap each terminal on Metal2 to its track or to a rail
    # Every strap is at least 0.75 um long, to keep the Metal2 minimum area.
    foreach {instance name side} $placed {
        lassign $kind($name) model w l drain gate source
        foreach {pin net} [list G $gate D $drain S $source] {
            lassign [where $instance/$pin] px py
            set level [expr {$side eq "R" ? [swap $net] : $net}]
            set track [expr {$form eq "full" || [swap $net] eq $net ? "C" : $side}]
            if {$pin eq "G"} {
                set ty [expr {$net eq $supply ? $y + 0.28 : $y + 0.9 + [dict get $gate_places $level]}]
                rect metal1 [expr {$px - 0.13}] [expr {$py - 0.5}] [expr {$px + 0.13}] $py
                via via1 $px [expr {$py - 0.35}]
                rect metal2 [expr {$px - 0.1}] [expr {min($ty - 0.15, $py - 0.95)}] [expr {$px + 0.1}] [expr {$py - 0.2}]
            } elseif {$net in $local} {
                set ty [expr {$top + 0.3}]
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$py + 0.5}]
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + 0.1}]
                dict lappend tracks [list $net $track $ty] $px
                continue
            } else {
                set ty [expr {$net eq $supply ? $next_rail - 0.28 : $top + 0.9 + [dict get $drain_places $level]}]
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$py + 0.5}]
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {max($ty + 0.15, $py + 0.75)}]
            }
            via via2 $px $ty
            if {$net ne $supply} {dict lappend tracks [list $net $track $ty] $px}
        }
    }

    if {$supply eq "VDD"} {lappend wells [expr {$y - 0.6}] [expr {$next_rail + 0.6}]}
    set band($r) [list $bottom $top]
    set y $next_rail
}
lappend rails $y $previous
set edge [expr {$half + 1.6}]

# give each twin a spine in each half it reaches, and each shared net one on the axis or a pair
set spines {}
foreach key [dict keys $tracks] {
    lassign $key net side
    if {$net in $local} {
        continue
    } elseif {$side eq "L"} {
        set spine [list $net [expr {-$slot($net)}] L]
    } elseif {$side eq "R"} {
        set spine [list $net $slot([swap $net]) R]
    } elseif {[swap $net] ne $net || ![info exists slot($net)]} {
        continue
    } elseif {$slot($net) == 0} {
        set spine [list $net 0.0 C]
    } else {
        set spine [list $net [expr {-$slot($net)}] C]
        if {$spine ni $spines} {lappend spines $spine}
        set spine [list $net $slot($net) C]
    }
    if {$spine ni $spines} {lappend spines $spine}
}

# give a full-row net in two channels a spine near its pins, clear of every other spine
proc span_of {net side} {
    global tracks
    set levels {}
    foreach key [dict keys $tracks] {
        lassign $key knet kside ky
        if {$knet eq $net && ($kside eq $side || $kside eq "C")} {lappend levels $ky}
    }
    return [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
}
set count {}
foreach key [dict keys $tracks] {
    lassign $key net side
    if {$net ni $local && [swap $net] eq $net && ![info exists slot($net)]} {
        dict lappend count $net [dict get $tracks $key]
    }
}
dict for {net lists} $count {
    if {[llength $lists] < 2} continue
    set xs [concat {*}$lists]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    lassign [span_of $net C] y0 y1
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        set clear [expr {abs($x) < $edge - 1.5}]
        foreach spine $spines {
            lassign $spine other ox oside
            lassign [span_of $other $oside] oy0 oy1
            if {abs($ox - $x) < 0.6 && $oy0 < $y1 + 1.0 && $oy1 > $y0 - 1.0} {set clear 0}
        }
        if {$clear} break
    }
    lappend spines [list $net [expr {round($x * 100) / 100.0}] C]
}

# join each twin's halves with a Metal5 line from its left spine to its right one
# A rail does not shield these lines from the channels on either side of it. The latch lines
# therefore nest in the wide gap between the core's last VDD rail and first VSS rail, where
# each twin sees the same rails and spines as its partner.
lassign [span_of S L] a0 a1
lassign [span_of R L] b0 b1
set middle ""
foreach {ry supply} [lrange $rails 0 end-2] {next_ry next_supply} [lrange $rails 2 end] {
    set centre [expr {($ry + $next_ry) / 2.0}]
    if {$supply ne $next_supply && $centre > max($a0, $b0) && $centre < min($a1, $b1)} {set middle $centre}
}
if {$middle eq ""} {error "no gap for the latch lines"}
set lines [list MIDP [expr {$middle - 0.75}] S [expr {$middle - 0.25}] R [expr {$middle + 0.25}] MIDN [expr {$middle + 0.75}]]

# run the gate lines just below and above the rail between the pair and its copies
lassign [span_of GATEP L] a0 a1
lassign [span_of GATEN L] b0 b1
foreach {ry supply} $rails {
    if {$ry > max($a0, $b0) + 0.5 && $ry < min($a1, $b1) - 0.5} {set gate_rail $ry}
}
lappend lines GATEP [expr {$gate_rail - 0.35}] GATEN [expr {$gate_rail + 0.35}]

# Spines that end at a latch line run across all four, so every line passes the same spines.
foreach {net ly} $lines {
    set x0 [expr {-$slot($net)}]
    set x1 $slot([swap $net])
    rect metal5 [expr {$x0 - 0.25}] [expr {$ly - 0.1}] [expr {$x1 + 0.25}] [expr {$ly + 0.1}]
    foreach {side x} [list L $x0 R $x1] {
        via via4 $x $ly
        dict lappend reach [list $net $side $x] $ly
        if {$net in {S R MIDP MIDN}} {
            dict lappend reach [list $net $side $x] [expr {$middle - 0.75}] [expr {$middle + 0.75}]
        }
    }
}

# run each track to its spines, and each spine over its tracks
foreach spine $spines {
    lassign $spine net sx side
    dict lappend reach [list $net $side $sx]
    foreach key [dict keys $tracks] {
        lassign $key knet kside ty
        if {$knet eq $net && ($kside eq $side || $kside eq "C")} {
            dict lappend tracks $key $sx
            via via3 $sx $ty
            dict lappend reach [list $net $side $sx] $ty
        }
    }
}

# Every track is at least 0.8 um long, to keep the Metal3 minimum area.
dict for {key xs} $tracks {
    lassign $key net side ty
    set xs [lsort -real $xs]
    set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set half_length [expr {max(0.4, ([lindex $xs end] - [lindex $xs 0]) / 2.0 + 0.15)}]
    set layer [expr {$net in $local ? "metal2" : "metal3"}]
    rect $layer [expr {$centre - $half_length}] [expr {$ty - 0.1}] [expr {$centre + $half_length}] [expr {$ty + 0.1}]
}

# place the input resistors beside the pair, mirrored, with their gate ends in its row
set k [cif scale out]
set hints {}
lassign $band($pair_row) bottom top
set level [expr {$bottom + 1.0}]
set column [expr {$edge + 0.6 + 1.2 + 1.27}]
foreach {name input gate sign} {rinp INP GATEP -1 rinn INN GATEN 1} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w 0.5 l 19 bar 0
    lassign [where $name/R1] hx hy
    select cell $name
    shift [expr {$sign * $column - $hx}] [expr {$level - $hy}]
    if {$sign > 0} {sideways}
    select clear
    lassign [where $name/R1] hx hy
    lassign [where $name/R2] lx ly

    # wire the gate end to its spine and the input end out to the edge
    foreach {px py} [list $hx $hy $lx $ly] {
        rect metal2 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
        via via2 $px $py
    }
    set sx [expr {$sign * $slot(GATEP)}]
    rect metal3 [expr {min($hx, $sx) - 0.15}] [expr {$hy - 0.1}] [expr {max($hx, $sx) + 0.15}] [expr {$hy + 0.1}]
    via via3 $sx $hy
    dict lappend reach [list $gate [expr {$sign < 0 ? "L" : "R"}] $sx] $hy
    set outer [expr {$lx + $sign * 2.3}]
    labelled $input metal3 [expr {min($lx, $outer) - 0.15}] [expr {$ly - 0.1}] [expr {max($lx, $outer) + 0.15}] [expr {$ly + 0.1}]

    # tie the guard ring to the nearest VSS rail below it on Metal1
    set yc [expr {($hy + $ly) / 2.0}]
    set tie ""
    foreach {ry net} $rails {
        if {$net eq "VSS" && $ry < $yc - 10.6} {set tie $ry}
    }
    if {$tie eq ""} {error "no VSS rail below $name"}
    set inside [expr {$hx + $sign * 0.66}]
    set outside [expr {$hx + $sign * 0.96}]
    rect metal1 [expr {min($outside, $sign * $edge)}] [expr {$tie - 0.18}] [expr {max($outside, $sign * $edge)}] [expr {$tie + 0.18}]
    rect metal1 [expr {min($inside, $outside)}] [expr {$tie - 0.18}] [expr {max($inside, $outside)}] [expr {$yc - 10.41}]

    # add the extension block that Magic leaves out of rppd
    foreach value [list [expr {$hx - 0.43}] [expr {$yc - 10.11}] [expr {$hx + 0.43}] [expr {$yc + 10.11}]] {
        lappend hints [expr {round($value / $k)}]
    }
}
units internal
property MASKHINTS_EXTBLOCK $hints
units microns

# draw each rail as a tap strip under a wide Metal3 track, joined by supply spines at both edges
set supply_x [list VDD [expr {0.3 - $edge}] VDD [expr {$edge - 0.3}] VSS [expr {0.9 - $edge}] VSS [expr {$edge - 0.9}]]
foreach {ry net} $rails {
    set tap [expr {$net eq "VDD" ? "nsd" : "psd"}]
    set contact [expr {$net eq "VDD" ? "nsc" : "psc"}]
    rect $tap [expr {-$edge}] [expr {$ry - 0.18}] $edge [expr {$ry + 0.18}]
    rect $contact [expr {0.1 - $edge}] [expr {$ry - 0.08}] [expr {$edge - 0.1}] [expr {$ry + 0.08}]
    rect metal1 [expr {-$edge}] [expr {$ry - 0.18}] $edge [expr {$ry + 0.18}]
    rect metal3 [expr {-$edge}] [expr {$ry - 0.4}] $edge [expr {$ry + 0.4}]
    foreach {supply sx} $supply_x {
        if {$supply ne $net} continue
        rect metal2 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$sx + 0.2}] [expr {$ry + 0.2}]
        via via1 $sx $ry
        via via2 $sx $ry
        via via3 $sx $ry
        dict lappend reach [list $net C $sx] $ry
    }
}

# cover each PMOS row and its rails with well
foreach {y0 y1} $wells {
    rect nwell [expr {-$edge - 0.6}] $y0 [expr {$edge + 0.6}] $y1
}

# draw the spines and label the ports, each once
set ports {}
dict for {key levels} $reach {
    lassign $key net side sx
    set levels [lsort -real $levels]
    set y0 [expr {[lindex $levels 0] - 0.15}]
    set y1 [expr {[lindex $levels end] + 0.15}]
    if {$net in {VDD VSS CLK EN Q} && $net ni $ports} {
        lappend ports $net
        labelled $net metal4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] $y1
    } else {
        rect metal4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] $y1
    }
}

# write the GDS
select top cell
file mkdir build/gds
gds write build/gds/sorli_latch.gds
puts "sorli_latch: [llength $spines] spines, [format %.1f [expr {2 * $edge}]] um wide, wrote build/gds/sorli_latch.gds"
quit -noprompt
