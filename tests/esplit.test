# Tests of the read charge split (meas/esplit.tcl)
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas esplit.tcl]
proc case {name} { file join $::here cases $name }

test esplit-0.0 {every block of the script's own tables has a label in table.md} -body {
    set blocks [lsort -unique [concat [dict values $esplit::nets] [lmap {sub pattern b} $esplit::instances { set b }]]]
    lmap b $blocks { expr {[dict exists $esplit::labels $b] ? [continue] : $b} }
} -result {}

test esplit-0.1 {a table's comment lines and blank lines are dropped} -body {
    esplit::entries "  # bitlines\n  rbl blpre\n\n  # lines from ctl\n  pre_c_n ctl\n"
} -result {rbl blpre pre_c_n ctl}

# The other tests hold a table of their own, so that a new sense in the script's table does not change them.
set esplit::nets {
    rbl         blpre
    xsa_hv      sense_skew
    xsa_sn      sense_skew
    xsa_saeb    sense_clock
    q           sense_q
    q[0-9]*     bitcell
    pre_c_n     ctl
    vss         rest
}

# A case file with one line changed
proc variant {name from to file} {
    set f [open [case $name]]
    set text [read $f]
    close $f
    makeFile [string map [list $from $to] $text] $file
}

proc rewired {name} { esplit::rewire [esplit::lines [case $name]] }

proc line_of {result element} {
    lsearch -inline -glob [dict get $result lines] "$element *"
}

proc rounded {rows} {
    lmap row $rows { list [lindex $row 0] {*}[lmap v [lrange $row 1 end] { format %.3f $v }] }
}

# ---- column

test esplit-1.0 {every element on vdd is counted in its block, the unknown one and the capacitor to vss in rest} -body {
    set r [rewired esplit_column.spice]
    lsort -stride 2 [dict get $r placed]
} -result {bitcell 1 blpre 2 ctl 1 rest 3 sense_clock 2 sense_q 1 sense_skew 2}

test esplit-1.1 {a device goes with the net its channel drives, its body too} -body {
    set r [rewired esplit_column.spice]
    list [line_of $r X0] [line_of $r X1]
} -result [list \
    {X0 rbl pre_c_n vsplit_blpre vsplit_blpre sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15} \
    {X1 vsplit_bitcell qb0 q0 vsplit_bitcell sky130_fd_pr__pfet_01v8_hvt ad=0.07 pd=0.75 as=0.12 ps=1.41 w=0.42 l=0.15}]

test esplit-1.2 {a device with only its body on vdd goes with its drain's net} -body {
    line_of [rewired esplit_column.spice] X2
} -result {X2 xsa_sn rbl xsa_hv vsplit_sense_skew sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.35}

test esplit-1.3 {a capacitor between vdd and a net goes with that net, whichever side vdd is on} -body {
    set r [rewired esplit_column.spice]
    list [line_of $r Cw0] [line_of $r Cw1] [line_of $r Cw3]
} -result {{Cw0 rbl vsplit_blpre 1e-15} {Cw1 vsplit_sense_clock xsa_saeb 2f} {Cw3 pre_c_n vsplit_ctl 3e-16}}

test esplit-1.4 {what the table does not place stays on vdd and is listed; vss is placed in rest by its entry} -body {
    set r [rewired esplit_column.spice]
    list [line_of $r X6] [line_of $r Cw2] [dict get $r unplaced]
} -result {{X6 xsa_new sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15} {Cw2 vdd vss 1.5e-16} {{net xsa_new of column} 2}}

test esplit-1.5 {a continuation is joined to its line across a comment, and the line is split whole} -body {
    line_of [rewired esplit_column.spice] X7
} -result {X7 xsa_saeb sae vsplit_sense_clock vsplit_sense_clock sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.18}

test esplit-1.6 {elements off vdd and other subcircuits are left as they are} -body {
    set r [rewired esplit_column.spice]
    list [line_of $r X5] [line_of $r Cw4] [lsearch -inline -glob [dict get $r lines] {X0 a *}] [dict get $r cells]
} -result {{X5 q xsa_s vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15} {Cw4 rbl q 4e-17} {X0 a vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15} {column other}}

test esplit-2.0 {a garbled line fails} -body {
    rewired esplit_garbled.spice
} -returnCodes error -result {garbled line 'Cw0 rbl vdd'}

test esplit-2.1 {a missing file fails} -body {
    esplit::lines [case esplit_none.spice]
} -returnCodes error -match glob -result {no netlist *esplit_none.spice}

