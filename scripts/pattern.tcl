# Link test pattern

namespace eval pattern {}

# Return n bits of a Fibonacci LFSR from the all-ones state; the new bit is the
# XOR of the two state bits at high and low
proc pattern::lfsr {width high low n} {
    set mask [expr {(1 << $width) - 1}]
    set state $mask
    set bits {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {(($state >> $high) ^ ($state >> $low)) & 1}]
        lappend bits $bit
        set state [expr {(($state << 1) | $bit) & $mask}]
    }
    return $bits
}

# Return n bits of PRBS7 (x^7 + x^6 + 1)
proc pattern::prbs7 {n} {
    return [lfsr 7 6 5 $n]
}

# Return the lead-in, alternating from 0 so that its last bit is a 1
proc pattern::lead_in {n} {
    set bits {}
    for {set i 0} {$i < $n} {incr i} {
        lappend bits [expr {$i % 2}]
    }
    return $bits
}

# Return the whole burst: lead-in bits for lead seconds, then the PRBS7 bits
proc pattern::burst {period lead count} {
    set nlead [expr {int(round($lead / $period))}]
    return [concat [lead_in $nlead] [prbs7 $count]]
}

# Return n bits of PRBS5 (x^5 + x^3 + 1), as the trim engine sends them
proc pattern::prbs5 {n} {
    return [lfsr 5 4 2 $n]
}

# Return a PWL voltage source that carries bits from start, one per period, each
# launched 5 ns after its bit start with 2 ns edges, swinging from 0 to high
proc pattern::pwl {name node start period bits high} {
    set edge 2e-9
    set launch 5e-9
    set source "$name $node 0 PWL(0 0"
    set level 0
    set index 0
    foreach bit $bits {
        if {$bit != $level} {
            set at [format %.6g [expr {$start + $index * $period + $launch}]]
            append source "\n+ $at [expr {$level ? $high : 0}] [format %.6g [expr {$at + $edge}]] [expr {$bit ? $high : 0}]"
            set level $bit
        }
        incr index
    }
    return "$source)"
}
