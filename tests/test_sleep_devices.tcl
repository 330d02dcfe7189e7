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
check "small listing block supplies" {[near [dict get $supply sorli_clkcmp] 12.25] && [near [dict get $supply sorli_latch] 3.5]}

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
check "missing block supply fails" {[catch {sleep::read_supply "supply_na = 3\nsupply_na.sorli_latch = 1"}]}
check "garbled supply fails" {[catch {sleep::read_supply "supply_na = 3.x\nsupply_na.sorli_clkcmp = 1\nsupply_na.sorli_latch = 1"}]}
check "supply printed twice fails" {[catch {sleep::read_supply "supply_na = 3\nsupply_na = 3\nsupply_na.sorli_clkcmp = 1\nsupply_na.sorli_latch = 1"}]}

# Turn a deck into an operating point
set deck [sleep::op_deck [sleep_case sleep_deck.sp]]
check "deck loses its transient" {![regexp -line {^\.tran} $deck] && ![regexp {\nrun\n} $deck]}
check "deck lists the devices" {[regexp {\nop\nshow n : ids\n} $deck] && [regexp {i\(VDDT\) \+ i\(VDDR\)} $deck]}
check "deck keeps its parameters and end" {[regexp {\.param vdd=1\.2\n\.control} $deck] && [regexp {\.endc\n\.end\n*$} $deck]}
check "deck feeds each drawn block on its own" {[regexp {\nVSUPPLY_SORLI_CLKCMP VDD VDD_sorli_clkcmp 0\nXCMP A B C VSS EN VDD_sorli_clkcmp VSS sorli_clkcmp\n} $deck]}
check "deck prints each drawn block's supply" {[regexp {i\(v\.xrx\.vsupply_sorli_latch\)} $deck] && [regexp {supply_na\.sorli_latch = } $deck]}
check "deck without a drawn block fails" {[catch {sleep::op_deck [string map {sorli_latch\n other\n} [sleep_case sleep_deck.sp]]}]}
check "deck without a transient fails" {[catch {sleep::op_deck [string map {.tran *tran} [sleep_case sleep_deck.sp]]}]}
check "deck without an end fails" {[catch {sleep::op_deck [string map {.end\n *end\n} [sleep_case sleep_deck.sp]]}]}
