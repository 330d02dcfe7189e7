# Trim engine against separate per-code runs

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts score_link.tcl]

namespace eval trim {
    variable period 500e-9
    variable enable 1e-6
    variable wait 3e-6
    variable bits 31
    variable engine_stop 170e-6
}

# Return the fuse code and fail flag that the engine should give for per-code verdicts
proc trim::expected {verdicts} {
    foreach verdict $verdicts code [lsearch -all $verdicts *] {
        if {$verdict} {
            return [list [expr {min($code + 1, 7)}] 0]
        }
    }
    if {[llength $verdicts] == 8} {
        return {7 1}
    }
    return {}
}

# Return the highest code to run on its own for an engine result. A fuse code of 7 with fail
# low comes from code 6 or code 7 passing, so code 7 is run as well to tell them apart.
proc trim::highest_code {fuse fail} {
    if {$fail || $fuse >= 7} {
        return 7
    }
    return [expr {max($fuse - 1, 0)}]
}

# Return the per-code verdicts from code 0 up to highest, stopping at the first pass.
# judge is a command prefix that takes a code and returns 1 when that code passes.
proc trim::verdicts {highest judge} {
    set verdicts {}
    for {set code 0} {$code <= $highest} {incr code} {
        set passes [{*}$judge $code]
        lappend verdicts $passes
        if {$passes} break
    }
    return $verdicts
}

# Return the code error between the engine's result and the per-code verdicts
proc trim::code_error {fuse fail verdicts} {
    set want [expected $verdicts]
    if {$want eq ""} {
        # Every code up to the engine's choice failed, so the engine stopped too early
        return 1
    }
    lassign $want want_fuse want_fail
    return [expr {abs($fuse - $want_fuse) + ($fail != $want_fail)}]
}

# Read the engine's outputs at the moment done rose
proc trim::engine_result {path} {
    set wave [score::read_wave $path {v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)}]
    set times [dict get $wave time]
    set threshold [expr {[lindex [dict get $wave v(vdd)] 0] / 2.0}]
    set rises [score::rising_edges $times [dict get $wave v(done)] $threshold]
    if {[llength $rises] == 0} {
        error "the trim engine never raised done"
    }
    set at [lindex $times end]
    set levels {}
    foreach name {v(f2) v(f1) v(f0) v(fail)} {
        lappend levels [expr {[score::value_at $times [dict get $wave $name] $at] >= $threshold}]
    }
    lassign $levels f2 f1 f0 fail
    return [list [expr {4 * $f2 + 2 * $f1 + $f0}] $fail]
}

# Judge one per-code run: every PRBS5 bit received, each on its own clock edge
proc trim::reference_passes {path} {
    variable period
    variable enable
    variable wait
    variable bits
    set wave [score::read_link_wave $path]
    set first [expr {int(round($wait / $period))}]
    lassign [score::judge $wave $period $enable [pattern::prbs5 $bits] $first] wrong
    return [expr {[lsearch -exact $wrong 1] < 0}]
}

# Judge the per-code run at one code in a session folder and report it
proc trim::reference_verdict {dir code} {
    set passes [reference_passes [file join $dir reference_$code.dat]]
    puts "trim: code $code [expr {$passes ? {passes} : {fails}}]"
    return $passes
}

# Return a netlist's lines in lower case with continuation lines joined
proc trim::netlist_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel
    regsub -all {\n\+} $text " " text
    set lines {}
    foreach line [split $text \n] {
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    return $lines
}

# Return the element lines of one subcircuit
proc trim::subckt_lines {lines cell} {
    set inside 0
    set found 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cell}]
                if {$inside} { set found 1 }
            }
            .ends { set inside 0 }
            default { if {$inside} { lappend body $line } }
        }
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    return $body
}

# Return the MOS instances of a subcircuit in a netlist, as {name model} in netlist order
proc trim::mos_devices {netlist cell} {
    set devices {}
    foreach line [subckt_lines [netlist_lines $netlist] $cell] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match x* [lindex $words 0]]} continue
        foreach word [lrange $words 1 end] {
            if {$word in {sg13_lv_nmos sg13_lv_pmos}} {
                lappend devices [list [lindex $words 0] $word]
                break
            }
        }
    }
    return $devices
}

