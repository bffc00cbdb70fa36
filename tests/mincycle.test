# Tests of the minimum-cycle search (meas/mincycle.tcl): the bisection, the run outcome, the CSV and the decks.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas mincycle.tcl]
proc case {name} { file join $::here cases $name }
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
set fast [mincycle::grid 4 10 0.5]
set low [mincycle::grid 10 20 1]

# grid
test mincycle-1.0 {the FAST grid runs from the floor to the bench cycle in 0.5 ns steps} -body {
    list [llength $fast] [lindex $fast 0] [lindex $fast 7] [lindex $fast end]
} -result {13 4 7.5 10}

test mincycle-1.1 {a step that does not divide the grid fails} -body {
    mincycle::grid 4 10 0.7
} -returnCodes error -result {the grid's step 0.7 ns does not divide 4 to 10 ns}

test mincycle-1.2 {a period off the grid fails} -body {
    mincycle::next $fast {{7.25 1}}
} -returnCodes error -match glob -result {period 7.25 ns is not on the grid *}

# bisection
test mincycle-2.0 {a FAST search that passes at 7 and 6 and fails at 5.5 ends at 6 after four runs} -body {
    set results {}
    set seen {}
    foreach answer {1 0 1} {
        set period [mincycle::next $fast $results]
        lappend seen $period
        lappend results [list $period $answer]
    }
    lappend seen [mincycle::next $fast $results] [mincycle::shortest $fast $results]
} -result {7 5.5 6 {} 6}

test mincycle-2.1 {the first LOW period is the middle of 10 to 20 ns} -body {
    mincycle::next $low {}
} -result 15

test mincycle-2.2 {with every run failing the search climbs and runs the top itself} -body {
    set results {}
    set seen {}
    while {[set period [mincycle::next $fast $results]] ne ""} {
        lappend seen $period
        lappend results [list $period 0]
    }
    list $seen [mincycle::shortest $fast $results]
} -result {{7 8.5 9 9.5 10} {}}

test mincycle-2.3 {a search that only confirms the top ends there} -body {
    set results {{7 0} {8.5 0} {9 0} {9.5 0} {10 1}}
    list [mincycle::next $fast $results] [mincycle::shortest $fast $results]
} -result {{} 10}

test mincycle-2.4 {the next period and the answer do not depend on the order of the results} -body {
    set a {{7 1} {5.5 0} {6 1}}
    set b {{6 1} {5.5 0} {7 1}}
    list [mincycle::next $fast $a] [mincycle::next $fast $b] [mincycle::shortest $fast $a] [mincycle::shortest $fast $b]
} -result {{} {} 6 6}

test mincycle-2.5 {the shortest of two passes is taken, in both orders, and the search goes on below it} -body {
    list [mincycle::shortest $fast {{7 1} {6 1}}] [mincycle::shortest $fast {{6 1} {7 1}}] \
         [mincycle::next $fast {{7 1} {6 1}}] [mincycle::next $fast {{6 1} {7 1}}]
} -result {6 6 5 5}

test mincycle-2.6 {a pass below a failing period is not the answer, and is reported} -body {
    set results {{5 1} {6 0} {7 1}}
    list [mincycle::shortest $fast $results] [mincycle::next $fast $results] [mincycle::disorder $results]
} -result {7 6.5 {{5 6}}}

# outcome of a run
proc outcome {log {status 0} {bench pattern_fast_t6}} {
    set o [mincycle::outcome $bench ss $status [slurp [case $log]]]
    list [dict get $o pass] [dict get $o bits_ok] [dict get $o why]
}

test mincycle-3.0 {512 of 512 bits with exit status 0 is a pass} -body {
    outcome mincycle_pass.log
} -result {1 512 {}}

test mincycle-3.1 {fewer bits is a fail with its count} -body {
    outcome mincycle_short.log 0 pattern_fast_t5p5
} -result {0 498 {498 of 512 bits read right}}

test mincycle-3.2 {a line without bits_ok fails} -body {
    outcome mincycle_no_bits.log
} -result {0 {} {no bits_ok and bits_total in: pattern_fast_t6 ss: bits_total=512, q_still_rel=0.00121}}

test mincycle-3.3 {a garbled line of figures fails, though it shows 512 bits} -body {
    outcome mincycle_garbled.log
} -result {0 {} {garbled line of figures: pattern_fast_t6 ss: bits_ok=512, bits_total=512 q_still_rel=0.00121}}

test mincycle-3.4 {a crashed simulation fails} -body {
    outcome mincycle_crash.log 1
} -result {0 {} {signoff exited with 1}}

test mincycle-3.5 {a full count with a non-zero exit status fails} -body {
    outcome mincycle_pass.log 1
} -result {0 512 {signoff exited with 1}}

test mincycle-3.6 {another bench's figures do not stand in for the run's own} -body {
    outcome mincycle_other.log
} -result {0 {} {0 lines of figures for pattern_fast_t6 at ss}}

test mincycle-3.7 {two lines of figures for the run fail} -body {
    outcome mincycle_twice.log
} -result {0 {} {2 lines of figures for pattern_fast_t6 at ss}}

test mincycle-3.8 {a killed run fails} -body {
    outcome mincycle_pass.log {killed by SIGKILL}
} -result {0 512 {signoff exited with killed by SIGKILL}}

# run cost and memory
test mincycle-4.0 {wall time, CPU time and peak memory from /usr/bin/time -v} -body {
    mincycle::usage [slurp [case mincycle_time.txt]]
} -result {3728 1414 3174}

test mincycle-4.0b {an elapsed time under an hour (m:ss)} -body {
    lindex [mincycle::usage "\tElapsed (wall clock) time (h:mm:ss or m:ss): 10:09.74\n"] 0
} -result 610

test mincycle-4.1 {a report without the figures gives empty fields} -body {
    mincycle::usage "Command exited with non-zero status 1\n"
} -result {{} {} {}}

test mincycle-4.2 {runs at once: two at most, one a 3.6 GB free, at least one} -body {
    lmap kb {22020096 5242880 1048576} { mincycle::jobs "MemTotal: 24000000 kB\nMemAvailable: $kb kB\n" 2 }
} -result {2 1 1}

test mincycle-4.3 {room for runs is counted without the floor of one} -body {
    mincycle::room "MemAvailable:    1048576 kB\n"
} -result 0

# CSV
test mincycle-5.0 {a CSV's rows with their fields, comment lines skipped} -body {
    set rows [mincycle::csv_parse [case mincycle_good.csv]]
    list [llength $rows] [dict get [lindex $rows 1] period_ns] [dict get [lindex $rows 1] bits_ok] \
        [dict get [lindex $rows 2] shortest] [dict get [lindex $rows 3] mode]
} -result {4 5.5 {} 1 LOW}

test mincycle-5.1 {written back, the rows give the same file} -body {
    set rows [mincycle::csv_parse [case mincycle_good.csv]]
    expr {[mincycle::csv_text $rows {{Generated by meas/mincycle.tcl (make min-cycle) from a test input.}}]
          eq [slurp [case mincycle_good.csv]]}
} -result 1

test mincycle-5.2 {the results of one search from the rows, and its answer} -body {
    set results [mincycle::results [mincycle::csv_parse [case mincycle_good.csv]] FAST ss]
    list $results [mincycle::shortest $fast $results]
} -result {{{7 1} {5.5 0} {6 1}} 6}

test mincycle-5.2b {with a grid, the results off it are left out} -body {
    mincycle::results [mincycle::csv_parse [case mincycle_good.csv]] FAST ss [mincycle::grid 3 10 1]
} -result {{7 1} {6 1}}

test mincycle-5.3 {a garbled line fails} -body {
    mincycle::csv_parse [case mincycle_garbled.csv]
} -returnCodes error -match glob -result {garbled line 'FAST,ss,6,512,512,pass,1,520;511,3118,*}

test mincycle-5.4 {a pass of fewer than 512 bits fails} -body {
    mincycle::csv_parse [case mincycle_false_pass.csv]
} -returnCodes error -match glob -result {bad field in line 'LOW,snfp,15,500,512,pass,*}

test mincycle-5.5 {a wrong header fails} -body {
    mincycle::csv_parse [case mincycle_bad_header.csv]
} -returnCodes error -match glob -result {*has no header mode,corner,period_ns,*}

test mincycle-5.6 {a missing file fails} -body {
    mincycle::csv_parse [case mincycle_none.csv]
} -returnCodes error -match glob -result {no CSV file *mincycle_none.csv}

# decks and configuration
test mincycle-6.0 {bench names carry the period} -body {
    list [mincycle::bench FAST 7.5] [mincycle::bench LOW 13] [mincycle::bench LOW 13.0]
} -result {pattern_fast_t7p5 pattern_low_t13 pattern_low_t13}

test mincycle-6.1 {the FAST deck at 6.4 ns: its own stimulus, 67 periods, includes seen from build/min-cycle} -body {
    set text [mincycle::deck [slurp [file join $here .. benches pattern_fast.sp]] benches/pattern_fast.sp FAST 6.4 7.6]
    lmap line [split $text \n] { if {[regexp {^\.(include|tran)} $line]} { set line } else { continue } }
} -result {{.include ../../netlist/baum.spice} {.include ../../benches/pins.spice} {.include stim/pattern_fast_t6p4.spice} {.tran 0.2n 428.8n} {.include ../../benches/q_wrdata.spice}}

test mincycle-6.2 {the LOW deck at 13 ns stops at 871 ns and supplies vlow} -body {
    set text [mincycle::deck [slurp [file join $here .. benches pattern_low.sp]] benches/pattern_low.sp LOW 13 20]
    list [regexp -line {^\.tran 0\.2n 871n$} $text] [regexp -line {^Vdd  vdd  0 \{vlow\}$} $text] \
        [string match {\* pattern_low at T = 13 ns: generated by meas/mincycle.tcl*} $text]
} -result {1 1 1}

test mincycle-6.3 {a deck whose stop is not 67 bench cycles fails} -body {
    mincycle::deck [slurp [file join $here .. benches pattern_fast.sp]] benches/pattern_fast.sp FAST 6.4 20
} -returnCodes error -result {benches/pattern_fast.sp stops at 509.2n, not after 67 periods of 20 ns}

test mincycle-6.4 {a deck without a transient fails} -body {
    mincycle::deck [slurp [case mincycle_deck.sp]] tests/cases/mincycle_deck.sp FAST 7.5 10
} -returnCodes error -result {tests/cases/mincycle_deck.sp has 0 .tran lines, not one}

test mincycle-6.5 {the configuration includes the project's and gives each period a bench with the read-back} -body {
    set text [mincycle::config {{FAST 7.5} {LOW 13}}]
    list [regexp -line {^include = "signoff/baum.toml"$} $text] \
        [regexp -line {^deck = "build/min-cycle/pattern_fast_t7p5.sp"$} $text] \
        [regexp -line {^post = "tclsh meas/readback.tcl checker 13 \$SIGNOFF_DIR/q.txt"$} $text] \
        [regexp -all -line {^\[\[bench\]\]$} $text]
} -result {1 1 1 2}

# The whole search on a stand-in for signoff (tests/cases/mincycle_signoff.sh: FAST passes from 6 ns, LOW from 13 ns,
# and the LOW run at 12 ns crashes), in a folder of its own under build/.
set fakebin [file join [temporaryDirectory] mincycle-bin]
file mkdir $fakebin
file delete -force [file join $fakebin signoff]
file link -symbolic [file join $fakebin signoff] [case mincycle_signoff.sh]
proc search {args} {
    set dir build/tests/min-cycle
    set env_path $::env(PATH)
    set ::env(PATH) $::fakebin:$env_path
    set code [catch {exec tclsh [file join $::here .. meas mincycle.tcl] --dir $dir --csv $dir/min_cycle.csv \
        --schematic -j 2 {*}$args 2>@1} output]
    set ::env(PATH) $env_path
    return [list $code $output]
}
proc answers {} {
    set rows [mincycle::csv_parse [file join $::here .. build tests min-cycle min_cycle.csv]]
    lsort [lmap row $rows { if {[dict get $row shortest]} { list [dict get $row mode] [dict get $row corner] [dict get $row period_ns] } else { continue } }]
}

proc invocations {} { llength [mincycle::csv_invocations [file join $::here .. build tests min-cycle min_cycle.csv]] }

test mincycle-7.0 {a whole search finds 6 ns in FAST and 13 ns in LOW, the crash counted as a fail} -body {
    lassign [search] code output
    list $code [answers] [regexp -all -line {^signoff sim } $output] \
        [regexp -line {^LOW  ss +12 ns  fail .*signoff exited with 1$} $output] [invocations]
} -result {0 {{FAST snfp 6} {FAST ss 6} {LOW snfp 13} {LOW ss 13}} 16 1 1}

test mincycle-7.1 {resumed from its CSV, the search runs nothing more and adds its invocation} -body {
    lassign [search --resume] code output
    list $code [answers] [regexp -all -line {^signoff sim } $output] [regexp -line {^resumed 16 runs } $output] \
        [invocations]
} -result {0 {{FAST snfp 6} {FAST ss 6} {LOW snfp 13} {LOW ss 13}} 0 1 2}

test mincycle-7.3 {resumed for one corner with a lower floor, the other corner's runs and answers stay in the CSV} -body {
    lassign [search --resume --corners snfp --grid FAST:1.2:7.6:0.4] code output
    set rows [mincycle::csv_parse [file join $::here .. build tests min-cycle min_cycle.csv]]
    list $code [answers] [llength $rows] [regexp -all -line {^signoff sim } $output]
} -result {0 {{FAST snfp 6} {FAST ss 6} {LOW snfp 13} {LOW ss 13}} 16 0}

test mincycle-7.2 {a search cut short by its run limit exits non-zero and says so} -body {
    lassign [search --modes LOW --corners ss --runs 2] code output
    list $code [regexp -all -line {^signoff sim } $output] [regexp -line {search not complete: stopped after 2 runs} $output]
} -result {1 2 1}

test mincycle-7.4 {the run limit's message names the period left to run} -body {
    lassign [search --modes LOW --corners ss --runs 2] code output
    regexp -inline -line {search not complete: .*$} $output
} -result {{search not complete: stopped after 2 runs, with 12 ns still to run}}

file delete -force [file join $here .. build tests min-cycle] $fakebin

cleanupTests
