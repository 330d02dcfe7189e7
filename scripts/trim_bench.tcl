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

# Devices whose mismatch both sessions print, to show that they drew alike
namespace eval trim {
    variable probes {xrx.xcmp.xm1 xrx.xcmp.xm2 xrx.xlat.xinp xrx.xlat.xinn xtx.xota.xm1 xtx.xota.xm2}
}

# Return the deck lines shared by both sessions: models, cells, link and bench clock
proc trim::deck_head {title vdd} {
    variable period
    set edge 2e-9
    set high [format %.6g [expr {$period / 2.0 - $edge}]]
    set delay [format %.6g [expr {$period / 2.0 - $edge / 2.0}]]
    return "* $title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.option method=gear reltol=1e-4
.include [file join $::root benches link_setup.inc]

* bench clock, falling at every bit start
VCLK clk_src 0 PULSE(0 $vdd $delay $edge $edge $high $period)
RTXCLK clk_src txclk 1k
"
}

# Return the control lines that print the probed devices' mismatch
proc trim::probe_lines {} {
    variable probes
    set lines {}
    foreach device $probes {
        lappend lines "print @n.$device.nsg13_lv_pmos\[delvto\]"
    }
    return [join $lines \n]
}

# Read the probed mismatch from a session's log
proc trim::read_probes {log} {
    variable probes
    set values {}
    foreach device $probes {
        set pattern "^@n\\.[string map {. \\.} $device]\\.nsg13_lv_pmos\\\[delvto\\\] = (\\S+)$"
        if {![regexp -line $pattern $log -> value]} {
            error "the session printed no mismatch for $device"
        }
        lappend values $value
    }
    return $values
}

# Write the engine session: the trim engine in Icarus drives the link's pins
proc trim::write_engine_deck {path vvp vdd} {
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
[probe_lines]
.endc
.end"
    close $channel
}

# Write the per-code session: plain sources drive the same link at codes 0 to highest
proc trim::write_reference_deck {path vdd highest} {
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
[probe_lines]"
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

proc trim::main {mode} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    variable period

    # build the engine for this clock period
    set vvp [file join $dir sorli_trim.vvp]
    set ns [expr {int(round($period * 1e9))}]
    puts "trim: compiling the engine for a $ns ns clock"
    exec iverilog -g2012 -Psorli_trim.CLK_PERIOD_NS=$ns -o $vvp [file join $::root rtl sorli_trim.sv]

    # run the engine against the link
    foreach old [glob -nocomplain -directory $dir reference_*.dat engine.dat] { file delete $old }
    set engine_deck [file join $dir engine.sp]
    write_engine_deck $engine_deck $vvp $vdd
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
    set highest [expr {$fail ? 7 : $fuse - 1}]
    set reference_deck [file join $dir reference.sp]
    write_reference_deck $reference_deck $vdd $highest
    puts "trim: running the per-code runs from code 0 to $highest"
    set reference_log [run_ngspice $reference_deck [file join $dir reference.log]]
    if {[read_probes $engine_log] ne [read_probes $reference_log]} {
        error "the engine and per-code sessions drew different mismatch"
    }

    # score the references
    set verdicts {}
    for {set code 0} {$code < 8} {incr code} {
        set path [file join $dir reference_$code.dat]
        if {![file exists $path]} break
        set passes [reference_passes $path]
        puts "trim: code $code [expr {$passes ? {passes} : {fails}}]"
        lappend verdicts $passes
        if {$passes} break
    }
    if {[llength $verdicts] == 0} {
        error "no per-code run was made"
    }
    set want [expected $verdicts]
    puts "reference_code = [expr {$want eq {} ? -1 : [lindex $want 0]}]"
    puts "code_error = [code_error $fuse $fail $verdicts]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main [lindex $argv 0]} message]} {
        puts stderr "trim_bench: $message"
        exit 1
    }
}
