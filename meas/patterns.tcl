# Schedules and data patterns of the BAUM macro benches, shared by the stimulus and the read-back check

# cycle 0 holds reset and cycle 1 is the idle clock that sets the mode
namespace eval patterns {
    variable first_cycle 2
}

# Checkerboard: bit b of word w is (w + b) mod 2, so word 0 is 0xAAAA and word 1 is 0x5555; phase 1 is the inverse.
proc patterns::checker_word {addr phase} {
    set w 0
    for {set b 0} {$b < 16} {incr b} {
        if {(($addr + $b) % 2) ^ $phase} { set w [expr {$w | (1 << $b)}] }
    }
    return $w
}

# Each word holds its own address and that address's complement, twice: {~a, a, ~a, a} from bit 15 down, so that no
# two words are equal and every address bit decides some data bit (the second review's case 2).
proc patterns::address_word {addr} {
    set n [expr {(~$addr) & 0xF}]
    return [expr {($n << 12) | ($addr << 8) | ($n << 4) | $addr}]
}

# A schedule: a list of {op addr data}, one a cycle from the first access on. op is W (write), R (read), I (idle clock,
# ce = 0) or S (clock stopped for the cycle, ce = 0).
proc patterns::schedule {name} {
    set ops {}
    switch -- $name {
        checker {
            # The pattern rows: checkerboard to all 16 words, read all, the inverse, read all (64 accesses).
            foreach phase {0 1} {
                for {set a 0} {$a < 16} {incr a} { lappend ops [list W $a [checker_word $a $phase]] }
                for {set a 0} {$a < 16} {incr a} { lappend ops [list R $a 0] }
            }
        }
        address {
            # Every word its own address and complement, all 16 written first, then all 16 read.
            for {set a 0} {$a < 16} {incr a} { lappend ops [list W $a [address_word $a]] }
            for {set a 0} {$a < 16} {incr a} { lappend ops [list R $a 0] }
        }
        access {
            # The farthest word (15), preset to 0: read; all ones, read (every q rises); 0, read (every q falls).
            lappend ops [list R 15 0]
            foreach d {0xFFFF 0x0000} { lappend ops [list W 15 $d] [list R 15 0] }
            lappend ops [list I 0 0]
        }
        standby {
            # All zeros, all ones, then the checkerboard in every word, each followed by three cycles with the clock
            # stopped, in which the deck takes the mean supply current.
            foreach fill {zeros ones checker} {
                for {set a 0} {$a < 16} {incr a} {
                    set d [dict get [dict create zeros 0 ones 0xFFFF checker [checker_word $a 0]] $fill]
                    lappend ops [list W $a $d]
                }
                lappend ops [list S 0 0] [list S 0 0] [list S 0 0]
            }
        }
        energy {
            # Word 0 all zeros and word 15 all ones; read 0 (every q to 0), read 15 (every bitline discharges and every
            # q rises: the measured read), then two idle clocks for the leakage.
            lappend ops [list W 0 0] [list W 15 0xFFFF] [list R 0 0] [list R 15 0] [list I 0 0] [list I 0 0]
        }
        default { error "unknown schedule '$name' (checker, address, access, standby, energy)" }
    }
    return $ops
}

# The words that a schedule's deck presets with .ic before the first access, as {addr word ...}. The access benches
# measure reads, not the write before the first one, so their word starts stored.
proc patterns::preset {name} {
    switch -- $name {
        access { return {15 0x0000} }
        default { return {} }
    }
}

# The reads of a schedule, in order, as {cycle addr expected_word}: a memory model replays the presets and writes.
proc patterns::reads {name} {
    variable first_cycle
    set memory [dict create]
    foreach {addr word} [preset $name] { dict set memory $addr [expr {$word}] }
    set out {}
    set cycle $first_cycle
    foreach op [schedule $name] {
        lassign $op kind addr data
        switch -- $kind {
            W { dict set memory $addr [expr {$data}] }
            R {
                if {![dict exists $memory $addr]} { error "schedule $name reads address $addr before writing it" }
                lappend out [list $cycle $addr [dict get $memory $addr]]
            }
        }
        incr cycle
    }
    return $out
}
