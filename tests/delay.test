# Tests of the delay script (meas/delay.tcl). Inputs from tests/cases/delay_cases.tcl, T = 10 ns, clock at 45 and 65 ns.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas delay.tcl]
proc case {name} { file join $::here cases $name }
proc figures {file} { delay::measure [delay::parse [case $file]] access 10e-9 }
proc figure {file name} { format %.4f [dict get [figures $file] $name] }
proc script {file} { exec tclsh [file join $::here .. meas delay.tcl] access 10 [case $file] }

test delay-1.0 {the clean run: every q 2.6 ns after its clock, and each stage where it was put} -body {
    set f [figures delay_good.txt]
    lmap name {t_access_ns t_q0_rise_ns t_q15_fall_ns t_clk_rd_ns t_rd_rwl_ns t_rwl_rdone_ns t_rdone_sae_ns t_sae_q_ns
               sae_peak_rel sae_width_ns} { format %.4f [dict get $f $name] }
} -result {2.6000 2.6000 2.6000 0.5000 0.5000 1.0000 0.2000 0.4000 1.0000 0.6000}

test delay-1.1 {the access schedule gives 32 edges: 16 rising in cycle 4, 16 falling in cycle 6} -body {
    set e [delay::edges access]
    list [llength $e] [lindex $e 0] [lindex $e 16] [llength [lsearch -all -index 2 $e rise]]
} -result {32 {4 0 rise} {6 0 fall} 16}

test delay-1.2 {one column's bit alone: q0's two edges, and q3's late rise elsewhere is not seen} -body {
    set e [delay::edges access {0}]
    set f [delay::measure [delay::parse [case delay_late_rise.txt]] access 10e-9 {0}]
    list $e [dict exists $f t_q3_rise_ns] [format %.4f [dict get $f t_access_ns]]
} -result {{{4 0 rise} {6 0 fall}} 0 2.6000}

test delay-1.3 {interpolation of a table of whole numbers is not cut by integer division} -body {
    delay::at [dict create time {0 4} v(x) {0 3}] v(x) 1
} -result 0.75

test delay-2.0 {a ramp of 1.8 V/ns from 47 ns crosses half supply at 47.5 ns: 2.5 ns} -body {
    figure delay_ramp.txt t_q0_rise_ns
} -result 2.5000

test delay-2.1 {half the slope moves the crossing to 48 ns: 3.0 ns, and it becomes the worst edge} -body {
    list [figure delay_ramp_half_slope.txt t_q0_rise_ns] [figure delay_ramp_half_slope.txt t_access_ns]
} -result {3.0000 3.0000}

test delay-2.2 {the threshold follows the supply: at 1.2 V, 1.2 V/ns from 47 ns still crosses at 47.5 ns} -body {
    figure delay_ramp_1v2.txt t_q0_rise_ns
} -result 2.5000

test delay-3.0 {a late rising edge is the worst, and sae to q includes it} -body {
    set f [figures delay_late_rise.txt]
    list [format %.4f [dict get $f t_access_ns]] [dict get $f worst_edge] [format %.4f [dict get $f t_sae_q_ns]]
} -result {3.6000 {q3 rise in cycle 4} 1.4000}

test delay-3.1 {a late falling edge gives the same worst as a late rising one} -body {
    set f [figures delay_late_fall.txt]
    list [format %.4f [dict get $f t_access_ns]] [dict get $f worst_edge] [figure delay_late_rise.txt t_access_ns]
} -result {3.6000 {q12 fall in cycle 6} 3.6000}

test delay-4.0 {a swapped edge (q5 falls where every q rises) is caught} -body {
    figures delay_swapped.txt
} -returnCodes error -result {no rise edge of v(q5) through 0.9 V between 45.0000 and 53.0000 ns}

test delay-4.1 {a missing edge fails} -body {
    figures delay_missing_edge.txt
} -returnCodes error -result {no fall edge of v(q9) through 0.9 V between 65.0000 and 73.0000 ns}

test delay-4.2 {an edge after its read's window counts as missing} -body {
    figures delay_edge_after_window.txt
} -returnCodes error -match glob -result {no fall edge of v(q9) *}

test delay-5.0 {a missing column fails} -body {
    figures delay_no_sae.txt
} -returnCodes error -match glob -result {the file has no column v(xdut.xcore.sae) *}

test delay-5.1 {a garbled row fails} -body {
    figures delay_garbled.txt
} -returnCodes error -match glob -result {garbled row *}

test delay-5.2 {an empty file fails} -body {
    figures delay_empty.txt
} -returnCodes error -match glob -result {the file * is empty}

test delay-5.3 {a missing file fails} -body {
    figures no_such_file.txt
} -returnCodes error -match glob -result {no waveform file *}

test delay-6.0 {the script prints the figures as name = number lines} -body {
    set out [split [script delay_good.txt] \n]
    list [lsearch -inline $out {t_access_ns = *}] [lsearch -inline $out {t_sae_q_ns = *}] \
         [llength [lsearch -all $out {t_q*_ns = *}]]
} -result {{t_access_ns = 2.6} {t_sae_q_ns = 0.4} 32}

test delay-6.1 {the script exits 1 with a message on a missing edge, and on an empty file} -body {
    set a [catch {script delay_missing_edge.txt} msg_a]
    set b [catch {script delay_empty.txt} msg_b]
    list $a [string match {delay: no fall edge of v(q9)*} $msg_a] $b [string match {delay: the file * is empty} $msg_b]
} -result {1 1 1 1}

test delay-7.0 {the latch's capture: q0's later edge, 0.5 ns after sae, and the 0.6 ns pulse over it} -body {
    list [figure delay_capture.txt t_capture_ns] [figure delay_capture.txt sae_capture_ratio]
} -result {0.5000 1.2000}

test delay-7.1 {the same captures in the other order give the same worst} -body {
    list [figure delay_capture_swapped.txt t_capture_ns] [figure delay_capture_swapped.txt sae_capture_ratio]
} -result {0.5000 1.2000}

test delay-7.2 {the clean run: q0 0.4 ns after sae in both reads} -body {
    list [figure delay_good.txt t_capture_ns] [figure delay_good.txt sae_capture_ratio]
} -result {0.4000 1.5000}


cleanupTests
