# Link model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_bench.tcl]
source [file join $root scripts logic_bench.tcl]

namespace eval model {
    variable names {
        vdd vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vth0 vth1 vth2 vth3 vth4 vth5 vth6 vth7 t_preset
        tau0 tau1 tau2 tau3 tau4 tau5 tau6 tau7 c_res r_line c_line c_pin r_drive
        t_cmp hyst t_latch e_latch e_drive i_tx0 i_tx1 i_tx2 i_tx3 i_tx4 i_tx5 i_tx6 i_tx7
        i_rx0 i_rx1 i_rx2 i_rx3 i_rx4 i_rx5 i_rx6 i_rx7 vth_wake
        tau_th0 tau_th1 tau_th2 tau_th3 tau_th4 tau_th5 tau_th6 tau_th7
    }
    variable code 5
    variable setup_file benches/link_setup.inc
    variable model_source model/sorli_link_model.sv
    variable enable 1e-6
    variable tx_stop 9e-6

    # V_TH starts each wake at VREF and settles through up to 400 kohm of string onto C_TH
    # (about 0.9 us), so the receive half runs for ten time constants before it is read.
    variable rx_stop 10e-6
    variable test_current 50e-6
    variable decisions {1 1 0 0 1 1 0 0}
}

# Return the value of a SPICE number with its scale suffix
proc model::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $word -> value scale]} {
        error "'$word' is not a SPICE number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $scale]]}]
}

# Return the top-level lines whose element names are given, in that order
proc model::pick_lines {lines names} {
    set picked {}
    foreach name $names {
        set hit [lsearch -inline -regexp $lines "^[string tolower $name]\\s"]
        if {$hit eq ""} {
            error "the netlist has no element $name"
        }
        lappend picked $hit
    }
    return $picked
}

# Return the sections of the RC ladder from a start node, as {r c} pairs with c the
# capacitance to ground at each section's far node
proc model::read_ladder {lines start} {
    set resistors {}
    set capacitors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} continue
        lassign $words name a b value
        switch -- [string index $name 0] {
            r { lappend resistors [list $a $b [number $value]] }
            c {
                if {$b in {0 gnd}} {
                    dict lappend capacitors $a [number $value]
                } elseif {$a in {0 gnd}} {
                    dict lappend capacitors $b [number $value]
                }
            }
        }
    }

    # walk from resistor to resistor until the line ends
    set sections {}
    set node $start
    set previous ""
    while 1 {
        set next {}
        foreach resistor $resistors {
            lassign $resistor a b r
            if {$a eq $node && $b ne $previous} { lappend next [list $b $r] }
            if {$b eq $node && $a ne $previous} { lappend next [list $a $r] }
        }
        if {[llength $next] == 0} break
        if {[llength $next] > 1} {
            error "the line branches at node $node"
        }
        lassign [lindex $next 0] far r
        set c 0.0
        if {[dict exists $capacitors $far]} {
            foreach value [dict get $capacitors $far] { set c [expr {$c + $value}] }
        }
        lappend sections [list $r $c]
        set previous $node
        set node $far
        if {[llength $sections] > 100} {
            error "the line from $start does not end"
        }
    }
    if {[llength $sections] == 0} {
        error "no line starts at node $start"
    }
    return $sections
}

# Read r_line, c_line and c_pin from the link setup: both lines from the transmitter's
# pins, equal sections, and the pin's capacitance on top of the last section's
proc model::read_setup {path} {
    set lines [trim::netlist_lines $path]
    set transmitter [lsearch -inline -regexp $lines {\ssorli_tx$}]
    if {$transmitter eq ""} {
        error "$path has no sorli_tx instance"
    }
    set starts [lrange [regexp -all -inline {\S+} $transmitter] end-2 end-1]
    set result {}
    foreach start $starts {
        set sections [read_ladder $lines $start]
        if {[llength $sections] < 2} {
            error "the line from $start has [llength $sections] section"
        }
        lassign [lindex $sections 0] r c
        foreach section [lrange $sections 0 end-1] {
            if {$section ne [list $r $c]} {
                error "the line from $start has unequal sections"
            }
        }
        lassign [lindex $sections end] last_r last_c
        if {$last_r != $r} {
            error "the line from $start has unequal sections"
        }
        set line [dict create sections [llength $sections] r_line $r c_line $c c_pin [expr {$last_c - $c}]]
        if {[dict get $line c_pin] <= 0} {
            error "the line from $start has no pin capacitance"
        }
        if {$result ne "" && $result ne $line} {
            error "the clock and data lines differ"
        }
        set result $line
    }
    return $result
}

# Return the section count that the link model is written for
proc model::model_sections {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {localparam\s+int\s+SECTIONS\s*=\s*(\d+)\s*;} $text -> count]} {
        error "$path declares no SECTIONS"
    }
    return $count
}

# Fail when the link setup's lines have another section count than the model's ladders
proc model::check_sections {line sections} {
    set count [dict get $line sections]
    if {$count != $sections} {
        error "the link setup has $count sections in each line, but the link model has SECTIONS = $sections;\
            make SECTIONS in model/sorli_link_model.sv match the link setup"
    }
}

