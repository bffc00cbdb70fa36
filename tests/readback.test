# Tests of the read-back check (meas/readback.tcl) and the bench patterns (meas/patterns.tcl).
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas readback.tcl]
proc case {name} { file join $::here cases $name }
proc count {file {period 10e-9} {pattern access}} { readback::count $pattern $period [readback::parse [case $file]] }

test patterns-checker-1.0 {checkerboard word 0 is 0xAAAA, word 1 0x5555, and phase 1 inverts} -body {
    list [format 0x%04X [patterns::checker_word 0 0]] [format 0x%04X [patterns::checker_word 1 0]] \
         [format 0x%04X [patterns::checker_word 0 1]] [format 0x%04X [patterns::checker_word 15 1]]
} -result {0xAAAA 0x5555 0x5555 0xAAAA}

test patterns-address-1.0 {each word holds its address and complement twice, all 16 distinct} -body {
    set words {}
    for {set a 0} {$a < 16} {incr a} { lappend words [patterns::address_word $a] }
    list [format 0x%04X [patterns::address_word 5]] [format 0x%04X [patterns::address_word 0]] [llength [lsort -unique $words]]
} -result {0xA5A5 0xF0F0 16}

test patterns-reads-1.0 {the checker schedule reads 32 words, from cycle 18, with the memory's last writes} -body {
    set r [patterns::reads checker]
    list [llength $r] [lindex $r 0] [lindex $r 16] [format 0x%04X [lindex $r 31 2]]
} -result {32 {18 0 43690} {50 0 21845} 0xAAAA}

test patterns-reads-2.0 {the access schedule reads word 15 (preset to 0) three times: 0, all ones, 0} -body {
    patterns::reads access
} -result {{2 15 0} {4 15 65535} {6 15 0}}

test patterns-reads-3.0 {a schedule that reads before writing is refused} -body {
    proc patterns::schedule_bad {} {}
    set save [info body patterns::schedule]
    proc patterns::schedule {name} { return {{R 3 0}} }
    set code [catch {patterns::reads any} msg]
    proc patterns::schedule {name} $save
    list $code $msg
} -result {1 {schedule any reads address 3 before writing it}}

test readback-1.0 {a clean read-back gives every bit: 48 of 48} -body {
    count readback_access_good.txt
} -result {48 48}

test readback-1.1 {one stuck bit in the all-ones read costs exactly one bit} -body {
    count readback_access_q3_stuck0.txt
} -result {47 48}

test readback-1.2 {q rising after the sample point (a late edge) fails the whole all-ones read} -body {
    count readback_access_late.txt
} -result {32 48}

test readback-1.3 {a half-supply level is not a 1} -body {
    count readback_access_halflevel.txt
} -result {40 48}

test readback-1.4 {twice the period puts the samples outside the run: an error, not a count} -body {
    count readback_access_good.txt 20e-9
} -returnCodes error -match glob -result {sample time * lies outside the run}

test readback-1.5 {the checker schedule against a short file is an error} -body {
    count readback_access_good.txt 10e-9 checker
} -returnCodes error -match glob -result {sample time * lies outside the run}

test readback-2.0 {a missing file fails} -body {
    count no_such_file.txt
} -returnCodes error -match glob -result {no waveform file *}

test readback-2.1 {a garbled row fails} -body {
    count readback_garbled.txt
} -returnCodes error -match glob -result {garbled row *}

test readback-2.2 {a NaN fails} -body {
    count readback_nan.txt
} -returnCodes error -match glob -result {not a number 'nan'*}

test readback-2.3 {a missing q column fails} -body {
    count readback_no_q7.txt
} -returnCodes error -match glob -result {the file has no column v(q7)*}

test readback-3.0 {the script prints bits_ok and bits_total, and exits 1 on a bad file} -body {
    set ok [exec tclsh [file join $here .. meas readback.tcl] access 10 [case readback_access_good.txt]]
    set code [catch {exec tclsh [file join $here .. meas readback.tcl] access 10 [case readback_nan.txt]} msg]
    list $ok $code
} -result {{bits_ok = 48
bits_total = 48} 1}

