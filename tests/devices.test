# Tests of the device reader (meas/devices.tcl) on netlists of known answer (tests/cases/devices_*, junctions_*), the
# check that the netlisted bitcell holds nfet_01v8 and pfet_01v8 alone, and the sequencer's junction areas.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas devices.tcl]
proc case {name} { file join $::here cases $name }
set array_types {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

test devices-1.0 {the bitcell as xschem netlists it: both array types, continuation lines read} -body {
    devices::types [case devices_good.spice] bitcell
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

test devices-1.1 {the good cell has no foreign type} -body {
    devices::foreign [case devices_good.spice] bitcell $array_types
} -result {}

test devices-1.2 {hvt pull-ups are found} -body {
    devices::foreign [case devices_hvt.spice] bitcell $array_types
} -result {sky130_fd_pr__pfet_01v8_hvt}

test devices-1.3 {upper case, MOSFET lines, a model on a continuation line and a resistor; other cells are left out} -body {
    list [devices::types [case devices_forms.spice] bitcell] [devices::foreign [case devices_forms.spice] bitcell $array_types]
} -result {{R sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt} {R sky130_fd_pr__pfet_01v8_lvt}}

test devices-1.4 {a cell of other subcircuits alone is read on its own} -body {
    devices::types [case devices_forms.spice] sense
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

test devices-2.0 {a missing file fails} -body {
    devices::types [case devices_no_such_file.spice] bitcell
} -returnCodes error -match glob -result {no netlist file *}

test devices-2.1 {an empty file fails} -body {
    devices::types [case devices_empty.spice] bitcell
} -returnCodes error -match glob -result {the netlist file * is empty}

test devices-2.2 {a netlist cut off inside the cell fails} -body {
    devices::types [case devices_cut.spice] bitcell
} -returnCodes error -match glob -result {subcircuit bitcell in * has no .ends}

test devices-2.3 {text that is no netlist fails} -body {
    devices::types [case devices_garbled.spice] bitcell
} -returnCodes error -match glob -result {no subcircuit bitcell in *}

test devices-2.4 {a cell without devices fails} -setup {
    set f [makeFile ".subckt bitcell q qb vdd vss\n* nothing drawn\n.ends" devices_bare.spice]
} -body {
    devices::types $f bitcell
} -returnCodes error -match glob -result {subcircuit bitcell in * holds no device}

test devices-2.5 {a MOSFET line without its model fails} -setup {
    set f [makeFile ".subckt bitcell q qb vdd vss\nM1 q qb vss\n.ends" devices_short.spice]
} -body {
    devices::types $f bitcell
} -returnCodes error -match glob -result {garbled MOSFET *}

test devices-3.0 {the netlisted bitcell (make netlists) holds nfet_01v8 and pfet_01v8 alone} -body {
    set f [file join $root build bitcell.spice]
    if {![file exists $f]} { error "no $f: make netlists first" }
    list [devices::types $f bitcell] [devices::foreign $f bitcell $array_types]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {}}

# ---- junction areas
set library [case junctions_lib.spice]

test devices-4.0 {every MOSFET with its junctions, through two levels and a library cell, in number, scale and expression forms} -body {
    devices::bare [list [case junctions_good.spice] $library] top
} -result {}

test devices-4.1 {the planted cell's nfet without as, and the library cell written without junctions, are found} -body {
    devices::bare [list [case junctions_planted.spice] $library] top
} -result {{inverter X1} {lib_inverter X0} {lib_inverter X1}}

test devices-4.2 {the first definition stands: the netlist's own copy ahead of the library's, and the other way round} -setup {
    set own [makeFile ".subckt lib_inverter a y vdd vss\nX0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15\n.ends" junctions_own.spice]
} -body {
    list [devices::bare [list $own $library] lib_inverter] [devices::bare [list $library $own] lib_inverter]
} -result {{} {{lib_inverter X0} {lib_inverter X1}}}

test devices-4.3 {a zero area or perimeter counts as none, on M and X lines} -body {
    devices::bare [list [case junctions_zero.spice]] top
} -result {{top M0} {top X1}}

test devices-5.0 {a missing file fails} -body {
    devices::bare [list [case junctions_no_such_file.spice]] top
} -returnCodes error -match glob -result {no netlist file *}

test devices-5.1 {a subcircuit found in none of the files fails} -body {
    devices::bare [list [case junctions_planted.spice]] top
} -returnCodes error -match glob -result {no subcircuit lib_inverter in *}

test devices-5.2 {a junction value that is no number fails} -body {
    devices::bare [list [case junctions_garbled.spice]] top
} -returnCodes error -match glob -result {cannot read the junction value 'w\*0.29' *}

test devices-5.3 {a subcircuit cut off before its .ends fails} -body {
    devices::bare [list [case devices_cut.spice]] bitcell
} -returnCodes error -match glob -result {subcircuit bitcell in * has no .ends}

# The benches take build/baum_seq.spice as the sequencer, and any kit cell that it leaves out from the kit's library.
test devices-6.0 {the sequencer as the benches simulate it (make synth): every MOSFET with its junctions} -body {
    if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) } else { set pdk /opt/pdk }
    set netlist [file join $root build baum_seq.spice]
    if {![file exists $netlist]} { error "no $netlist: make synth first" }
    set bare [devices::bare [list $netlist [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]] baum_seq]
    list [llength $bare] [lsort -unique [lmap device $bare {lindex $device 0}]]
} -result {0 {}}

cleanupTests
