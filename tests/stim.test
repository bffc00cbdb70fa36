# The committed stimulus and pin files are the generator's output, and their edges follow the bench timing
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set gen [file join $root benches stim.tcl]
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# name schedule period mode: the list that the Makefile's stim target writes.
set stims {
    pattern_fast checker 7.6 1  pattern_low checker 20 0   address_fast address 10 1
    access_fast access 10 1     access_low access 20 0     standby standby 20 0   energy energy 20 0
}

test stim-1.0 {every committed stimulus file is the generator's output} -body {
    set stale {}
    foreach {name schedule period mode} $stims {
        if {[exec tclsh $gen $schedule $period $mode] ne [string trimright [slurp [file join $root benches stim $name.spice]] \n]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test stim-1.1 {the committed pin file is the generator's output} -body {
    expr {[exec tclsh $gen pins] eq [string trimright [slurp [file join $root benches pins.spice]] \n]}
} -result 1

test stim-2.0 {access, FAST: the clock rises at 5.00 ns and falls at 10.00 ns with 150 ps edges; LOW swings to vlow} -body {
    set fast [exec tclsh $gen access 10 1]
    set low [exec tclsh $gen access 20 0]
    regexp {Vclk_s clk_s 0 pwl\( 0n 0 (\S+) 0 (\S+) \{vdd\} (\S+) \{vdd\} (\S+) 0} $fast -> r0 r1 f0 f1
    list $r0 $r1 $f0 $f1 [regexp {\{vlow\}} $low] [regexp {\{vdd\}} $low]
} -result {5n 5.15n 10n 10.15n 1 0}

test stim-2.1 {rst_n is low for cycle 0 only; ce first rises at the first access (cycle 2)} -body {
    set fast [exec tclsh $gen access 10 1]
    regexp {Vrst_n_s rst_n_s 0 pwl\(([^)]*)\)} $fast -> rst
    regexp {Vce_s ce_s 0 pwl\( 0n 0 (\S+) 0 (\S+) } $fast -> c0 c1
    list [string trim $rst] $c0 $c1
} -result {{0n 0 10n 0 10.15n {vdd}} 20n 20.15n}

test stim-2.2 {a stopped cycle has no clock edge: standby has 3 x 3 fewer rises than cycles} -body {
    set text [exec tclsh $gen standby 20 0]
    regexp {Vclk_s clk_s 0 pwl\(([^)]*)\)} $text -> clk
    expr {[regexp -all {\{vlow\}} $clk] / 2}
} -result 50

test stim-3.0 {a wrong schedule name or period is refused} -body {
    list [catch {exec tclsh $gen nosuch 10 1}] [catch {exec tclsh $gen access -5 1}] [catch {exec tclsh $gen access 10 2}]
} -result {1 1 1}


test stim-3.1 {every committed stimulus has rising times and 150 ps edges throughout, past 1000 ns too} -body {
    # A PWL point's time once lost digits past 100 ns (printed to 4 significant figures): 1000.15 ns became 1000 ns, a
    # step with no edge. Every level change must take 0.15 ns, and times must rise.
    set bad {}
    foreach f [glob [file join $root benches stim *.spice]] {
        # the short bench's times are expressions in per (stim-5.0)
        if {[file tail $f] eq "column_rw.spice"} continue
        foreach {- src body} [regexp -all -inline {\n(V\S+) \S+ 0 pwl\(([^)]*)\)} "\n[slurp $f]"] {
            set pts [regexp -all -inline {\S+} $body]
            set tprev -1; set vprev ""
            foreach {t v} $pts {
                set tn [expr {[string trimright $t n]}]
                if {$tn <= $tprev && $tprev >= 0} { lappend bad "[file tail $f] $src: $t not after ${tprev}n"; break }
                if {$vprev ne "" && $v ne $vprev && abs($tn - $tprev - 0.15) > 1e-6} {
                    lappend bad "[file tail $f] $src: edge at ${tprev}n takes [expr {$tn - $tprev}] ns"; break
                }
                set tprev $tn; set vprev $v
            }
        }
    }
    set bad
} -result {}

test stim-4.0 {mode change: the committed file is the generator's output; no clock edge from 60.15 to 270 ns; mode falls at 260 ns} -body {
    set text [exec tclsh $gen modechange]
    set same [expr {$text eq [string trimright [slurp [file join $root benches stim mode_change.spice]] \n]}]
    regexp {Vclk_l clk_l 0 pwl\(([^)]*)\)} $text -> clk
    set gap {}
    foreach {t v} [regexp -all -inline {\S+} $clk] {
        set tn [string trimright $t n]
        if {$tn > 60.15 && $tn < 270} { lappend gap $t }
    }
    regexp {Vmode_l mode_l 0 pwl\(([^)]*)\)} $text -> mode
    list $same $gap [string trim $mode]
} -result {1 {} {0n 1 260n 1 260.15n 0}}

test stim-4.1 {mode change: every input level is scaled by the driver supply, which the deck moves} -body {
    set text [exec tclsh $gen modechange]
    list [regexp -all {\nB\S+_s (\S+)_s 0 V = v\(vdrv\) \* v\(\1_l\)} "\n$text"] [regexp -all {\{v} $text]
} -result {25 0}

test stim-5.0 {short bench: the committed file is the generator's output; 32 read pulses of 0.45 per and 32 write pulses to the clock's fall} -body {
    set text [exec tclsh $gen short checker]
    set same [expr {$text eq [string trimright [slurp [file join $root benches stim column_rw.spice]] \n]}]
    regexp {Vrd_s rd_s 0 pwl\(([^)]*)\)} $text -> rd
    regexp {Vwr_s wr_s 0 pwl\(([^)]*)\)} $text -> wr
    list $same [regexp -all {\{[0-9.]+\*per\+tr\} \{sup\}} $rd] [lrange $rd 2 9] [regexp -all {\{[0-9.]+\*per\+tr\} \{sup\}} $wr] [lrange $wr 2 9]
} -result {1 32 {18.5*per 0 18.5*per+tr sup 18.95*per sup 18.95*per+tr 0} 32 {2.5*per 0 2.5*per+tr sup 3*per sup 3*per+tr 0}}

test stim-5.1 {short bench: d is bit 0 of the checkerboard, 0 at word 0 and 1 at word 1, inverted in the second half; a3 rises at the eighth write} -body {
    set text [exec tclsh $gen short checker]
    regexp {Vd_s d_s 0 pwl\(([^)]*)\)} $text -> d
    regexp {Va3_s a3_s 0 pwl\(([^)]*)\)} $text -> a3
    list [lrange $d 2 5] [lrange $a3 2 5]
} -result {{3.5*per 0 3.5*per+tr sup} {10.5*per 0 10.5*per+tr sup}}

test stim-5.2 {short bench: an unknown schedule is refused} -body {
    catch {exec tclsh $gen short nosuch}
} -result 1

cleanupTests