# Return the devices whose mismatch every session prints, to show that they drew alike:
# the first and last MOS of the OTA, the clock comparator and the data latch. Names are
# taken from the netlist, because an extracted block numbers its devices afresh.
proc trim::probes {netlist} {
    set probes {}
    foreach {path cell} {xtx.xota sorli_ota xrx.xcmp sorli_clkcmp xrx.xlat sorli_latch} {
        set devices [mos_devices $netlist $cell]
        if {[llength $devices] == 0} {
            error "$netlist holds no MOS device in $cell"
        }
        if {[llength $devices] > 1} {
            set devices [list [lindex $devices 0] [lindex $devices end]]
        }
        foreach device $devices {
            lassign $device name model
            lappend probes "@n.$path.$name.n$model\[delvto\]"
        }
    }
    return $probes
}

# Return the deck lines shared by every session: models, cells, link and bench clock
proc trim::deck_head {title vdd} {
    variable period
    set edge 2e-9
    set high [format %.6g [expr {$period / 2.0 - $edge}]]
    set delay [format %.6g [expr {$period / 2.0 - $edge / 2.0}]]
    return "[deck_models $title [file join $::root benches link_setup.inc]]
* bench clock, falling at every bit start
VCLK clk_src 0 PULSE(0 $vdd $delay $edge $edge $high $period)
RTXCLK clk_src txclk 1k
"
}

# Return the models, cells and link setup
proc trim::deck_models {title setup} {
    return "* $title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $::root cells sorli_tx.spice]
.include [file join $::root cells sorli_rx.spice]
.option method=gear reltol=1e-4
.param fast=0
.include $setup
"
}

# Return the control lines that print the probed devices' mismatch
proc trim::probe_lines {probes} {
    set lines {}
    foreach probe $probes {
        lappend lines "print $probe"
    }
    return [join $lines \n]
}

# Read the probed mismatch from a session's log
proc trim::read_probes {log probes} {
    set values {}
    foreach probe $probes {
        set pattern "^[string map {. \\. [ \\[ ] \\]} $probe] = (\\S+)$"
        if {![regexp -line $pattern $log -> value]} {
            error "the session printed no mismatch for $probe"
        }
        lappend values $value
    }
    return $values
}

# Write the engine session: the trim engine in Icarus drives the link's pins
proc trim::write_engine_deck {path vvp vdd probes} {
    variable engine_stop
    set channel [open $path w]
    puts $channel [deck_head "SORLI trim engine" $vdd]
    puts $channel "* trim engine in Icarus, held in reset over two clock edges, then started
* The bridge has one threshold: a band between two would pass each falling clock edge
* through an unknown state, and Icarus would count it as two negative edges.
VRST rst_src 0 PWL(0 0 1.2u 0 1.202u $vdd)
VSTART start_src 0 PWL(0 0 1.7u 0 1.702u $vdd)
.model trim_engine d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]
.model to_digital adc_bridge(in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}])
.model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=2n t_fall=2n)
aclock \[clk_src rst_src start_src rxd\] \[dclk drst dstart drxd\] to_digital
aengine \[dclk drst dstart drxd\] \[den dc2 dc1 dc0 dtxd df2 df1 df0 ddone dfail\] trim_engine
aout \[den dc2 dc1 dc0 dtxd df2 df1 df0 ddone dfail\] \[eng_en eng_c2 eng_c1 eng_c0 eng_txd f2 f1 f0 done fail\] to_analog

* engine outputs into the macro pins
RENE eng_en en 1k
RTXDE eng_txd txd 1k
RC0E eng_c0 c0 10k
RC1E eng_c1 c1 10k
RC2E eng_c2 c2 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)

* run the engine until it raises done
stop when v(done) > [expr {0.9 * $vdd}]
tran 2n [format %.6g $engine_stop] 0 5n
wrdata engine.dat v(done) v(fail) v(f2) v(f1) v(f0) v(vdd)
[probe_lines $probes]
.endc
.end"
    close $channel
}