# Return the reservoir's capacitors in the rail cell, as {w l} in metres
proc model::reservoir_devices {netlist} {
    set devices {}
    foreach line [trim::subckt_lines [trim::netlist_lines $netlist] sorli_rail] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne "cap_cmim"} continue
        if {[lsort [lrange $words 1 2]] ne {vss vsw}} continue
        set size {}
        foreach key {w l} {
            set word [lsearch -inline -glob $words $key=*]
            if {$word eq ""} {
                error "[lindex $words 0] in sorli_rail has no $key"
            }
            lappend size [number [string range $word 2 end]]
        }
        lappend devices $size
    }
    if {[llength $devices] == 0} {
        error "sorli_rail has no cap_cmim between VSW and VSS"
    }
    return $devices
}

# Return the integral of a sampled signal from one time to another (trapezoids)
proc model::integral {times values from to} {
    if {$from >= $to} {
        error "empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the record"
    }
    set sum 0.0
    set previous_time $from
    set previous [score::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous) / 2.0}]
        set previous_time $time
        set previous $value
    }
    set last [score::value_at $times $values $to]
    return [expr {$sum + ($to - $previous_time) * ($last + $previous) / 2.0}]
}

# Return the mean of a sampled signal over a window
proc model::average {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Return the times at which a signal crosses a level one way: rise or fall
proc model::crossings {times values level way} {
    switch -- $way {
        rise { return [score::rising_edges $times $values $level] }
        fall {
            return [score::rising_edges $times [lmap value $values {expr {-$value}}] [expr {-$level}]]
        }
        default { error "unknown direction $way" }
    }
}

# Return the first crossing after a time, failing when there is none
proc model::first_crossing {times values level way after} {
    foreach time [crossings $times $values $level $way] {
        if {$time > $after} { return $time }
    }
    error "no [expr {$way eq {rise} ? {rising} : {falling}}] crossing of $level after $after"
}

# Return the time constant of a step that starts at start and settles to final. The fit is
# least squares of ln(1 - v/final) against time through the start, from the first sample
# above low x final to the first one above high x final, so later ringing is left out.
proc model::settle_tau {times values start final {low 0.1} {high 0.9}} {
    if {$final == 0} {
        error "a step to zero has no time constant"
    }
    set xx 0.0
    set xy 0.0
    set count 0
    foreach time $times value $values {
        if {$time <= $start} continue
        set share [expr {$value / $final}]
        if {$share >= $high} break
        if {$share < $low} continue
        set x [expr {$time - $start}]
        set y [expr {log(1.0 - $share)}]
        set xx [expr {$xx + $x * $x}]
        set xy [expr {$xy + $x * $y}]
        incr count
    }
    if {$count < 3 || $xy >= 0} {
        error "the step from $start never passes through [expr {$low * 100}] to [expr {$high * 100}] % of its final value"
    }
    return [expr {-$xx / $xy}]
}

# Write the model's parameters as plusargs, one a line, under comment lines, and return them
proc model::write_plusargs {path parameters {comments {}}} {
    variable names
    set arguments {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no value for the model parameter $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "the model parameter $name is '$value', not a number"
        }
        lappend arguments "+$name=[format %.6g $value]"
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "$name is not a model parameter"
        }
    }
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    puts $channel [join $arguments \n]
    close $channel
    return $arguments
}

# Return the comment lines of the committed parameter file for a corner and a bench mode
proc model::parameter_header {corner mode} {
    set commit "an unknown commit"
    if {![catch {exec git -C $::root rev-parse --short HEAD} hash]} {
        set commit "commit $hash"
        if {![catch {exec git -C $::root status --porcelain -- cells layout benches scripts} changes] && $changes ne ""} {
            append commit " with uncommitted changes"
        }
    }
    set target [dict get {params model_params records records} $mode]
    return [list "SORLI link model parameters at the $corner corner" \
        "Generated by make $target (tclsh scripts/model_bench.tcl $mode under signoff sim) from the" \
        "model bench's block runs on the cells of $commit. Do not edit."]
}

# Write the parameter file that the logic bench reads, in the run folder
proc model::write_parameter_file {dir arguments mode} {
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    set parameters {}
    foreach argument $arguments {
        regexp {^\+(\w+)=(\S+)$} $argument -> name value
        dict set parameters $name $value
    }
    set path [file join $dir sorli_link_model_$corner.plusargs]
    write_plusargs $path $parameters [parameter_header $corner $mode]
    puts "model_bench: wrote $path"
}

# Read a plusarg file back
proc model::read_plusargs {path} {
    return [logic::read_plusargs $path]
}

