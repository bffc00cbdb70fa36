# Tests of rtl/v2spice.tcl on a small known netlist and kit file, and on broken netlists
package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set tool  [file join $root rtl v2spice.tcl]

# Runs v2spice; returns {exitcode stdout stderr}.
proc run_v2spice {args} {
    global tool
    set out [file join [temporaryDirectory] v2spice_out.txt]
    set err [file join [temporaryDirectory] v2spice_err.txt]
    set code [catch {exec tclsh $tool {*}$args > $out 2> $err}]
    set fo [open $out]; set o [read $fo]; close $fo
    set fe [open $err]; set e [read $fe]; close $fe
    file delete $out $err
    list $code $o $e
}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

test v2spice-1.1 {the small netlist gives exactly the expected subcircuit} -body {
    lassign [run_v2spice [file join $cases v2spice_small.v] [file join $cases v2spice_kit.spice]] code o e
    list $code [expr {$o eq [slurp [file join $cases v2spice_small.spice]]}] $e
} -result {0 1 {}}

test v2spice-1.2 {pins follow the kit's .subckt order, not the netlist's: the inverter's Y was written first} -body {
    lassign [run_v2spice [file join $cases v2spice_small.v] [file join $cases v2spice_kit.spice]] code o e
    regexp -line {^X_2_ .*$} $o line
    set line
} -result {X_2_ _0_ vss vss vddc vddc t_1_ sky130_fd_sc_hd__inv_1}

test v2spice-1.3 {a '+' continued .subckt line in the kit: the scan flop's Q and Q_N come last} -body {
    lassign [run_v2spice [file join $cases v2spice_small.v] [file join $cases v2spice_kit.spice]] code o e
    regexp -line {^X_3_ .*$} $o line
    set line
} -result {X_3_ clk q rst_n a b rst_n vss vss vddc vddc u_x y sky130_fd_sc_hd__sdfbbn_1}

test v2spice-1.4 {the real kit file gives the same cell lines (its pin orders match the test kit's)} -body {
    if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) } else { set pdk /opt/pdk }
    set kit $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    lassign [run_v2spice [file join $cases v2spice_small.v] $kit] code o e
    set want [lrange [split [slurp [file join $cases v2spice_small.spice]] \n] 1 end]
    list $code [expr {[lrange [split $o \n] 1 end] eq $want}] $e
} -result {0 1 {}}

# Broken inputs: each must exit non-zero with a message naming the fault.
foreach {name file pattern} {
    garbled      v2spice_garbled.v      {cannot parse connection list of '_1_'}
    unknown_cell v2spice_unknown_cell.v {cell 'sky130_fd_sc_hd__inv_7' of instance '_2_' is not in the kit}
    assign       v2spice_assign.v       {assign is not a cell}
    missing_pin  v2spice_missing_pin.v  {pin 'RESET_B' of cell 'sky130_fd_sc_hd__dfrbp_1' missing}
    const        v2spice_const.v        {constant '1'h0' on pin B}
    case_clash   v2spice_case_clash.v   {would be the same SPICE name}
    truncated    v2spice_truncated.v    {no endmodule}
} {
    test v2spice-2.$name "broken netlist fails: $name" -body {
        lassign [run_v2spice [file join $cases $file] [file join $cases v2spice_kit.spice]] code o e
        list $code [string match *[string map {[ \\[ ] \\] * \\* ? \\?} $pattern]* $e] $o
    } -result {1 1 {}}
}

test v2spice-3.1 {a missing kit file fails} -body {
    lassign [run_v2spice [file join $cases v2spice_small.v] [file join $cases nokit.spice]] code o e
    list $code [string match {*cannot read kit file*} $e]
} -result {1 1}

test v2spice-3.2 {a missing netlist fails} -body {
    lassign [run_v2spice [file join $cases v2spice_nofile.v] [file join $cases v2spice_kit.spice]] code o e
    list $code [string match {*cannot read netlist*} $e]
} -result {1 1}

test v2spice-3.3 {a kit file without any .subckt fails} -body {
    lassign [run_v2spice [file join $cases v2spice_small.v] [file join $cases v2spice_small.v]] code o e
    list $code [string match {*no .subckt in kit file*} $e]
} -result {1 1}

test v2spice-3.4 {wrong argument count fails} -body {
    lindex [run_v2spice [file join $cases v2spice_small.v]] 0
} -result 1

cleanupTests