# Write the per-code session: plain sources drive the same link at codes 0 to highest
proc trim::write_reference_deck {path vdd highest probes} {
    variable period
    variable enable
    variable wait
    variable bits
    set edge 2e-9
    set stop [format %.6g [expr {$enable + $wait + ($bits + 2) * $period}]]

    # TXD carries the PRBS5 burst from 3 us after EN
    set txd [pattern::pwl VTXDR ref_txd [expr {$enable + $wait}] $period [pattern::prbs5 $bits] $vdd]

    set channel [open $path w]
    puts $channel [deck_head "SORLI per-code runs" $vdd]
    puts $channel "* plain sources into the macro pins
VENR ref_en 0 PWL(0 0 [format %.6g $enable] 0 [format %.6g [expr {$enable + $edge}]] $vdd)
$txd
VC0R ref_c0 0 0
VC1R ref_c1 0 0
VC2R ref_c2 0 0
RENR ref_en en 1k
RTXDR ref_txd txd 1k
RC0R ref_c0 c0 10k
RC1R ref_c1 c1 10k
RC2R ref_c2 c2 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxclk) v(rxd) v(vdd)
[probe_lines $probes]"
    for {set code 0} {$code <= $highest} {incr code} {
        puts $channel "
* per-code run at code $code
alter VC0R dc = [expr {($code & 1) ? $vdd : 0}]
alter VC1R dc = [expr {($code & 2) ? $vdd : 0}]
alter VC2R dc = [expr {($code & 4) ? $vdd : 0}]
tran 2n $stop 0 5n
wrdata reference_$code.dat v(rxclk) v(rxd) v(vdd)"
    }
    puts $channel ".endc\n.end"
    close $channel
}

# Receiver offset run: the link setup with the receiver's pins cut from the lines and
# driven from the bench. Only sources change, so the devices draw as in the other sessions.
namespace eval trim {
    variable triangle_start 2.5e-6
    variable triangle_ramp 3e-6
    variable ramp_start 9e-6
    variable ramp_time 12e-6
    variable ramp_span 0.06
    variable clock_period 250e-9
    variable offset_stop 21.2e-6
}

