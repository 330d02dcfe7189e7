# Flow report tests

source [file join $root flow run_flow.tcl]

# Return a procedure's result, or failed when it raises an error
proc outcome {args} {
    if {[catch {uplevel 1 $args} result]} {
        return failed
    }
    return $result
}

# Return the path of a case file
proc case {name} { return [file join $::root tests cases $name] }

# Count route violations
puts "flow: route reports"
check "clean route report" {[outcome flow::route_violations [case flow_drc_clean.rpt]] eq 0}
check "three route violations" {[outcome flow::route_violations [case flow_drc_three.rpt]] eq 3}
check "truncated route report fails" {[outcome flow::route_violations [case flow_drc_garbled.rpt]] eq "failed"}
check "missing route report fails" {[outcome flow::route_violations [case flow_drc_none.rpt]] eq "failed"}

# Pick the worst corner for setup and hold, with the worse path first and last
puts "flow: timing reports"
check "setup, slow path first" {[outcome flow::worst_slack [case flow_finish_slow_first.rpt] max] eq {0.52 slow}}
check "hold, fast path last" {[outcome flow::worst_slack [case flow_finish_slow_first.rpt] min] eq {0.17 fast}}
check "setup, slow path last" {[outcome flow::worst_slack [case flow_finish_fast_first.rpt] max] eq {0.52 slow}}
check "hold, fast path first" {[outcome flow::worst_slack [case flow_finish_fast_first.rpt] min] eq {0.17 fast}}
check "violated setup is negative" {[outcome flow::worst_slack [case flow_finish_violated.rpt] max] eq {-0.35 slow}}
check "hold beside a violated setup" {[outcome flow::worst_slack [case flow_finish_violated.rpt] min] eq {0.05 fast}}
check "slack against its verdict fails" {[outcome flow::worst_slack [case flow_finish_wrong_sign.rpt] min] eq "failed"}
check "typical corner fails" {[outcome flow::worst_slack [case flow_finish_typical.rpt] max] eq "failed"}
check "report without checks fails" {[outcome flow::worst_slack [case flow_finish_no_checks.rpt] max] eq "failed"}
check "missing timing report fails" {[outcome flow::worst_slack [case flow_finish_none.rpt] max] eq "failed"}

# Sum the Liberty leakage over the netlist: 510.516 + 2 x 63.0032 + 97.5 pW
puts "flow: leakage"
set cells [outcome flow::netlist_cells [case flow_netlist.v]]
check "netlist cells" {[lsort -stride 2 $cells] eq {sg13g2_dfrbpq_1 1 sg13g2_inv_1 2 sg13g2_nand2_1 1}}
set leakage [outcome flow::leakage_nw $cells [outcome flow::liberty_leakage [case flow_cells.lib]]]
check "leakage in pW" {[string is double -strict $leakage] && abs($leakage - 0.7340224) < 1e-9}
set leakage [outcome flow::leakage_nw $cells [outcome flow::liberty_leakage [case flow_cells_nw.lib]]]
check "leakage in nW" {[string is double -strict $leakage] && abs($leakage - 734.0224) < 1e-6}
check "cell missing from the Liberty fails" {[outcome flow::leakage_nw [outcome flow::netlist_cells [case flow_netlist_unknown.v]] [outcome flow::liberty_leakage [case flow_cells.lib]]] eq "failed"}
check "garbled netlist fails" {[outcome flow::netlist_cells [case flow_netlist_garbled.v]] eq "failed"}
check "garbled Liberty fails" {[outcome flow::liberty_leakage [case flow_cells_garbled.lib]] eq "failed"}
check "missing Liberty fails" {[outcome flow::liberty_leakage [case flow_cells_none.lib]] eq "failed"}

# Read the flow's variables
puts "flow: make variables"
set output "REPORTS_DIR: /run/reports/ihp-sg13g2/sorli_trim/base\nTYP_LIB_FILES: /lib/typ.lib \n"
check "typical Liberty" {[outcome flow::make_variable $output TYP_LIB_FILES] eq "/lib/typ.lib"}
check "missing variable fails" {[outcome flow::make_variable $output RESULTS_DIR] eq "failed"}
