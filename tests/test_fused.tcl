# Fused code reader tests

source [file join $root scripts trim_bench.tcl]
set folder [file join $root tests cases fused]

# Read the fused code and fail flag of a sample
check "fused code of a passing sample" {[trim::fused_code $folder 1] eq {2 0}}
check "fused code of a failing sample" {[trim::fused_code $folder 2] eq {7 1}}

# Refuse a run with no code, a code out of range and a missing run
check "sample without a code fails" {[catch {trim::fused_code $folder 3}]}
check "code out of range fails" {[catch {trim::fused_code $folder 4}]}
check "missing sample fails" {[catch {trim::fused_code $folder 5}]}