# Write the link setup with the receiver on the bench nets clkm and datm
proc trim::write_offset_setup {path} {
    set channel [open [file join $::root benches link_setup.inc]]
    set text [read $channel]
    close $channel
    set count [regsub -line {^(XRX \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) clkr datr } $text {\1 clkm datm } text]
    if {$count != 1} {
        error "the link setup has no receiver on clkr and datr"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the offset session: a triangle on the clock pin, then a 4 MHz clock with a slow
# ramp on the data pin, both about V_TH at code 5
proc trim::write_offset_deck {path vdd probes} {
    variable enable
    variable triangle_start
    variable triangle_ramp
    variable ramp_start
    variable ramp_time
    variable ramp_span
    variable offset_stop
    set edge 2e-9
    set vth 0.075
    set low [expr {$vth - 0.04}]
    set high [expr {$vth + 0.04}]
    set peak [expr {$triangle_start + $triangle_ramp}]
    set valley [expr {$peak + $triangle_ramp}]
    variable clock_period
    set cycles [expr {int(($offset_stop - $ramp_start) / $clock_period)}]
    set clock {}
    for {set i 0} {$i < $cycles} {incr i} { lappend clock 1 0 }
    set ramp_end [expr {$ramp_start + $ramp_time}]

    set setup [file join [file dirname $path] offset_setup.inc]
    write_offset_setup $setup
    set channel [open $path w]
    puts $channel [deck_models "SORLI receiver offsets" $setup]
    puts $channel "* plain sources, code 5, TXCLK and TXD low to keep the lines still
VTXCLKO off_txclk 0 0
RTXCLKO off_txclk txclk 1k
VENO off_en 0 PWL(0 0 [format %.6g $enable] 0 [format %.6g [expr {$enable + $edge}]] $vdd)
RENO off_en en 1k
VTXDO off_txd 0 0
RTXDO off_txd txd 1k
VC0O off_c0 0 $vdd
VC2O off_c2 0 $vdd
RC0O off_c0 c0 10k
RC1O 0 c1 10k
RC2O off_c2 c2 10k

* clock pin: the triangle, then 0 to 150 mV at 4 MHz in series with it
VTRI clock_sum clock_bits PWL(0 0 [format %.6g $triangle_start] 0 [format %.6g [expr {$triangle_start + $edge}]] $low
+ [format %.6g $peak] $high [format %.6g $valley] $low [format %.6g [expr {$valley + $edge}]] 0)
[pattern::pwl VCLKO clock_bits $ramp_start [expr {$clock_period / 2}] $clock 0.15]
RCLKM clock_sum clkm 1k
CCLKM clkm 0 2p

* data pin: a slow ramp through V_TH while the clock runs
VDATO data_src 0 PWL(0 0 [format %.6g $valley] 0 [format %.6g [expr {$valley + $edge}]] [expr {$vth - $ramp_span / 2}]
+ [format %.6g $ramp_start] [expr {$vth - $ramp_span / 2}] [format %.6g $ramp_end] [expr {$vth + $ramp_span / 2}])
RDATM data_src datm 1k
CDATM datm 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkm) v(datm) v(xrx.vth) v(rxclk) v(rxd) v(vdd)
tran 2n [format %.6g $offset_stop] 0 5n
wrdata offset.dat v(clkm) v(datm) v(xrx.vth) v(rxclk) v(rxd) v(vdd)
[probe_lines $probes]
.endc
.end"
    close $channel
}

# Read an offset record under short names
proc trim::read_offset_wave {path} {
    set wave [score::read_wave $path {v(clkm) v(datm) v(xrx.vth) v(rxclk) v(rxd) v(vdd)}]
    foreach {name long} {clkm v(clkm) datm v(datm) vth v(xrx.vth) rxclk v(rxclk) rxd v(rxd) vdd v(vdd)} {
        dict set wave $name [dict get $wave $long]
    }
    return $wave
}

# Return the clock comparator's offset in mV: the middle of its rising and falling trip
# points on the triangle, each taken as the clock pin against V_TH
proc trim::clock_offset {wave start stop} {
    set times [dict get $wave time]
    set threshold [expr {[lindex [dict get $wave vdd] 0] / 2.0}]
    set clock [dict get $wave rxclk]
    set trips {}
    foreach values [list $clock [lmap value $clock {expr {-$value}}]] level [list $threshold [expr {-$threshold}]] {
        set inside {}
        foreach time [score::rising_edges $times $values $level] {
            if {$time >= $start && $time <= $stop} { lappend inside $time }
        }
        if {[llength $inside] != 1} {
            error "the received clock crossed [llength $inside] times one way on the triangle, not once"
        }
        set time [lindex $inside 0]
        lappend trips [expr {[score::value_at $times [dict get $wave clkm] $time] - [score::value_at $times [dict get $wave vth] $time]}]
    }
    return [expr {1000.0 * ([lindex $trips 0] + [lindex $trips 1]) / 2.0}]
}

# Return the data latch's offset in mV: the middle between the last decision of 0 and the
# decision of 1 after it, each taken as the data pin against V_TH at the clock edge
proc trim::latch_offset {wave start} {
    set times [dict get $wave time]
    set threshold [expr {[lindex [dict get $wave vdd] 0] / 2.0}]
    set inputs {}
    set decisions {}
    foreach edge [score::rising_edges $times [dict get $wave rxclk] $threshold] {
        if {$edge < $start || $edge + 100e-9 > [lindex $times end]} continue
        lappend inputs [expr {[score::value_at $times [dict get $wave datm] $edge] - [score::value_at $times [dict get $wave vth] $edge]}]
        lappend decisions [expr {[score::value_at $times [dict get $wave rxd] [expr {$edge + 100e-9}]] >= $threshold}]
    }
    set last_low [lindex [lsearch -all -exact $decisions 0] end]
    if {$last_low eq "" || $last_low == [llength $decisions] - 1} {
        error "the data latch never decided 1 after a 0 on the ramp"
    }
    set below [lindex $inputs $last_low]
    set above [lindex $inputs [expr {$last_low + 1}]]
    return [expr {1000.0 * ($below + $above) / 2.0}]
}

# Return the larger magnitude of two offsets
proc trim::largest {first second} {
    return [expr {max(abs($first), abs($second))}]
}

# Run a deck in ngspice from its own folder and return its log, failing on any error
proc trim::run_ngspice {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed, see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "ngspice reported: $line"
    }
    return $text
}

# Run the link bench at one code, with this run's models and cells
proc trim::run_link {dir code} {
    set channel [open [file join $::root benches link.sp]]
    set text [read $channel]
    close $channel
    set lines [list "* SORLI link at the trimmed code" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange [split $text \n] 1 end] {
        if {[string match ".include cells/*" $line]} continue
        if {[string match ".param code=*" $line]} { set line ".param code=$code" }
        lappend lines [string map [list {$ROOT} $::root] $line]
    }
    set folder [file join $dir link]
    file mkdir $folder
    set deck [file join $folder link.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set log [run_ngspice $deck [file join $folder run.log]]
    if {![regexp -line {^energy_pj = (\S+)$} $log -> energy] || ![string is double -strict $energy]} {
        error "the link run printed no energy_pj"
    }
    return [list $energy [file join $folder link.dat]]
}

# Read the code that a typical trim run fused for one mismatch sample
proc trim::fused_code {folder seed} {
    set log [file join $folder typ_sample_$seed command.log]
    if {![file readable $log]} {
        error "no trim run of sample $seed in $folder"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^trim_code = ([0-7])$} $text -> code] || ![regexp -line {^trim_fail = ([01])$} $text -> fail]} {
        error "$log holds no fused code"
    }
    return [list $code $fail]
}