# Return the figures named in a log, failing when one is missing or not a number
proc model::figures {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "no $name was printed"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Return the CPU time in seconds spent by the children this process has waited for
proc model::child_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set channel [open /proc/[pid]/stat]
    set stat [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+2 end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Run one block deck and report its CPU time
proc model::run_block {name deck} {
    puts "model_bench: running the $name block run"
    flush stdout
    set before [child_cpu]
    set log [trim::run_ngspice $deck [file rootname $deck].log]
    puts "model_bench: $name run took [format %.1f [expr {[child_cpu] - $before}]] s of CPU"
    return $log
}

# Return the deck lines shared by every block run: models, cells and the link's options
proc model::deck_head {title setup {halves 0}} {
    set lines [list "* $title" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {$halves} {
        lappend lines ".include [file join $::root cells sorli_tx.spice]" ".include [file join $::root cells sorli_rx.spice]"
    }
    lappend lines ".option method=gear reltol=1e-4" [lsearch -inline -regexp $setup {^\.option\s}] ""
    return [join $lines \n]
}

# Return a line of equal sections and its pin, from near to far
proc model::ladder_lines {prefix near far line} {
    set count [dict get $line sections]
    set r [dict get $line r_line]
    set c [dict get $line c_line]
    set lines {}
    set node $near
    for {set section 1} {$section <= $count} {incr section} {
        set next [expr {$section == $count ? $far : "${prefix}$section"}]
        lappend lines "R$prefix$section $node $next $r" "C$prefix$section $next 0 $c"
        set node $next
    }
    lappend lines "C${prefix}P $far 0 [dict get $line c_pin]"
    return [join $lines \n]
}

# Return the code pin sources and FAST, held low
proc model::code_sources {} {
    return "VC0 c0_src 0 0\nVC1 c1_src 0 0\nVC2 c2_src 0 0\nRC0 c0_src c0 10k\nRC1 c1_src c1 10k\nRC2 c2_src c2 10k\n[fast_source]"
}

# Return the FAST pin source, low for the 2 Mb/s comparator current
proc model::fast_source {} {
    return "VFAST fast_src 0 0\nRFAST fast_src fast 10k"
}

# Return the control lines that set the code pins
proc model::code_alters {code vdd} {
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "alter VC$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Return the enable source, rising at a time
proc model::enable_source {time} {
    return "VEN en_src 0 PWL(0 0 [format %.6g $time] 0 [format %.6g [expr {$time + 2e-9}]] {vdd})\nREN en_src en 1k"
}

# Measure the reservoir's capacitors in parallel at this corner
proc model::measure_reservoir {dir netlist} {
    set devices [reservoir_devices $netlist]
    set lines {}
    foreach device $devices index [lsearch -all $devices *] {
        lassign $device w l
        lappend lines "XCR$index vsw 0 cap_cmim w=[format %.6g $w] l=[format %.6g $l]"
    }
    set deck [file join $dir reservoir.sp]
    set channel [open $deck w]
    puts $channel "* SORLI reservoir capacitance
.include $::env(SIGNOFF_HEADER)
[join $lines \n]
VRES vsw 0 dc 0.15 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_res = abs(imag(i(vres))) / (2 * pi * 1e6)
print c_res
.endc
.end"
    close $channel
    set log [run_block reservoir $deck]
    puts "model_bench: [llength $lines] cap_cmim devices on VSW in sorli_rail"
    return [dict get [figures $log c_res] c_res]
}

# Write the transmit half's session: both lines attached and idle, an EN step at each code
proc model::write_tx_deck {path setup line vdd} {
    variable enable
    variable tx_stop
    set bench [pick_lines $setup {VDDT VBENCH VREFT RREFT RSET1 XMR1 XMS1 CWEN}]
    set channel [open $path w]
    puts $channel [deck_head "SORLI transmit half, idle lines" $setup 1]
    puts $channel "* bench supplies, reference and IBIAS sink as in the link
[join $bench \n]

* EN step, idle clock and data, code pins
[enable_source $enable]
VTXCLK txclk 0 0
VTXD txd 0 0
[code_sources]

XTX vddt 0 en c0 c1 c2 fast vreft ibt txclk txd clkp datp sorli_tx
[ladder_lines CK clkp clkr $line]
[ladder_lines DT datp datr $line]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xtx.pre) v(xtx.vsw) i(vddt) i(vreft)"
    for {set code 0} {$code < 8} {incr code} {
        puts $channel "
* wake at code $code
[code_alters $code $vdd]
tran 2n [format %.6g $tx_stop] 0 10n
wrdata tx_$code.dat v(en) v(xtx.pre) v(xtx.vsw) i(vddt) i(vreft)"
    }
    puts $channel ".endc\n.end"
    close $channel
}

# Read the transmit half's records: VS, tau and the preset per code, and the static current
proc model::read_tx {dir vdd} {
    variable code
    variable tx_stop
    set result {}
    for {set index 0} {$index < 8} {incr index} {
        set wave [score::read_wave [file join $dir tx_$index.dat] {v(en) v(xtx.pre) v(xtx.vsw) i(vddt) i(vreft)}]
        set times [dict get $wave time]
        set half [expr {$vdd / 2.0}]
        set rise [first_crossing $times [dict get $wave v(en)] $half rise 0]
        set preset_end [first_crossing $times [dict get $wave v(xtx.pre)] $half fall $rise]
        set final [average $times [dict get $wave v(xtx.vsw)] [expr {$tx_stop - 0.5e-6}] $tx_stop]
        dict set result vs$index $final
        dict set result preset$index [expr {$preset_end - $rise}]
        dict set result wave$index [list $times [dict get $wave v(xtx.vsw)] $rise]
        set supply [lmap a [dict get $wave i(vddt)] b [dict get $wave i(vreft)] {expr {-($a + $b)}}]
        dict set result i_tx$index [average $times $supply [expr {$tx_stop - 1e-6}] $tx_stop]
    }

    # fit each code's time constant after the one preset
    dict set result t_preset [dict get $result preset$code]
    for {set index 0} {$index < 8} {incr index} {
        lassign [dict get $result wave$index] times values rise
        set start [expr {$rise + [dict get $result t_preset]}]
        dict set result tau$index [settle_tau $times $values $start [dict get $result vs$index]]
        dict unset result wave$index
        dict unset result preset$index
    }
    return $result
}

# Write the receive half's session with idle pins, one run at each code
proc model::write_rx_deck {path setup line vdd} {
    variable enable
    variable rx_stop
    set bench [pick_lines $setup {VDDR VBENCH VREFR RREFR RSET2 XMR2 XMS2 CWEN CLRXCLK CLRXD}]
    set channel [open $path w]
    puts $channel [deck_head "SORLI receive half, idle lines" $setup 1]
    puts $channel "* bench supplies, reference and IBIAS sink as in the link
[join $bench \n]

* EN step and code pins, lines held low at the transmitter's end
[enable_source $enable]
[code_sources]

XRX vddr 0 en c0 c1 c2 fast vrefr ibr clkr datr rxclk rxd sorli_rx
[ladder_lines CK 0 clkr $line]
[ladder_lines DT 0 datr $line]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrx.vth) i(vddr) i(vrefr)"
    for {set code 0} {$code < 8} {incr code} {
        puts $channel "
* threshold at code $code
[code_alters $code $vdd]
tran 2n [format %.6g $rx_stop] 0 10n
wrdata rx_$code.dat v(xrx.vth) i(vddr) i(vrefr)"
    }
    puts $channel ".endc\n.end"
    close $channel
}

proc model::read_rx {dir} {
    variable code
    variable enable
    variable rx_stop
    set result {}
    set from [expr {$rx_stop - 1e-6}]
    for {set index 0} {$index < 8} {incr index} {
        set wave [score::read_wave [file join $dir rx_$index.dat] {v(xrx.vth) i(vddr) i(vrefr)}]
        set times [dict get $wave time]
        set vth [dict get $wave v(xrx.vth)]
        set final [average $times $vth $from $rx_stop]
        dict set result vth$index $final
        set supply [lmap a [dict get $wave i(vddr)] b [dict get $wave i(vrefr)] {expr {-($a + $b)}}]
        dict set result i_rx$index [average $times $supply $from $rx_stop]

        # fit V_TH's settling from its sleep level as a step from zero
        set start [average $times $vth [expr {$enable - 0.2e-6}] $enable]
        if {$index == $code} { dict set result vth_wake $start }
        set steps [lmap value $vth {expr {$value - $start}}]
        dict set result tau_th$index [settle_tau $times $steps $enable [expr {$final - $start}]]
    }
    return $result
}

# Driver session timing: eight input transitions from a fixed VSW into the line, then a test
# current drawn from the pin with the input high and pushed into it with the input low
namespace eval model {
    variable driver_times {idle 1e-6 toggles 2e-6 high 4e-6 low 5.5e-6 stop 7e-6}
}

proc model::write_driver_deck {path setup line vs} {
    variable driver_times
    variable test_current
    dict with driver_times {}
    set points "0 0"
    set level 0
    for {set index 0} {$index < 8} {incr index} {
        set at [expr {$toggles + $index * 250e-9}]
        set next [expr {1 - $level}]
        append points " [format %.6g $at] [expr {$level ? {{vdd}} : 0}] [format %.6g [expr {$at + 2e-9}]] [expr {$next ? {{vdd}} : 0}]"
        set level $next
    }
    append points " [format %.6g $high] 0 [format %.6g [expr {$high + 2e-9}]] {vdd}"
    append points " [format %.6g $low] {vdd} [format %.6g [expr {$low + 2e-9}]] 0"
    set current_points "0 0"
    foreach {from sign} [list [expr {$high + 0.5e-6}] 1 [expr {$low + 0.5e-6}] -1] {
        set amount [format %.6g [expr {$sign * $test_current}]]
        append current_points " [format %.6g $from] 0 [format %.6g [expr {$from + 10e-9}]] $amount"
        append current_points " [format %.6g [expr {$from + 0.5e-6}]] $amount [format %.6g [expr {$from + 0.51e-6}]] 0"
    }
    set channel [open $path w]
    puts $channel [deck_head "SORLI line driver" $setup]
    puts $channel "* predriver supply, and VSW held at code 5
VDDD vddd 0 {vdd}
VSWS vsw 0 [format %.6g $vs]
VENS en 0 {vdd}

* input through the bench's source resistance
VIN in_src 0 PWL($points)
RIN in_src in 1k

XDRV in en vsw pad vddd 0 sorli_driver
[ladder_lines LN pad far $line]

* test current drawn from the pin, then pushed into it
ITEST pad 0 PWL($current_points)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) i(vddd)
tran 1n [format %.6g $stop] 0 5n
wrdata driver.dat v(pad) i(vddd)
.endc
.end"
    close $channel
}

proc model::read_driver {dir vdd} {
    variable driver_times
    variable test_current
    dict with driver_times {}
    set wave [score::read_wave [file join $dir driver.dat] {v(pad) i(vddd)}]
    set times [dict get $wave time]
    set supply [lmap value [dict get $wave i(vddd)] {expr {-$value}}]
    set pad [dict get $wave v(pad)]

    # take the predriver energy per transition, less the idle current
    set leak [average $times $supply $idle [expr {$toggles - 0.1e-6}]]
    set from [expr {$toggles - 50e-9}]
    set to [expr {$toggles + 2e-6 - 50e-9}]
    set energy [expr {$vdd * ([integral $times $supply $from $to] - $leak * ($to - $from))}]

    # take each switch's resistance from the pin's step under the test current
    set up [expr {([average $times $pad [expr {$high + 0.3e-6}] [expr {$high + 0.5e-6}]] \
        - [average $times $pad [expr {$high + 0.8e-6}] [expr {$high + 1e-6}]]) / $test_current}]
    set down [expr {([average $times $pad [expr {$low + 0.8e-6}] [expr {$low + 1e-6}]] \
        - [average $times $pad [expr {$low + 0.3e-6}] [expr {$low + 0.5e-6}]]) / $test_current}]
    puts "model_bench: driver pull-up [format %.1f $up] ohm, pull-down [format %.1f $down] ohm"
    return [dict create e_drive [expr {$energy / 8.0}] r_drive [expr {($up + $down) / 2.0}]]
}

# Comparator session timing: a slow triangle through V_TH for the hysteresis, then four
# pulses of V_S through the line for the delay. The comparator runs on the receiver's bias
# cell, and the data latch loads its output as in the receiver.
namespace eval model {
    variable comparator_times {triangle 3e-6 ramp 4e-6 pulses 12e-6 stop 14.2e-6}
    variable triangle_span 0.02
}

proc model::write_comparator_deck {path setup line vth vs r_drive} {
    variable comparator_times
    variable triangle_span
    dict with comparator_times {}
    set low [format %.6g [expr {$vth - $triangle_span}]]
    set high [format %.6g [expr {$vth + $triangle_span}]]
    set peak [expr {$triangle + $ramp}]
    set valley [expr {$peak + $ramp}]
    set points "0 0 [format %.6g [expr {$triangle - 0.5e-6}]] 0 [format %.6g [expr {$triangle - 0.498e-6}]] $low"
    append points " [format %.6g $triangle] $low [format %.6g $peak] $high [format %.6g $valley] $low"
    append points " [format %.6g [expr {$valley + 2e-9}]] 0"
    for {set index 0} {$index < 4} {incr index} {
        set at [expr {$pulses + $index * 500e-9}]
        append points " [format %.6g $at] 0 [format %.6g [expr {$at + 2e-9}]] [format %.6g $vs]"
        append points " [format %.6g [expr {$at + 250e-9}]] [format %.6g $vs] [format %.6g [expr {$at + 252e-9}]] 0"
    }
    set bench [pick_lines $setup {VBENCH RSET2 XMR2 XMS2 CLRXCLK}]
    set channel [open $path w]
    puts $channel [deck_head "SORLI clock comparator" $setup]
    puts $channel "* comparator supply, bias cell supply and the bench's IBIAS sink
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
[join $bench \n]
XBIAS ibr en vbp vddb 0 sorli_rxbias

* enable, FAST and threshold
VENS en 0 PWL(0 0 100n 0 102n {vdd})
[fast_source]
VTHS th_src 0 [format %.6g $vth]
RTH th_src vth 50k
XCTH vth 0 cap_cmim w=36u l=36u

* clock pin through the driver's resistance and the line
VCLK clk_src 0 PWL($points)
RDRV clk_src clkp [format %.6g $r_drive]
[ladder_lines CK clkp clkr $line]

XCMP clkr vth rxclk vbp en fast vddc 0 sorli_clkcmp
VDDL vddl 0 {vdd}
XLAT 0 vth rxclk en rxd vddl 0 sorli_latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkr) v(vth) v(rxclk) i(vddc)
tran 1n [format %.6g $stop] 0 2n
wrdata comparator.dat v(clkr) v(vth) v(rxclk) i(vddc)
.endc
.end"
    close $channel
}

