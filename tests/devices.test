# Tests of the device-type reader (meas/devices.tcl) on netlists of known answer (tests/cases/devices_*), and the
# check that the netlisted bitcell holds nfet_01v8 and pfet_01v8 alone.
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

cleanupTests