# Run the link at the code that the engine fused for this sample at typical
proc trim::fused {dir folder} {
    if {![info exists ::env(SIGNOFF_SEED)]} { error "SIGNOFF_SEED is not set" }
    lassign [fused_code [file join $::root $folder] $::env(SIGNOFF_SEED)] code fail
    puts "fused_code = $code"
    puts "fused_fail = $fail"
    puts "trim: running the link at code $code"
    lassign [run_link $dir $code] energy record
    set result [score::link_file $record [file join $::root benches link_pattern.inc]]
    puts "errors = [dict get $result errors]"
    puts "wake_us = [dict get $result wake_us]"
    puts "energy_pj = $energy"
}

proc trim::main {{mode {}} {folder {}}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    variable period
    if {$mode eq "fused"} {
        return [fused $dir $folder]
    }

    # build the engine for this clock period
    set vvp [file join $dir sorli_trim.vvp]
    if {$vvp ne [string tolower $vvp]} {
        # ngspice lowers the case of a .model string, so d_cosim would look for another file
        error "the run folder $dir must be in lower case for the engine's co-simulation"
    }
    set ns [expr {int(round($period * 1e9))}]
    puts "trim: compiling the engine for a $ns ns clock"
    exec iverilog -g2012 -Psorli_trim.CLK_PERIOD_NS=$ns -o $vvp [file join $::root rtl sorli_trim.sv]

    # run the engine against the link
    foreach old [glob -nocomplain -directory $dir reference_*.dat engine.dat offset.dat] { file delete $old }
    set probes [probes $::env(SIGNOFF_NETLIST)]
    set engine_deck [file join $dir engine.sp]
    write_engine_deck $engine_deck $vvp $vdd $probes
    puts "trim: running the engine"
    set engine_log [run_ngspice $engine_deck [file join $dir engine.log]]
    lassign [engine_result [file join $dir engine.dat]] fuse fail
    puts "trim_code = $fuse"
    puts "trim_fail = $fail"

    # run the link at the trimmed code
    if {$mode eq "energy"} {
        puts "trim: running the link at code $fuse"
        lassign [run_link $dir $fuse] energy record
        set result [score::link_file $record [file join $::root benches link_pattern.inc]]
        puts "energy_pj = $energy"
        puts "errors = [dict get $result errors]"
        return
    }

    # run the per-code references up to the engine's choice, with the same mismatch draw
    set highest [highest_code $fuse $fail]
    set reference_deck [file join $dir reference.sp]
    write_reference_deck $reference_deck $vdd $highest $probes
    puts "trim: running the per-code runs from code 0 to $highest"
    set reference_log [run_ngspice $reference_deck [file join $dir reference.log]]
    set drawn [read_probes $engine_log $probes]
    if {[read_probes $reference_log $probes] ne $drawn} {
        error "the engine and per-code sessions drew different mismatch"
    }

    # measure this sample's receiver offsets in a session of their own
    variable triangle_start
    variable triangle_ramp
    variable ramp_start
    set offset_deck [file join $dir offset.sp]
    write_offset_deck $offset_deck $vdd $probes
    puts "trim: measuring the receiver offsets"
    set offset_log [run_ngspice $offset_deck [file join $dir offset.log]]
    if {[read_probes $offset_log $probes] ne $drawn} {
        error "the engine and offset sessions drew different mismatch"
    }
    set wave [read_offset_wave [file join $dir offset.dat]]
    set clock [clock_offset $wave $triangle_start [expr {$triangle_start + 2 * $triangle_ramp}]]
    set latch [latch_offset $wave $ramp_start]
    puts "clock_offset_mv = [format %.2f $clock]"
    puts "latch_offset_mv = [format %.2f $latch]"
    puts "receiver_offset_mv = [format %.2f [largest $clock $latch]]"

    # score the references
    set verdicts [verdicts $highest [list trim::reference_verdict $dir]]
    set want [expected $verdicts]
    puts "reference_code = [expr {$want eq {} ? -1 : [lindex $want 0]}]"
    puts "code_error = [code_error $fuse $fail $verdicts]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main {*}$argv} message]} {
        puts stderr "trim_bench: $message"
        exit 1
    }
}