proc model::read_comparator {dir vdd} {
    variable comparator_times
    dict with comparator_times {}
    set wave [score::read_wave [file join $dir comparator.dat] {v(clkr) v(vth) v(rxclk) i(vddc)}]
    set times [dict get $wave time]
    set pin [dict get $wave v(clkr)]
    set threshold [dict get $wave v(vth)]
    set out [dict get $wave v(rxclk)]
    set input [lmap a $pin b $threshold {expr {$a - $b}}]
    set half [expr {$vdd / 2.0}]

    # find the trip points on the triangle
    set up [first_crossing $times $out $half rise $triangle]
    set down [first_crossing $times $out $half fall $up]
    if {$up > $triangle + $ramp || $down > $triangle + 2 * $ramp} {
        error "the comparator did not trip on both slopes of the triangle"
    }
    set hyst [expr {[score::value_at $times $input $up] - [score::value_at $times $input $down]}]

    # time every edge of the pulses, from the pin crossing V_TH to the output crossing VDD/2
    set delays {}
    foreach way {rise fall} {
        foreach edge [crossings $times $input 0 $way] {
            if {$edge < $pulses} continue
            lappend delays [expr {[first_crossing $times $out $half $way $edge] - $edge}]
        }
    }
    if {[llength $delays] != 8} {
        error "the comparator run has [llength $delays] input edges in the pulses, not 8"
    }
    set supply [lmap value [dict get $wave i(vddc)] {expr {-$value}}]
    set low_current [average $times $supply [expr {$pulses - 0.5e-6}] [expr {$pulses - 0.1e-6}]]
    set high_current [average $times $supply [expr {$pulses + 1.1e-6}] [expr {$pulses + 1.25e-6}]]
    puts "model_bench: comparator supply [format %.3f [expr {$low_current * 1e6}]] uA with RXCLK low,\
        [format %.3f [expr {$high_current * 1e6}]] uA with it high"
    return [dict create hyst $hyst t_cmp [expr {[tcl::mathop::+ {*}$delays] / 8.0}]]
}

