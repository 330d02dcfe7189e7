# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

# Check one result and report it
proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "running [file tail $test]"
    if {[catch {source $test} message]} {
        incr failed
        puts "FAIL [file tail $test]: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
