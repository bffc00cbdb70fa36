# Tests of the read-stack model; no simulator runs here
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model stack_sizing.tcl]
source [file join $here .. model stack_mc.tcl]

test stack_sigma-coeff-1.0 {the review's example: a_sat/Vov 3, eta 0.2, b 4.17, c 1.67 give A -1.61, B -0.77} -body {
    set a [ss::a 3.0 0.2 1.0]
    list [format %.2f [ss::A $a 0.2 4.17]] [format %.2f [ss::B $a 4.17 1.67]]
} -result {-1.61 -0.77}

test stack_sigma-coeff-1.1 {the script's own self-check passes} -body {
    ss::selftest
} -result {-1.61 -0.77}

test stack_sigma-coeff-2.0 {eta does not scale the pass gate's own weight: eta 0 and eta 0.2 at equal a give equal A} -body {
    # equal a means a_sat/Vov is 1.2 times smaller with eta 0.2: A scales with a/(1 + eta) alone
    set A0 [ss::A 3.6 0.0 4.17]
    set A2 [ss::A 3.6 0.2 4.17]
    format %.4f [expr {$A0/$A2}]
} -result 1.2000

test stack_sigma-coeff-3.0 {a stiff pull-down (b large) leaves the pass gate alone: A -> -a_sat/Vov, B -> 0} -body {
    set a [ss::a 3.0 0.2 1.0]
    list [format %.3f [ss::A $a 0.2 1e9]] [format %.3f [ss::B $a 1e9 1.67]]
} -result {-3.000 -0.000}

test stack_sigma-coeff-3.1 {a stiff pass gate (b small) leaves the pull-down alone: A -> 0, B -> -c} -body {
    set a [ss::a 3.0 0.2 1.0]
    list [format %.3f [ss::A $a 0.2 1e-9]] [format %.3f [ss::B $a 1e-9 1.67]]
} -result {-0.000 -1.670}

test stack_sigma-coeff-4.0 {Table 1's beta form agrees: A = -(a_sat/Vov) beta/(1+beta), B = -c/(1+beta), beta = b/a} -body {
    set a [ss::a 1.9 0.22 0.284]
    set b [ss::b 0.88 0.311 0.467]
    set c [ss::c 0.88 0.467]
    set beta [ss::beta $a $b]
    list [expr {abs([ss::A $a 0.22 $b] + (1.9/0.284)*$beta/(1 + $beta)) < 1e-12}] \
         [expr {abs([ss::B $a $b $c] + $c/(1 + $beta)) < 1e-12}]
} -result {1 1}

test stack_sigma-eq1-1.0 {eq. 1 adds the two terms in quadrature} -body {
    format %.4f [ss::sigma_I -3.0 0.03 -4.0 0.03]
} -result 0.1500

test stack_sigma-kit-1.0 {sigma_VTH of a 0.42/0.15 nfet_01v8 from the kit's coefficient and size factors: 55.4 mV} -body {
    format %.1f [expr {1e3*[ss::sigma_VTH 3.356e-3 0.42 0.15]}]
} -result 55.4

test stack_sigma-kit-1.1 {a bad size is refused} -body {
    ss::sigma_VTH 3.356e-3 0 0.15
} -returnCodes error -result {sigma_VTH: bad argument '0'}

test stack_sigma-fit-1.0 {the power-law fit recovers K, VTH and the exponent of exact data} -body {
    set us {}; set ys {}
    for {set u 1.15} {$u <= 1.451} {set u [expr {$u + 0.01}]} {
        lappend us $u; lappend ys [expr {2.5e-4*pow($u - 0.70, 1.9)}]
    }
    set f [ss::fit_power_law $us $ys]
    list [format %.3f [dict get $f vth]] [format %.3f [dict get $f a]] [format %.3e [dict get $f K]]
} -result {0.700 1.900 2.500e-04}

test stack_sigma-fit-2.0 {the fit refuses a non-positive current} -body {
    ss::fit_power_law {1.0 1.1 1.2 1.3} {1e-6 2e-6 0 4e-6}
} -returnCodes error -result {fit_power_law: current not positive (0)}

test stack_sigma-solve-1.0 {Vread solves Table 1 for two known devices (pass gate with eta)} -body {
    set pd {1.7e-4 0.88 0.677}
    set cmd [list apply {{v} { list 3.0e-4 1.93 [expr {0.70 + 0.22*($v - 0.31)}] }}]
    set vr [ss::Vread $cmd $pd 1.3]
    lassign [{*}$cmd $vr] K a vth
    set ipg [ss::Iread_PG $K $a $vth 1.3 $vr]
    set ipd [ss::Iread_PD {*}$pd 1.3 $vr]
    list [expr {abs($ipg - $ipd)/$ipd < 1e-9}] [expr {$vr > 0.2 && $vr < 0.45}]
} -result {1 1}