# Latch session timing: an idle stretch for the leakage, then eight decisions on V_S and 0
# through the line. The clock inverter shares the latch's supply, so the clock load counts.
namespace eval model {
    variable latch_times {idle 0.5e-6 first 1e-6 stop 5.2e-6}
}

proc model::write_latch_deck {path setup line vth vs r_drive} {
    variable latch_times
    variable decisions
    dict with latch_times {}
    set points "0 0"
    set level 0
    foreach bit $decisions index [lsearch -all $decisions *] {
        if {$bit != $level} {
            set at [expr {$first + $index * 500e-9 + 5e-9}]
            append points " [format %.6g $at] [expr {$level ? $vs : 0}] [format %.6g [expr {$at + 2e-9}]] [expr {$bit ? $vs : 0}]"
            set level $bit
        }
    }
    set clock_start [expr {$first + 250e-9}]
    set bench [pick_lines $setup {CLRXCLK CLRXD}]
    set channel [open $path w]
    puts $channel [deck_head "SORLI data latch" $setup]
    puts $channel "* latch and clock inverter supply
VDDL vddl 0 {vdd}
VENS en 0 PWL(0 0 100n 0 102n {vdd})

* threshold as in the receiver
VTHS th_src 0 [format %.6g $vth]
RTH th_src vth 50k
XCTH vth 0 cap_cmim w=36u l=36u

* data pin through the driver's resistance and the line
VDAT dat_src 0 PWL($points)
RDRV dat_src datp [format %.6g $r_drive]
[ladder_lines DT datp datr $line]

* recovered clock through an inverter, rising in the middle of each bit
VCLK clk_drive 0 PULSE({vdd} 0 [format %.6g [expr {$clock_start - 1e-9}]] 2n 2n 248n 500n)
XCKP rxclk clk_drive vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XCKN rxclk clk_drive 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
[join $bench \n]

XLAT datr vth rxclk en rxd vddl 0 sorli_latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxclk) v(rxd) i(vddl)
tran 10p [format %.6g $stop] 0 0.1n
wrdata latch.dat v(rxclk) v(rxd) i(vddl)
.endc
.end"
    close $channel
}

