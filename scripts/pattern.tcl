# Link test pattern

namespace eval pattern {}

# Return n bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state
proc pattern::prbs7 {n} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        lappend bits $bit
        set state [expr {(($state << 1) | $bit) & 0x7f}]
    }
    return $bits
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

# Return n bits of PRBS5 (x^5 + x^3 + 1) from the all-ones state, as the trim engine sends them
proc pattern::prbs5 {n} {
    set state 0x1f
    set bits {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {(($state >> 4) ^ ($state >> 2)) & 1}]
        lappend bits $bit
        set state [expr {(($state << 1) | $bit) & 0x1f}]
    }
    return $bits
}
