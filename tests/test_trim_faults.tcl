# Trim engine faults against the logic bench

namespace eval faults {
    variable patches {trim_no_step trim_short_burst trim_alternating trim_last_unchecked trim_wrap}
    variable folders {benches model rtl scripts}
}

# Copy what the logic bench reads into a fresh folder
proc faults::copy_project {to} {
    variable folders
    file delete -force $to
    file mkdir $to
    foreach folder $folders {
        file copy [file join $::root $folder] [file join $to $folder]
    }
}

# Run the logic bench in a copy and return its case failures
proc faults::case_failures {copy} {
    set dir [file join $copy build logic]
    file mkdir $dir
    set log [file join $copy logic.log]
    if {[catch {exec env SIGNOFF_DIR=$dir tclsh [file join $copy scripts logic_bench.tcl] >& $log} message]} {
        error "the logic bench stopped, see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^case_failures = (\d+)$} $text -> count]} {
        error "the logic bench printed no case_failures, see $log"
    }
    return $count
}

# Apply one patch to a copy and return the case failures, or -1 when the bench cannot run
proc faults::run {base name} {
    set copy [file join $base $name]
    copy_project $copy
    if {$name ne "clean"} {
        set patch [file join $::root tests faults $name.patch]
        if {[catch {exec patch -p1 --batch --forward --quiet -d $copy -i $patch} message]} {
            puts "test_trim_faults: $name.patch does not apply: $message"
            return -1
        }
    }
    puts "test_trim_faults: running the logic bench on the $name copy"
    flush stdout
    if {[catch {case_failures $copy} count]} {
        puts "test_trim_faults: $count"
        return -1
    }
    puts "test_trim_faults: $name, $count case failures"
    return $count
}

# Run the clean copy and each patched copy in turn, keeping the copies when one is judged wrong
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sorli_trim_faults_[pid]]
set count [faults::run $base clean]
set judged_right [expr {$count == 0}]
check "clean engine passes every logic case" {$count == 0}
foreach name $faults::patches {
    set count [faults::run $base $name]
    if {$count <= 0} { set judged_right 0 }
    check "$name.patch fails the logic cases" {$count > 0}
}
if {$judged_right} {
    file delete -force $base
} else {
    puts "test_trim_faults: copies kept in $base"
}
