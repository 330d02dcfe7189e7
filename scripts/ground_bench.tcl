# Ground offset between the two halves

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_bench.tcl]

namespace eval ground {
    # receiver ground against the transmitter's, in volts, tried with each sign
    variable offsets {1 0.010 2 0.020 5 0.050}
}

# Write the link setup with the receiver, its supply, reference, IBIAS sink, pins and loads
# on a ground of its own, gndr, which VGNDR sets against the transmitter's
proc ground::write_setup {from to} {
    if {![file readable $from]} {
        error "cannot read $from"
    }
    set channel [open $from]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} {
        {^VDDR vddr 0 }          {VDDR vddr gndr }
        {^VREFR vrefr_src 0 }    {VREFR vrefr_src gndr }
        {^XMR2 nset2 nset2 0 0 } {XMR2 nset2 nset2 gndr gndr }
        {^XMS2 ibr nset2 0 0 }   {XMS2 ibr nset2 gndr gndr }
        {^CCKP clkr 0 }          {CCKP clkr gndr }
        {^CDTP datr 0 }          {CDTP datr gndr }
        {^(XRX vddr) 0 }         {\1 gndr }
        {^CLRXCLK rxclk 0 }      {CLRXCLK rxclk gndr }
        {^CLRXD rxd 0 }          {CLRXD rxd gndr }
    } {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "$from has no single line for $pattern"
        }
    }
    append text "\n* receiver ground\nVGNDR gndr 0 0\n"
    set channel [open $to w]
    puts -nonewline $channel $text
    close $channel
}

# Write one session: the PRBS5 burst at each code with the receiver ground at each offset
proc ground::write_deck {path setup vdd runs} {
    set edge 2e-9
    set enable $trim::enable
    set start [expr {$enable + $trim::wait}]
    set stop [format %.6g [expr {$start + ($trim::bits + 2) * $trim::period}]]
    set txd [pattern::pwl VTXDG gnd_txd $start $trim::period [pattern::prbs5 $trim::bits] $vdd]
    set high [format %.6g [expr {$trim::period / 2.0 - $edge}]]
    set delay [format %.6g [expr {$trim::period / 2.0 - $edge / 2.0}]]

    set channel [open $path w]
    puts $channel [trim::deck_models "SORLI ground offset runs" $setup]
    puts $channel "* bench clock, enable, data and code pins
VCLK clk_src 0 PULSE(0 $vdd $delay $edge $edge $high $trim::period)
RTXCLK clk_src txclk 1k
VENG gnd_en 0 PWL(0 0 [format %.6g $enable] 0 [format %.6g [expr {$enable + $edge}]] $vdd)
RENG gnd_en en 1k
$txd
RTXDG gnd_txd txd 1k
VC0G gnd_c0 0 0
VC1G gnd_c1 0 0
VC2G gnd_c2 0 0
RC0G gnd_c0 c0 10k
RC1G gnd_c1 c1 10k
RC2G gnd_c2 c2 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxclk) v(rxd) v(vdd)"
    foreach run $runs {
        lassign $run code offset name
        puts $channel "
* code $code, receiver ground at [format %+.1f [expr {$offset * 1e3}]] mV
alter VC0G dc = [expr {($code & 1) ? $vdd : 0}]
alter VC1G dc = [expr {($code & 2) ? $vdd : 0}]
alter VC2G dc = [expr {($code & 4) ? $vdd : 0}]
alter VGNDR dc = $offset
tran 2n $stop 0 5n
wrdata $name.dat v(rxclk) v(rxd) v(vdd)"
    }
    puts $channel ".endc\n.end"
    close $channel
}

# Count the wrong bits of one run's PRBS5 burst
proc ground::wrong_bits {path} {
    set wave [score::read_link_wave $path]
    set first [expr {int(round($trim::wait / $trim::period))}]
    lassign [score::judge $wave $trim::period $trim::enable [pattern::prbs5 $trim::bits] $first] wrong
    return [tcl::mathop::+ {*}$wrong]
}

proc ground::main {} {
    variable offsets
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    # list the runs, each code with the receiver ground above and below
    set runs {}
    dict for {code offset} $offsets {
        foreach sign {1 -1} word {up down} {
            lappend runs [list $code [expr {$sign * $offset}] ground_${code}_$word]
        }
    }

    # run them in one session
    set setup [file join $dir ground_setup.inc]
    write_setup [file join $::root benches link_setup.inc] $setup
    set deck [file join $dir ground.sp]
    write_deck $deck $setup $vdd $runs
    puts "ground: running [llength $runs] bursts"
    trim::run_ngspice $deck [file join $dir ground.log]

    # score every burst
    foreach run $runs {
        lassign $run code offset name
        set path [file join $dir $name.dat]
        if {![file exists $path]} {
            error "the session wrote no $name.dat"
        }
        set wrong [wrong_bits $path]
        puts "ground: code $code, receiver ground at [format %+.1f [expr {$offset * 1e3}]] mV, $wrong of $trim::bits bits wrong"
        puts "${name}_errors = $wrong"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ground::main} message]} {
        puts stderr "ground_bench: $message"
        exit 1
    }
}