test esplit-2.2 {a MOSFET without its four nodes fails} -body {
    esplit::rewire [esplit::lines [variant esplit_column.spice {X3 xsa_hv xsa_pre_c vdd vdd} {X3 xsa_hv vdd vdd} short.spice]]
} -returnCodes error -match glob -result {garbled line 'X3 xsa_hv vdd vdd sky130_fd_pr__pfet_01v8 *' (a MOSFET with 3 nodes)}

test esplit-2.3 {an element on vdd whose nodes are unknown fails} -body {
    esplit::rewire [esplit::lines [variant esplit_column.spice {Cw5 xsa_new vdd 1e-16} {Vx xsa_new vdd 0} source.spice]]
} -returnCodes error -result {cannot split the element 'Vx xsa_new vdd 0' of column (its nodes are unknown)}

test esplit-2.4 {a continuation with no line before it fails} -body {
    esplit::lines [makeFile "+ a b\n" lead.spice]
} -returnCodes error -match glob -result {continuation without a line to continue at line 1 of *}

test esplit-2.5 {a subcircuit left open fails} -body {
    esplit::rewire [esplit::lines [variant esplit_column.spice {.ends column} {} open.spice]]
} -returnCodes error -result {subcircuit other opens inside column}

# ---- deck

test esplit-3.0 {the core's blocks by instance, the columns counted, a new instance listed} -body {
    set r [rewired esplit_deck.sp]
    list [lsort -stride 2 [dict get $r placed]] [dict get $r columns] [dict get $r unplaced] [line_of $r Xctl] \
        [line_of $r Xc0]
} -result {{ctl 1 replica 1 rest 1 rowdec 1} 2 {{Xnew of core} 1} {Xctl a rdone vsplit_ctl vss ctl} {Xc0 a q vdd vss column}}