# One-column files (the short bench: bit 0 only), typed out here for the checker schedule at 20 ns: q0 sits at each
# read's expected level from that read's sae to just past the next clock edge, and vdd at 1.25 V. flip: a list of read
# indexes to get wrong.
# dips: {fraction_of_T volts ...} put into q0 within cycle 50, the read that returns the word q already holds.
proc column_file {name {flip {}} {header {time v(vdd) v(q0)}} {dips {}}} {
    set period 20e-9
    set rows [list "0 1.25 0"]
    set k 0
    foreach read [patterns::reads checker] {
        lassign $read cycle addr word
        set v [expr {($word & 1) ^ ($k in $flip) ? 1.25 : 0.0}]
        if {$cycle == 50 && $dips ne ""} {
            lappend rows "[expr {50.55 * $period}] 1.25 $v"
            foreach {f dip} $dips { lappend rows "[expr {(50 + $f) * $period}] 1.25 [expr {$v - $dip}]" }
            lappend rows "[expr {50.85 * $period}] 1.25 $v"
        }
        foreach dt {0.9 1.55} { lappend rows "[expr {($cycle + $dt) * $period}] 1.25 $v" }
        incr k
    }
    lappend rows "[expr {67 * $period}] 1.25 0"
    makeFile "$header\n[join $rows \n]" $name
}

test readback-4.0 {one column, all 32 reads right: 32 of 32} -body {
    readback::count checker 20e-9 [readback::parse [column_file col_good.txt] 1] 1
} -result {32 32}

test readback-4.1 {one column, the fifth and the thirtieth reads wrong: 30 of 32} -body {
    readback::count checker 20e-9 [readback::parse [column_file col_two.txt {4 29}] 1] 1
} -result {30 32}

test readback-4.2 {one column, the inverse pattern throughout: 0 of 32} -body {
    set all {}
    for {set i 0} {$i < 32} {incr i} { lappend all $i }
    readback::count checker 20e-9 [readback::parse [column_file col_inverse.txt $all] 1] 1
} -result {0 32}

test readback-4.3 {a one-column file read for 16 bits fails on the missing q1} -body {
    readback::parse [column_file col_short.txt] 16
} -returnCodes error -match glob -result {the file has no column v(q1)*}

test readback-4.4 {a one-column file without q0 fails} -body {
    readback::parse [column_file col_noq.txt {} {time v(vdd) v(q)}] 1
} -returnCodes error -match glob -result {the file has no column v(q0)*}

test readback-4.5 {the script takes BITS; 0, 17 and a word are refused} -body {
    set path [column_file col_cli.txt]
    set ok [exec tclsh [file join $here .. meas readback.tcl] checker 20 $path 1]
    set codes {}
    foreach b {0 17 one} { lappend codes [catch {exec tclsh [file join $here .. meas readback.tcl] checker 20 $path $b}] }
    list $ok $codes
} -result {{bits_ok = 32
bits_total = 32
q_still_rel = 0} {1 1 1}}

test readback-5.0 {the checker schedule reads the word that q holds once: word 0 of the inverse after word 15} -body {
    set r [patterns::reads checker]
    list [lindex $r 15] [lindex $r 16]
} -result {{33 15 21845} {50 0 21845}}

test readback-5.1 {q standing still through that read moves 0} -body {
    readback::still checker 20e-9 [readback::parse [column_file col_still.txt] 1] 1
} -result 0.0

test readback-5.2 {dips of 0.25 and 0.5 V on a 1.25 V q give 0.4, in either order} -body {
    set a [readback::still checker 20e-9 [readback::parse [column_file col_dip_a.txt {} {time v(vdd) v(q0)} {0.6 0.25 0.7 0.5}] 1] 1]
    set b [readback::still checker 20e-9 [readback::parse [column_file col_dip_b.txt {} {time v(vdd) v(q0)} {0.6 0.5 0.7 0.25}] 1] 1]
    list [format %.3f $a] [format %.3f $b]
} -result {0.400 0.400}

test readback-5.3 {the access schedule has no such read: no figure} -body {
    readback::still access 10e-9 [readback::parse [case readback_access_good.txt]]
} -result {}

test readback-5.4 {the script prints q_still_rel for the checker schedule} -body {
    exec tclsh [file join $here .. meas readback.tcl] checker 20 [column_file col_cli_dip.txt {} {time v(vdd) v(q0)} {0.7 0.125}] 1
} -result {bits_ok = 32
bits_total = 32
q_still_rel = 0.1}

cleanupTests
