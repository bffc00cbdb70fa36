# Tests of the write-trip finder (meas/flip.tcl).
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas flip.tcl]

# A file typed out here: the bitline falls from 1.25 V at 1 ns to 0 V at 101 ns; each node holds 1.25 V and drops
# to 0 V within 1 mV of bitline once the bitline passes its flip point. trips: one flip point (V) a node; a negative one rises
# instead (a swapped edge). drive: the driver's level. head: the header, if not the usual one.
proc trip_file {name trips {drive 0.11} {head ""}} {
    if {$head eq ""} {
        set head {time v(bl) v(vdd) v(dwbl)}
        for {set i 0} {$i < [llength $trips]} {incr i} { lappend head v(q$i) }
    }
    set rows {}
    for {set k 0} {$k <= 1020} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set bl [expr {$t < 1e-9 ? 1.25 : max(0.0, 1.25 * (1 - ($t - 1e-9) / 100e-9))}]
        set row [list $t $bl 1.25 $drive]
        foreach p $trips {
            if {$p >= 0} {
                set v [expr {$bl > $p ? 1.25 : max(0.0, 1.25 - 1.25 * ($p - $bl) / 0.001)}]
            } else {
                set v [expr {$bl > -$p ? 1.25 : 1.3}]
            }
            lappend row $v
        }
        lappend rows $row
    }
    makeFile "[join $head]\n[join $rows \n]" $name
}
proc run {name} { flip::trip [flip::parse $name] }
proc near {x y} { expr {abs($x - $y) < 2e-3} }

test flip-1.0 {known answer: flip points 0.30 and 0.20 V give 0.20 V, 0.16 of 1.25 V, margin (0.20 - 0.11)/1.25} -body {
    set r [run [trip_file f10.txt {0.30 0.20}]]
    list [near [dict get $r wtp_v] 0.20] [near [dict get $r wtp_rel] 0.16] [near [dict get $r drive_low_v] 0.11] \
        [near [dict get $r wtp_margin_rel] 0.072]
} -result {1 1 1 1}

test flip-1.1 {unequal flip points in the other order give the same least} -body {
    set r [run [trip_file f11.txt {0.20 0.30}]]
    near [dict get $r wtp_v] 0.20
} -result 1

test flip-1.2 {a flip point below the driver's level gives a negative margin} -body {
    set r [run [trip_file f12.txt {0.40 0.05}]]
    list [near [dict get $r wtp_v] 0.05] [expr {[dict get $r wtp_margin_rel] < 0}]
} -result {1 1}

test flip-2.0 {a node that rises instead of falling (a swapped edge) never flips: an error} -body {
    run [trip_file f20.txt {0.30 -0.20}]
} -returnCodes error -result {v(q1) never falls through half the supply}

test flip-2.1 {a node that does not start high is refused} -body {
    run [trip_file f21.txt {0.30 2.0}]
} -returnCodes error -result {v(q1) does not start on its stored value}

test flip-2.2 {a bitline that rises (a sweep the wrong way) is refused} -body {
    set f [trip_file f22.txt {0.30}]
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        lset w 1 [expr {1.25 - [lindex $w 1]}]
        lappend out [join $w]
    }
    makeFile [join $out \n] f22r.txt
    run f22r.txt
} -returnCodes error -result {the bitline does not fall}

test flip-3.0 {a missing file, a missing driver column and a garbled row fail} -body {
    set a [catch {run no_such_file.txt}]
    set b [catch {run [trip_file f30.txt {0.3} 0.11 {time v(bl) v(vdd) v(q0)}]} mb]
    makeFile "time v(bl) v(vdd) v(dwbl) v(q0)\n0 1.25 1.25 0.1 1.25\n1e-9 1.2 1.25 x 1.25" f31.txt
    set c [catch {run f31.txt} mc]
    list $a $b $mb $c $mc
} -result {1 1 {the file has no column v(dwbl) (it has: time v(bl) v(vdd) v(q0))} 1 {not a number 'x' in row '1e-9 1.2 1.25 x 1.25'}}

test flip-3.1 {the script prints the four figures and exits 1 on a bad file} -body {
    set f [trip_file f32.txt {0.30 0.20}]
    set out [exec tclsh [file join $here .. meas flip.tcl] $f]
    set code [catch {exec tclsh [file join $here .. meas flip.tcl] no_such_file.txt}]
    list [regexp -all {(wtp_v|wtp_rel|drive_low_v|wtp_margin_rel) = [-0-9.e]+} $out] $code
} -result {4 1}

cleanupTests
