# Sleep leakage listing tests

source [file join $root scripts sleep_devices.tcl]

proc sleep_case {name} {
    return [sleep::read_file [file join $::root tests cases $name]]
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# Read a small listing with a resistor and a PMOS
set rows [sleep::sorted [sleep::read_show [sleep_case sleep_show_small.log]]]
check "small listing has four devices" {[llength $rows] == 4}
check "small listing order" {[lmap row $rows {lindex $row 0}] eq {xtx.xrail.xmf xms1 xrx.xstr.xms xtx.xbias.xcp}}
check "small listing currents" {[near [lindex $rows 0 1] 25.0] && [near [lindex $rows 3 1] 1.5]}
set sums [sleep::sums $rows]
check "small listing sum" {[near [dict get $sums all] 36.5]}
check "small listing halves" {[near [dict get $sums xtx] 26.5] && [near [dict get $sums xrx] 4.0] && [near [dict get $sums bench] 6.0]}
set supply [sleep::read_supply [sleep_case sleep_show_small.log]]
check "small listing supply" {[near [dict get $supply all] 31.5]}
check "small listing block supplies" {[llength [dict get $supply blocks]] == 4 && [near [lindex [dict get $supply blocks] 1 1] 12.25]}
set totals [sleep::block_sums [dict get $supply blocks]]
check "small listing half supplies" {[near [dict get $totals xtx] 14.5] && [near [dict get $totals xrx] 15.5]}
check "small listing drawn blocks" {[near [dict get $totals drawn] 15.75]}

# Sort unequal currents given in both orders
set up [sleep::sorted [sleep::read_show [sleep_case sleep_show_ascending.log]]]
set down [sleep::sorted [sleep::read_show [sleep_case sleep_show_descending.log]]]
check "ascending input sorted" {[lmap row $up {lindex $row 0}] eq {xtx.xota.xm1 xtx.xota.xmt}}
check "descending input sorted" {[lmap row $down {lindex $row 0}] eq {xtx.xota.xm1 xtx.xota.xmt}}
check "sort keeps the currents" {[near [lindex $up 0 1] 5.0] && [near [lindex $down 1 1] 2.0]}

# Fail on missing or garbled listings
check "missing listing fails" {[catch {sleep_case none.log}]}
check "empty listing fails" {[catch {sleep::read_show ""}]}
check "garbled ids fails" {[catch {sleep::read_show [sleep_case sleep_show_garbled.log]}]}
check "short ids row fails" {[catch {sleep::read_show [sleep_case sleep_show_short.log]}]}
check "device row without ids fails" {[catch {sleep::read_show [sleep_case sleep_show_no_ids.log]}]}
check "cut device name fails" {[catch {sleep::read_show [sleep_case sleep_show_cut.log]}]}
check "missing supply fails" {[catch {sleep::read_supply ""}]}
check "missing block supplies fail" {[catch {sleep::read_supply "supply_na = 3"}]}
check "garbled supply fails" {[catch {sleep::read_supply "supply_na = 3.x\nsupply_na.xtx.xota.sorli_ota = 1"}]}
check "garbled block name fails" {[catch {sleep::read_supply "supply_na = 3\nsupply_na_xtx = 1"}]}
check "supply printed twice fails" {[catch {sleep::read_supply "supply_na = 3\nsupply_na = 3\nsupply_na.xtx.xota.sorli_ota = 1"}]}

# Turn a deck into an operating point
set deck [sleep::op_deck [sleep_case sleep_deck.sp]]
check "deck loses its transient" {![regexp -line {^\.tran} $deck] && ![regexp {\nrun\n} $deck]}
check "deck lists the devices" {[regexp {\nop\nshow n : ids\n} $deck] && [regexp {i\(VDDT\) \+ i\(VDDR\)} $deck]}
check "deck keeps its parameters and end" {[regexp {\.param vdd=1\.2\n\.control} $deck] && [regexp {\.endc\n\.end\n*$} $deck]}
check "deck feeds each block on its own" {[regexp {\nVP_XCMP_VDD VDD VDD_xcmp 0\nXCMP A B C VSS EN VDD_xcmp VSS sorli_clkcmp\n} $deck]}
check "deck feeds the string from VREF" {[regexp {\nVP_XSTR_VREF VREF VREF_xstr 0\nXSTR VREF_xstr EN T1 VSS sorli_string\n} $deck]}
check "deck leaves other devices alone" {[regexp {\nC1 VDD VSS 1f\n} $deck]}
check "deck prints each block's supply" {[regexp {i\(v\.xrx\.vp_xlat_vdd\)} $deck] && [regexp {supply_na\.xrx\.xlat\.sorli_latch = } $deck]}
check "deck without a drawn block fails" {[catch {sleep::op_deck [string map {sorli_latch\n other\n} [sleep_case sleep_deck.sp]]}]}
check "deck without a transient fails" {[catch {sleep::op_deck [string map {.tran *tran} [sleep_case sleep_deck.sp]]}]}
check "deck without an end fails" {[catch {sleep::op_deck [string map {.end\n *end\n} [sleep_case sleep_deck.sp]]}]}