test esplit-3.1 {a source a block beside the bench's own, the rest measured on the bench's source} -body {
    set lines [esplit::deck [dict get [rewired esplit_deck.sp] lines] {ctl rowdec}]
    list [lindex $lines 1] [lsearch -all -inline -glob $lines V*] [lsearch -inline -glob $lines {.save i(*}] \
        [lsearch -all -inline -glob $lines {meas tran split_*_decode *}] [lindex $lines end-2]
} -result [list {.global vsplit_ctl vsplit_rowdec} \
    {{Vdd vdd 0 {vlow}} {Vsplit_ctl vsplit_ctl 0 {vlow}} {Vsplit_rowdec vsplit_rowdec 0 {vlow}}} \
    {.save i(Vsplit_ctl) i(Vsplit_rowdec)} \
    {{meas tran split_ctl_decode integ i(Vsplit_ctl) from=$&t0 to=$&twl} {meas tran split_rowdec_decode integ i(Vsplit_rowdec) from=$&t0 to=$&twl} {meas tran split_rest_decode integ i(Vdd) from=$&t0 to=$&twl}} \
    .endc]

test esplit-3.2 {each block is measured over the five phases, inside the control section} -body {
    set lines [esplit::deck [esplit::lines [case esplit_deck.sp]] {ctl}]
    set first [lsearch -glob $lines {meas tran split_*}]
    list [llength [lsearch -all -glob $lines {meas tran split_*}]] [expr {$first > [lsearch $lines .control]}]
} -result {10 1}

test esplit-3.3 {a deck without the bench's source fails} -body {
    esplit::deck [esplit::lines [variant esplit_deck.sp {Vdd vdd 0} {Vsup vdd 0} nosource.sp]] {ctl}
} -returnCodes error -result {the deck has no source Vdd on vdd}

test esplit-3.4 {a deck without a control section fails} -body {
    esplit::deck [esplit::lines [variant esplit_deck.sp .endc {} noendc.sp]] {ctl}
} -returnCodes error -result {the deck has no control section}

test esplit-3.5 {a deck that already uses the supplies' names fails} -body {
    esplit::unused [esplit::lines [variant esplit_deck.sp {Xrep rdone vdd} {Xrep rdone vsplit_x} taken.sp]]
} -returnCodes error -result {the deck already holds a name starting vsplit_: 'Xrep rdone vsplit_x vss replica'}

test esplit-3.6 {relative includes point at the run folder, cells.spice stays beside the copy} -body {
    lrange [esplit::rebase [esplit::lines [case esplit_deck.sp]] /runs/energy/tt] 1 2
} -result {{.include cells.spice} {.include /runs/energy/tt/stim.spice}}

# ---- logs

test esplit-4.0 {the unsplit run's figures} -body {
    esplit::bench_figures [case esplit_base.log]
} -result {e_read_pj 3.0746595942e+00 q_read_pc 2.3665460000e+00 q_decode_pc 2.2003580000e-01 q_bitlines_pc 3.1386600000e-01 q_sense_pc 6.2181580000e-01 q_restore_pc 1.2106700000e+00}

test esplit-4.1 {an unsplit log without a figure fails} -body {
    esplit::bench_figures [variant esplit_base.log {q_sense_pc = } {q_sens = } nosense.log]
} -returnCodes error -match glob -result {the log * has 0 lines of q_sense_pc (wanted one)}

test esplit-4.2 {the split run's integrals by block and phase} -body {
    dict get [esplit::integrals [case esplit_split.log] {ctl rest}] ctl
} -result {decode -1.00000e-13 bitlines -2.00000e-14 sense 0.000000e+00 restore -3.00000e-14 read -1.50000e-13}

test esplit-4.3 {a missing measure fails} -body {
    esplit::integrals [variant esplit_split.log {split_ctl_restore } {split_ctl_rest } missing.log] {ctl rest}
} -returnCodes error -match glob -result {the log * has 0 measures split_ctl_restore (wanted one)}

test esplit-4.4 {a block the log does not hold fails} -body {
    esplit::integrals [case esplit_split.log] {ctl blpre rest}
} -returnCodes error -match glob -result {the log * has 0 measures split_blpre_decode (wanted one)}

test esplit-4.5 {an ngspice error in the log fails} -body {
    esplit::integrals [variant esplit_split.log {No. of Data Rows : 1265} {Error: no such vector i(vdd)} error.log] {ctl rest}
} -returnCodes error -match glob -result {ngspice in *: Error: no such vector i(vdd)}

test esplit-4.6 {a missing log fails} -body {
    esplit::integrals [case esplit_none.log] {ctl rest}
} -returnCodes error -match glob -result {no log *esplit_none.log}

# ---- table

set known {
    ctl   {decode -1.0e-13 bitlines -2.0e-14 sense 0.0 restore -3.0e-14 read -1.5e-13}
    rest  {decode 0.0 bitlines 0.0 sense -1.0e-15 restore 1.0e-15 read 0.0}
    blpre {decode 5.0e-15 bitlines -1.0e-14 sense 0.0 restore -4.85e-13 read -4.9e-13}
}

test esplit-5.0 {charge in fC, the largest read first, rest last, then the sum of every phase} -body {
    rounded [esplit::table $::known]
} -result {{blpre -5.000 10.000 0.000 485.000 490.000} {ctl 100.000 20.000 0.000 30.000 150.000} {rest 0.000 0.000 1.000 -1.000 0.000} {sum 95.000 30.000 1.000 514.000 640.000}}

test esplit-5.1 {the sum within the tolerance of the unsplit q_read gives the difference} -body {
    format %.3f [esplit::check [esplit::table $::known] 0.642 5]
} -result {-2.000}

test esplit-5.2 {a sum off the unsplit q_read by more than the tolerance fails} -body {
    esplit::check [esplit::table $::known] 0.650 5
} -returnCodes error -result {the blocks sum to 640.0 fC over the read, the unsplit run's q_read to 650.0 fC (more than 5 fC apart)}

test esplit-5.3 {a block without a phase fails} -body {
    esplit::table {ctl {decode -1e-13 bitlines 0 sense 0 restore 0}}
} -returnCodes error -result {block ctl has no charge for phase read}

test esplit-5.4 {the markdown rows: whole fC, no sign on a zero, the unsplit run's phases last} -body {
    set unsplit [esplit::bench_figures [case esplit_base.log]]
    lrange [split [esplit::markdown [esplit::table $::known] $unsplit] \n] 2 end
} -result [list \
    {| read bitline precharge (blpre) | -5 | 10 | 0 | 485 | 490 |} \
    {| ctl, with the columns' wiring from vdd to its lines | 100 | 20 | 0 | 30 | 150 |} \
    {| rest (not placed, on the bench's own vdd) | 0 | 0 | 1 | -1 | 0 |} \
    {| sum | 95 | 30 | 1 | 514 | 640 |} \
    {| unsplit run (bench's own phases) | 220 | 314 | 622 | 1211 | 2367 |}]

cleanupTests