proc model::read_latch {dir vdd} {
    variable latch_times
    variable decisions
    dict with latch_times {}
    set wave [score::read_wave [file join $dir latch.dat] {v(rxclk) v(rxd) i(vddl)}]
    set times [dict get $wave time]
    set clock [dict get $wave v(rxclk)]
    set q [dict get $wave v(rxd)]
    set half [expr {$vdd / 2.0}]

    # check every decision and time each edge of Q from its clock edge
    set edges {}
    foreach edge [crossings $times $clock $half rise] {
        if {$edge > $first} { lappend edges $edge }
    }
    if {[llength $edges] < [llength $decisions]} {
        error "the latch run has [llength $edges] clock edges, not [llength $decisions]"
    }
    set delays {}
    set level 0
    foreach bit $decisions edge $edges {
        set received [expr {[score::value_at $times $q [expr {$edge + 200e-9}]] >= $half}]
        if {$received != $bit} {
            error "the latch decided $received for a $bit at [format %.3g $edge] s"
        }
        if {$bit != $level} {
            lappend delays [expr {[first_crossing $times $q $half [expr {$bit ? {rise} : {fall}}] $edge] - $edge}]
            set level $bit
        }
    }

    # take the energy per decision, less the idle current
    set supply [lmap value [dict get $wave i(vddl)] {expr {-$value}}]
    set leak [average $times $supply $idle [expr {$first - 0.05e-6}]]
    set to [expr {$first + [llength $decisions] * 500e-9}]
    set energy [expr {$vdd * ([integral $times $supply $first $to] - $leak * ($to - $first))}]
    return [dict create t_latch [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}] \
        e_latch [expr {$energy / [llength $decisions]}]]
}