test stack_sigma-replica-1.0 {the replica rule's factor at the script's assumptions} -body {
    format %.3f [ss::replica_factor 0.1 0.07 4 0.015 0.625]
} -result 2.146

# An ngspice ASCII raw file of an operating point holding the meter currents (A) of stack 1's copies; a value of
# {} leaves that number out
set mcraw [file join $here .. build stack_sigma test_mc.raw]
proc mc_case {values} {
    file mkdir [file dirname $::mcraw]
    set fh [open $::mcraw w]
    puts $fh "Title: * test\nPlotname: Operating Point\nFlags: real\nNo. Variables: [expr {[llength $values] + 1}]\nNo. Points: 1"
    puts $fh "Variables:\n\t0\tv(l)\tvoltage"
    set k 0
    foreach v $values { puts $fh "\t[incr k]\ti(vm_1_$k)\tcurrent" }
    puts $fh "Values:\n 0\t1.3"
    foreach v $values { if {$v ne {}} { puts $fh "\t$v" } }
    close $fh
}

test stack_sigma-mc-1.0 {sample currents are read in uA and their sigma is the n-1 one, as signoff's sigma/mean} -body {
    mc_case {20.0e-6 22.0e-6 24.0e-6}
    set st [ss::mc_stats [lindex [ss::mc_values $mcraw 1 3] 0]]
    list [format %.4f [dict get $st mean]] [format %.4f [dict get $st sigma]] [format %.5f [dict get $st sigrel]]
} -result {22.0000 2.0000 0.09091} -cleanup { file delete -force $mcraw }

test stack_sigma-mc-2.0 {a sample without its figure fails the run} -body {
    mc_case {20.0e-6 {} 24.0e-6}
    catch {ss::mc_values $mcraw 1 3} msg
    string match {*holds 4 numbers, not 5} $msg
} -result 1 -cleanup { file delete -force $mcraw }

test stack_sigma-mc-3.0 {fewer samples than asked fails the run} -body {
    mc_case {20.0e-6 22.0e-6}
    catch {ss::mc_values $mcraw 1 200} msg
    string match {*holds 2 currents of stack 1, not 200} $msg
} -result 1 -cleanup { file delete -force $mcraw }

test stack_sigma-mc-4.0 {a figure that is not a number fails the run} -body {
    mc_case {20.0e-6 nan 24.0e-6}
    catch {ss::mc_values $mcraw 1 3} msg
    string match {*not a finite number*} $msg
} -result 1 -cleanup { file delete -force $mcraw }

test stack_sigma-mc-5.0 {a copy that draws no current fails the run} -body {
    mc_case {20.0e-6 0 24.0e-6}
    catch {ss::mc_values $mcraw 1 3} msg
    string match {*copy 2: current 0 A is not positive} $msg
} -result 1 -cleanup { file delete -force $mcraw }

test stack_sigma-mc-6.0 {the model's error is taken in percent of the Monte Carlo figure} -body {
    list [format %.3f [ss::err_pct 1.95 1.80]] [format %.3f [ss::err_pct 1.70 1.80]]
} -result {8.333 5.556}

test stack_sigma-deck-1.0 {the bitcell's read devices are read with their sizes from a netlist as signoff writes it} -body {
    set f [file join $here .. build stack_sigma test_cells.spice]
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts $fh "* cells\n.subckt bitcell rbl rwl q vss\nXMRPG rbl rwl rx vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.78 nf=1\n+ ad='0.78*0.29'\nXMRPD rx q vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.56 nf=1\n.ends"
    close $fh
    ss::netlist_stack $f
} -result {0.78 0.35 0.56 1} -cleanup { file delete -force [file join $here .. build stack_sigma test_cells.spice] }

test stack_sigma-deck-2.0 {the bench deck's subcircuit holds both read devices at its size parameters} -body {
    set sub [ss::deck_subckt [file join $here .. benches read_stack_nb.sp]]
    list [regexp -line {^XRPG .* W=\{wpg\} L=\{lpg\}} $sub] [regexp -line {^XRPD .* W=\{wpd\} L=\{lpd\}} $sub] \
        [regexp {\.ends$} $sub]
} -result {1 1 1}

test stack_sigma-deck-3.0 {the Monte Carlo deck has its own copy of every stack, and no seed or statistics of its own} -body {
    set d [ss::mc_deck /x/header.spice ".subckt read_stack_nb rbl rwl q vss\n.ends" {{0.78 0.35 0.56 1.0} {0.95 0.35 0.54 1.0}} 3]
    list [llength [regexp -all -inline -line {^xs_\d+_\d+ } $d]] [llength [lsort -unique [regexp -all -inline -line {^vm_\d+_\d+} $d]]] \
        [regexp -nocase {seed|MC_MM_SWITCH|agauss} $d] [regexp -line {^xs_2_3 rbl_2_3 l l 0 read_stack_nb wpg=0.95 lpg=0.35 wpd=0.54 lpd=1.0$} $d]
} -result {6 6 0 1}

cleanupTests
