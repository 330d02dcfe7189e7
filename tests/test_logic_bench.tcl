# Logic bench result tests

source [file join $root scripts logic_bench.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Read the result lines
set results [logic::read_results [read_case logic_pass.log]]
check "passing run read" {$results eq {cases_run 10 resets_run 5 case_failures 0 unknown_outputs 0}}
set results [logic::read_results [read_case logic_fail.log]]
check "failing run counts" {[dict get $results case_failures] == 2 && [dict get $results unknown_outputs] == 3}
check "garbled count fails" {[catch {logic::read_results [read_case logic_garbled.log]}]}
check "missing count fails" {[catch {logic::read_results [read_case logic_missing.log]}]}
check "run that ended early fails" {[catch {logic::read_results [read_case logic_short.log]}]}
check "count printed twice fails" {[catch {logic::read_results [read_case logic_twice.log]}]}
check "empty output fails" {[catch {logic::read_results ""}]}

# Sum the counts over both periods, in both orders
set first {cases_run 10 resets_run 5 case_failures 2 unknown_outputs 0}
set second {cases_run 10 resets_run 5 case_failures 0 unknown_outputs 5}
check "totals" {[logic::totals [list $first $second]] eq {case_failures 2 unknown_outputs 5}}
check "totals in the other order" {[logic::totals [list $second $first]] eq {case_failures 2 unknown_outputs 5}}

# Fail on a bench that does not compile or stops with an error
set work [file join [pwd] build tests logic]
file mkdir $work
set logic_sources $logic::sources
set logic::sources {tests/cases/logic_broken.sv}
check "compile failure fails" {[catch {logic::compile $work 500}]}
set logic::sources {tests/cases/logic_fatal.sv}
check "fatal run fails" {[catch {logic::run [logic::compile $work 500] 500 {}}]}
set logic::sources $logic_sources
check "missing compiled bench fails" {[catch {logic::run [file join $work none.vvp] 500 {}}]}