# Run every block run of this corner, write the plusarg file and return its arguments
proc model::block_runs {dir} {
    variable code
    variable setup_file
    variable model_source
    set vdd $::env(SIGNOFF_VDD)
    set setup_path [file join $::root $setup_file]
    set setup [trim::netlist_lines $setup_path]
    set blocks [file join $dir blocks]
    file mkdir $blocks
    set before [child_cpu]

    # read the line and pin from the link setup
    set line [read_setup $setup_path]
    puts "model_bench: [dict get $line sections] sections in each line of the link setup"
    check_sections $line [model_sections [file join $::root $model_source]]
    set parameters [dict create vdd $vdd]
    foreach name {r_line c_line c_pin} {
        dict set parameters $name [dict get $line $name]
    }

    # measure the reservoir
    dict set parameters c_res [measure_reservoir $blocks $::env(SIGNOFF_NETLIST)]

    # run the transmit half
    set deck [file join $blocks tx.sp]
    write_tx_deck $deck $setup $line $vdd
    run_block "transmit half" $deck
    set parameters [dict merge $parameters [read_tx $blocks $vdd]]

    # run the receive half
    set deck [file join $blocks rx.sp]
    write_rx_deck $deck $setup $line $vdd
    run_block "receive half" $deck
    set parameters [dict merge $parameters [read_rx $blocks]]

    # run the line driver at code 5
    set vs [dict get $parameters vs$code]
    set deck [file join $blocks driver.sp]
    write_driver_deck $deck $setup $line $vs
    run_block driver $deck
    set parameters [dict merge $parameters [read_driver $blocks $vdd]]

    # run the clock comparator and data latch at code 5
    set vth [dict get $parameters vth$code]
    set r_drive [dict get $parameters r_drive]
    set deck [file join $blocks comparator.sp]
    write_comparator_deck $deck $setup $line $vth $vs $r_drive
    run_block "clock comparator" $deck
    set parameters [dict merge $parameters [read_comparator $blocks $vdd]]
    set deck [file join $blocks latch.sp]
    write_latch_deck $deck $setup $line $vth $vs $r_drive
    run_block "data latch" $deck
    set parameters [dict merge $parameters [read_latch $blocks $vdd]]

    # write the plusarg file and read it back for the model
    set path [file join $dir model.plusargs]
    write_plusargs $path $parameters
    set arguments [read_plusargs $path]
    puts "model_bench: block runs took [format %.1f [expr {[child_cpu] - $before}]] s of CPU, parameters in $path"
    foreach argument $arguments {
        regexp {^\+(\w+)=(\S+)$} $argument -> name value
        puts "$name = $value"
    }
    return $arguments
}

# Compile the link model with its burst testbench
proc model::compile {dir} {
    set vvp [file join $dir model.vvp]
    set sources [list [file join $::root model sorli_link_model.sv] [file join $::root benches sorli_link_model_tb.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $vvp
}

# Return the testbench options for the link bench's stimulus: period, enable, lead-in, bits
proc model::stimulus_options {pattern} {
    lassign [score::read_timing $pattern] period enable lead count
    return [list +period_ns=[expr {$period * 1e9}] +enable_ns=[expr {$enable * 1e9}] \
        +lead_ns=[expr {$lead * 1e9}] +prbs_bits=$count]
}

# Run the model at one code and return its figures. The testbench writes the received clock
# and data, and the link bench's scorer judges every bit of them.
proc model::run_model {vvp arguments code {extra {}}} {
    set pattern [file join $::root benches link_pattern.inc]
    set record [file join [file dirname $vvp] edges_code$code.dat]
    file delete $record
    set options [concat [stimulus_options $pattern] [list +code=$code +edges=$record]]
    if {[catch {exec vvp -n $vvp {*}$options {*}$arguments {*}$extra 2>@1} log]} {
        error "the model failed at code $code: $log"
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error|fatal).*$} $log line]} {
        error "the model reported at code $code: $line"
    }
    set result {}
    dict for {name value} [figures $log {model_energy_pj model_vsw_mv}] {
        dict set result [string range $name 6 end] $value
    }
    set score [score::link_file $record $pattern]
    dict set result errors [dict get $score errors]
    dict set result wake_us [dict get $score wake_us]
    return $result
}

# Return a relative error in per cent
proc model::error_pct {value reference} {
    if {$reference == 0} {
        error "the reference is zero"
    }
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# Run the model and the transistors on the same burst at code 5
proc model::compare {dir arguments} {
    variable code
    set vvp [compile $dir]
    puts "model_bench: running the model at code $code"
    set result [run_model $vvp $arguments $code]
    dict for {name value} $result {
        puts "model_$name = $value"
    }

    puts "model_bench: running the link on transistors at code $code"
    flush stdout
    set before [child_cpu]
    lassign [trim::run_link $dir $code] energy record
    puts "model_bench: the transistor run took [format %.1f [expr {[child_cpu] - $before}]] s of CPU"
    set score [score::link_file $record [file join $::root benches link_pattern.inc]]
    set channel [open [file join $dir link run.log]]
    set log [read $channel]
    close $channel
    puts "transistor_energy_pj = $energy"
    puts "transistor_wake_us = [dict get $score wake_us]"
    puts "transistor_errors = [dict get $score errors]"
    puts "transistor_vsw_mv = [dict get [figures $log vsw_mv] vsw_mv]"
    puts "energy_error_pct = [format %.2f [error_pct [dict get $result energy_pj] $energy]]"
}

# Run the model at every code, print each code's energy and wake, and return the results
proc model::every_code {vvp arguments} {
    set results {}
    for {set index 0} {$index < 8} {incr index} {
        puts "model_bench: running the model at code $index"
        set result [run_model $vvp $arguments $index]
        puts "energy_pj_code$index = [dict get $result energy_pj]"
        puts "wake_us_code$index = [dict get $result wake_us]"
        lappend results $result
    }
    return $results
}

# Run the model alone at every code, and print code 5's figures as the bench's own
proc model::link {dir arguments} {
    variable code
    set results [every_code [compile $dir] $arguments]
    foreach name {energy_pj wake_us errors vsw_mv} {
        puts "$name = [dict get [lindex $results $code] $name]"
    }
}

# Return a plusarg's value from an argument list
proc model::argument {arguments name} {
    foreach argument $arguments {
        if {[regexp "^\\+$name=(\\S+)$" $argument -> value]} { return $value }
    }
    error "no plusarg $name"
}

# Write rows as a CSV file with a header
proc model::write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    puts "model_bench: wrote $path ([llength $rows] rows)"
}

