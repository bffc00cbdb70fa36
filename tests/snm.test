# Tests of the hold noise margin (meas/snm.tcl) on butterflies of known answer and on bad inputs
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas snm.tcl]
proc case {name} { file join $::here cases $name }
proc mv {file} { lmap s [snm::measure [case $file]] { format %.2f $s } }

test snm-1.0 {symmetric ideal inverters: 400 mV in both lobes (catches a factor of 2 and the diagonal)} -body {
    mv snm_sym.txt
} -result {400.00 400.00 400.00}

test snm-1.1 {a weak q = 0 lobe is picked, and each lobe is on its own state (catches swapped curves)} -body {
    mv snm_q0_weak.txt
} -result {316.67 316.67 416.67}

test snm-1.2 {the same butterfly turned: a weak q = 1 lobe is picked} -body {
    mv snm_q1_weak.txt
} -result {316.67 416.67 316.67}

test snm-1.3 {1.25 V on a finer grid: the answer scales with the supply and ignores extra points} -body {
    mv snm_1v25_fine.txt
} -result {395.83 395.83 520.83}

test snm-1.4 {microvolt slivers beyond the stable points are no lobes} -body {
    mv snm_slivers.txt
} -result {400.00 400.00 400.00}

test snm-1.5 {the slivers of snm-1.4 are really there: without the floor they count as lobes and the file fails} -body {
    set keep $snm::lobe_floor
    set snm::lobe_floor 0
    set code [catch {mv snm_slivers.txt} msg]
    set snm::lobe_floor $keep
    list $code $msg
} -match glob -result {1 {the curves do not cross three times: along q - qb the lobes of 0.0 mV or more run '-+-+'*}}

test snm-2.0 {one crossing (a failed cell: only the q = 1 lobe is left) fails} -body {
    mv snm_one_lobe.txt
} -returnCodes error -match glob -result {the curves do not cross three times: along q - qb the lobes of 1.0 mV or more run '-',*}

test snm-2.9 {two curves of gain 0.1 cross once: wide regions in the wrong order are no lobes} -body {
    mv snm_low_gain.txt
} -returnCodes error -match glob -result {the curves do not cross three times: along q - qb the lobes of 1.0 mV or more run '-+',*}

test snm-2.1 {a curve that does not fall fails} -body {
    mv snm_rising.txt
} -returnCodes error -match glob -result {the curve qb(q) is no falling transfer curve*}

test snm-2.2 {a missing file fails} -body {
    mv snm_no_such_file.txt
} -returnCodes error -match glob -result {no butterfly file *}

test snm-2.3 {an empty file fails} -body {
    mv snm_empty.txt
} -returnCodes error -match glob -result {the butterfly file * is empty}

test snm-2.4 {a garbled number fails} -body {
    mv snm_garbled.txt
} -returnCodes error -result {not a number 'O.5' in row '0.5 0.5 O.5'}

test snm-2.5 {a NaN fails} -body {
    mv snm_nan.txt
} -returnCodes error -match glob -result {not a number 'nan'*}

test snm-2.6 {a row with a missing column fails} -body {
    mv snm_short_row.txt
} -returnCodes error -result {garbled row '0.4 1'}

test snm-2.7 {columns named the other way round fail} -body {
    mv snm_swapped_header.txt
} -returnCodes error -match glob -result {the header is not *}

test snm-2.8 {fewer than three sweep points fail} -body {
    mv snm_two_points.txt
} -returnCodes error -match glob -result {* holds fewer than three sweep points}

test snm-3.0 {the script prints snm_mv and the two lobes, and exits 1 on a failed cell} -body {
    set script [file join $here .. meas snm.tcl]
    set ok [exec tclsh $script [case snm_q1_weak.txt]]
    set code [catch {exec tclsh $script [case snm_one_lobe.txt]} msg]
    list $ok $code
} -result {{snm_mv = 316.7
snm_q0_mv = 416.7
snm_q1_mv = 316.7} 1}

cleanupTests
