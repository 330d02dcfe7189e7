# CI tool check tests

namespace eval ci {
    variable tools {make tclsh iverilog vvp patch python3 netgen magic openroad yosys signoff ngspice}
    variable helpers {bash mktemp rm cat awk timeout}
    variable script [file join $::root .ci check_tools]
}

# Return the real path of a command on this machine's PATH
proc ci::real_path {tool} {
    if {$tool eq "python3"} {
        # a version manager's shim would look for its own tools on the short PATH
        return [exec python3 -c {import sys; print(sys.executable)}]
    }
    set found [auto_execok $tool]
    if {$found eq ""} {
        error "$tool is not on this machine's PATH"
    }
    return [lindex $found 0]
}

# Fill a folder with links to every tool and helper but the hidden ones
proc ci::make_bin {dir hidden} {
    variable tools
    variable helpers
    file delete -force $dir
    file mkdir $dir
    foreach tool [concat $tools $helpers] {
        if {$tool in $hidden} continue
        file link -symbolic [file join $dir $tool] [real_path $tool]
    }
}

# Write a stand-in ngspice that prints a version line and fails every deck
proc ci::fake_ngspice {dir version} {
    set path [file join $dir ngspice]
    file delete $path
    set channel [open $path w]
    puts $channel "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo '** ngspice-$version : Circuit level simulation program'; exit 0; fi\nexit 1"
    close $channel
    file attributes $path -permissions 0755
}

# Run the checks with a PATH and variables, and return the exit status and the output
proc ci::run_checks {bin {settings {}}} {
    variable script
    set command [list env PATH=$bin {*}$settings [real_path bash] $script]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

set work [file join [pwd] build tests ci]
file mkdir $work
set bin [file join $work bin]

# Pass with every tool there
puts "test_ci_checks: every tool"
ci::make_bin $bin {}
lassign [ci::run_checks $bin] status output
check "checks pass with every tool" {$status == 0 && [string match "*ci: every tool is there*" $output]}

# Fail early on each hidden tool
puts "test_ci_checks: hidden tools"
foreach tool $ci::tools {
    ci::make_bin $bin [list $tool]
    lassign [ci::run_checks $bin] status output
    check "a missing $tool fails" {$status != 0 && [string match "*ci: $tool is missing*" $output]}
}

# Fail on an old ngspice and on one without XSPICE
puts "test_ci_checks: wrong ngspice"
ci::make_bin $bin {ngspice}
ci::fake_ngspice $bin 39
lassign [ci::run_checks $bin] status output
check "ngspice 39 fails" {$status != 0 && [string match "*ci: ngspice 45 or newer (found ngspice 39) is missing*" $output]}
ci::fake_ngspice $bin 45
lassign [ci::run_checks $bin] status output
check "ngspice without XSPICE fails" {$status != 0 && [string match "*ci: ngspice's XSPICE code models*is missing*" $output]}

# Fail when the co-simulation does not run: a stand-in iverilog writes an empty program
set path [file join $bin iverilog]
ci::make_bin $bin {iverilog}
set channel [open $path w]
puts $channel "#!/bin/sh\nwhile \[ \$# -gt 0 \]; do if \[ \"\$1\" = -o \]; then : > \"\$2\"; fi; shift; done"
close $channel
file attributes $path -permissions 0755
lassign [ci::run_checks $bin] status output
check "a co-simulation that does not run fails" {$status != 0 && [string match "*ci: the Icarus co-simulation library for d_cosim (ivlng) is missing*" $output]}

# Fail on a missing kit, flow or KLayout module
puts "test_ci_checks: kit, flow and KLayout module"
ci::make_bin $bin {}
set empty [file join $work empty]
file mkdir $empty
lassign [ci::run_checks $bin [list PDK_ROOT=$empty]] status output
check "a missing PDK fails" {$status != 0 && [string match "*ci: the IHP SG13G2 PDK under PDK_ROOT*is missing*" $output]}
lassign [ci::run_checks $bin [list FLOW_HOME=$empty]] status output
check "missing flow scripts fail" {$status != 0 && [string match "*ci: the OpenROAD flow scripts*is missing*" $output]}
lassign [ci::run_checks $bin [list PYTHON_EXE=[file join $empty python3]]] status output
check "a Python without KLayout fails" {$status != 0 && [string match "*ci: KLayout's Python module*is missing*" $output]}
file delete -force $bin