# Convert a whitespace-separated wave file with a header line to CSV
proc model::wave_to_csv {from to} {
    if {![file readable $from]} {
        error "the model wrote no wave file $from"
    }
    set channel [open $from]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "$from: '$line' does not match its header"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$from: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "$from holds no samples"
    }
    write_csv $to $header $rows
}

# Trim records: receiver offsets drawn with the sigmas of the offset benches, about zero
namespace eval model {
    variable trim_samples 200
    variable trim_seed 7
    variable sigma_clk 4.48e-3
    variable sigma_dat 3.49e-3
}

# Return count pairs of normal draws, clock comparator then data latch, from a fixed seed
proc model::offset_pairs {count seed sigma_clk sigma_dat} {
    expr {srand($seed)}
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set draws {}
        foreach sigma [list $sigma_clk $sigma_dat] {
            # Box-Muller, with the first uniform kept off zero for the logarithm
            set first [expr {1.0 - rand()}]
            set second [expr {rand()}]
            lappend draws [expr {$sigma * sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1) * $second)}]
        }
        lappend pairs $draws
    }
    return $pairs
}

# Read one trim engine run's result
proc model::read_trim {log} {
    set result [figures $log {fuse_code fail done}]
    if {[dict get $result done] != 1} {
        error "the trim engine never raised done"
    }
    return [list [dict get $result fuse_code] [dict get $result fail]]
}

# Run the trim engine against the model at each offset pair, at 2 Mb/s
proc model::trim_records {dir arguments energies} {
    variable trim_samples
    variable trim_seed
    variable sigma_clk
    variable sigma_dat
    set vvp [logic::compile $dir 500]
    puts "model_bench: trimming at $trim_samples offset pairs (seed $trim_seed)"
    flush stdout
    set rows {}
    set counts [lrepeat 8 0]
    set failures 0
    set energy 0.0
    foreach pair [offset_pairs $trim_samples $trim_seed $sigma_clk $sigma_dat] index [lsearch -all [lrepeat $trim_samples x] *] {
        lassign $pair clock data
        set options [list +offset_clk=[format %.6g $clock] +offset_dat=[format %.6g $data]]
        if {[catch {exec vvp -n $vvp {*}$arguments {*}$options 2>@1} log]} {
            error "the trim testbench failed at sample $index: $log"
        }
        lassign [read_trim $log] fuse fail
        lappend rows [list [expr {$index + 1}] [format %.3f [expr {1e3 * $clock}]] [format %.3f [expr {1e3 * $data}]] $fuse $fail]
        if {$fail} {
            incr failures
        } else {
            lset counts $fuse [expr {[lindex $counts $fuse] + 1}]
            set energy [expr {$energy + [lindex $energies $fuse]}]
        }
    }
    write_csv [file join $dir trim_offsets.csv] {sample offset_clk_mv offset_dat_mv fuse_code fail} $rows
    set summary {}
    for {set code 0} {$code < 8} {incr code} {
        lappend summary [list $code [lindex $counts $code] [lindex $energies $code]]
        puts "trim_count_code$code = [lindex $counts $code]"
    }
    write_csv [file join $dir trim_codes.csv] {fuse_code count energy_pj} $summary
    puts "trim_failures = $failures"
    if {$failures < $trim_samples} {
        puts "trim_mean_energy_pj = [format %.4f [expr {$energy / ($trim_samples - $failures)}]]"
    }
}

# Write the model records at this corner: every code, VSW at codes 0 and 7, the trim over offsets
proc model::records {dir arguments} {
    set vvp [compile $dir]
    set rows {}
    set energies {}
    foreach result [every_code $vvp $arguments] code {0 1 2 3 4 5 6 7} {
        lappend rows [list $code \
            [format %.2f [expr {1e3 * [argument $arguments vs$code]}]] \
            [format %.2f [expr {1e3 * [argument $arguments vth$code]}]] \
            [dict get $result energy_pj] [dict get $result wake_us] [dict get $result errors] [dict get $result vsw_mv]]
        lappend energies [dict get $result energy_pj]
    }
    write_csv [file join $dir model_codes.csv] {code vs_mv vth_mv energy_pj wake_us errors vsw_mv} $rows

    # record VSW for plots
    foreach code {0 7} {
        puts "model_bench: recording VSW at code $code"
        set wave [file join $dir vsw_code$code.txt]
        run_model $vvp $arguments $code [list +wave=$wave]
        wave_to_csv $wave [file join $dir vsw_code$code.csv]
    }

    trim_records $dir $arguments $energies
}

proc model::main {mode} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    if {$mode ni {model link records params}} {
        error "usage: model_bench.tcl model|link|records|params"
    }
    set dir $::env(SIGNOFF_DIR)
    set arguments [block_runs $dir]
    switch -- $mode {
        model { compare $dir $arguments }
        link { link $dir $arguments }
        records {
            write_parameter_file $dir $arguments records
            records $dir $arguments
        }
        params { write_parameter_file $dir $arguments params }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
