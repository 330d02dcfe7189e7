# Ground offset bench tests

source [file join $root scripts ground_bench.tcl]
set work [file join [pwd] build tests]
file mkdir $work

# Move every receiver node of the real link setup onto its own ground
set moved [file join $work ground_setup.inc]
ground::write_setup [file join $root benches link_setup.inc] $moved
set channel [open $moved]
set text [read $channel]
close $channel
check "receiver on its own ground" {[regexp -line {^XRX vddr gndr } $text]}
check "receiver supply on its own ground" {[regexp -line {^VDDR vddr gndr } $text]}
check "receiver sink on its own ground" {[regexp -line {^XMS2 ibr nset2 gndr gndr } $text]}
check "transmitter stays on ground" {[regexp -line {^XTX vddt 0 } $text]}
check "ground source added" {[regexp -line {^VGNDR gndr 0 0$} $text]}

# Refuse a setup that lacks a receiver line, and a missing one
check "partial setup fails" {[catch {ground::write_setup [file join $root tests cases ground_setup_partial.inc] $moved}]}
check "missing setup fails" {[catch {ground::write_setup [file join $root tests cases no_such_setup.inc] $moved}]}
