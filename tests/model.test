# Tests of the model bench's own measurement (benches/model.tcl)
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
proc case {name} { file join $::here cases $name }
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc table {args} { dict create {*}$args }
proc rounded {values} { lmap v $values { format %.4f $v } }

# Tests set their own standby window; the bench's own is put back at the end.
set committed_standby $model::standby
proc slice_parameters {file} {
    set model::standby {settle 1 span 0.5}
    model::parameters [delay::parse [case $file]] fast
}

# ---- the trapezoid mean

test model-1.0 {a ramp from 0 to 10 over 10 s: its mean over 2 to 6 s, between the samples, is 4} -body {
    format %.6f [model::mean [table time {0 10} v(x) {0 10}] v(x) 2 6]
} -result 4.000000

test model-1.1 {the same ramp sampled every 2 s: the mean over 3 to 7 s is 5} -body {
    format %.6f [model::mean [table time {0 2 4 6 8 10} v(x) {0 2 4 6 8 10}] v(x) 3 7]
} -result 5.000000

test model-1.2 {a step from 0 to 2 V at 5 s, 0.2 s long: 1 over the whole run, 10/6 over 4 to 10 s} -body {
    set t [table time {0 4.9 5.1 10} v(x) {0 0 2 2}]
    rounded [list [model::mean $t v(x) 0 10] [model::mean $t v(x) 4 10]]
} -result {1.0000 1.6667}

test model-1.3 {a window inside one sample interval gives the interpolated mean} -body {
    format %.6f [model::mean [table time {0 10} v(x) {0 10}] v(x) 7.25 7.75]
} -result 7.500000

test model-1.4 {a missing column fails} -body {
    model::mean [table time {0 10} v(x) {0 10}] v(y) 2 6
} -returnCodes error -match glob -result {the file has no column v(y) *}

test model-1.5 {a window past the end of the run fails} -body {
    model::mean [table time {0 10} v(x) {0 10}] v(x) 2 12
} -returnCodes error -match glob -result {time 12 s lies outside the run}

# ---- the mean over the time points of a window

test model-1.6 {the steps' own trapezoids: a ramp sampled every 2 s, over 3 to 7 s, is taken from 4 to 6 s} -body {
    format %.6f [model::sample_mean [table time {0 2 4 6 8 10} v(x) {0 2 4 6 8 10}] v(x) 3 7.5]
} -result 5.000000

test model-1.7 {ringing of +-4 about 1 from step to step cancels, whichever step the window starts in (not with ends inside steps)} -body {
    set t [table time {0 1 2 3 4 5 6 7 8 9 10} v(x) {5 -3 5 -3 5 -3 5 -3 5 -3 5}]
    rounded [list [model::sample_mean $t v(x) 0.5 9.5] [model::sample_mean $t v(x) 1.5 9.5] [model::mean $t v(x) 0.5 9.5]]
} -result {1.0000 1.0000 0.7778}

test model-1.8 {a window with fewer than two time points fails} -body {
    model::sample_mean [table time {0 2 4} v(x) {0 2 4}] v(x) 2.5 3.5
} -returnCodes error -result {fewer than two time points between 2.5 and 3.5 s}

test model-1.9 {a missing column fails} -body {
    model::sample_mean [table time {0 10} v(x) {0 10}] v(y) 0 10
} -returnCodes error -match glob -result {the file has no column v(y) *}

# ---- the core's supply current

test model-2.0 {the periphery's current and 16 columns', as drawn from the supply: 1 + 16 x 2 = 33 uA} -body {
    format %.4f [expr {1e6 * [model::core_current [table time {0 10} i(vdd) {-1e-6 -1e-6} i(vcol) {-2e-6 -2e-6}] 0 10]}]
} -result 33.0000

test model-2.1 {the columns' factor of 16 belongs to vcol: 2 + 16 x 1 = 18 uA} -body {
    format %.4f [expr {1e6 * [model::core_current [table time {0 10} i(vdd) {-2e-6 -2e-6} i(vcol) {-1e-6 -1e-6}] 0 10]}]
} -result 18.0000

test model-2.2 {a run without the columns' current fails} -body {
    model::core_current [table time {0 10} i(vdd) {-1e-6 -1e-6}] 0 10
} -returnCodes error -match glob -result {the file has no column i(vcol) *}

# ---- the model's parameters from the slice run

test model-3.0 {the stages of the read of cycle 4, sae to q as the rest of the later access (2.9 ns), and the restore} -body {
    set p [slice_parameters model_slice_fast.txt]
    rounded [lmap name {t_clk_rd t_rd_rwl t_rwl_rdone t_rdone_sae t_sae_q t_restore} { dict get $p $name }]
} -result {0.4000 0.6000 0.8000 0.3000 0.8000 1.3000}

test model-3.1 {energies are the charge less leakage times supply, and standby is the settled 10 + 16 x 1 uA} -body {
    set p [slice_parameters model_slice_fast.txt]
    rounded [lmap name {e_write e_read i_standby} { dict get $p $name }]
} -result {2.3400 3.2400 26.0000}

test model-3.2 {a window inside the settling (80 to 85 ns) would take the extra 100 uA, so the window matters} -body {
    set model::standby {settle 0 span 0.5}
    format %.4f [dict get [model::parameters [delay::parse [case model_slice_fast.txt]] fast] i_standby]
} -result 126.0000

test model-3.5 {a window across the end of the settling (85.2 to 89.7 ns) fails} -body {
    set model::standby {settle 0.52 span 0.45}
    model::parameters [delay::parse [case model_slice_fast.txt]] fast
} -returnCodes error -result {the core current had not settled in the standby window of fast mode (126 uA, then 51 uA)}

test model-3.3 {a run that stops inside its standby window fails} -body {
    slice_parameters model_slice_short.txt
} -returnCodes error -match glob -result {time * s lies outside the run}

test model-3.4 {the standby window follows the eight cycles of the access schedule in each mode, in periods} -body {
    set model::standby {settle 10 span 2}
    list [model::standby_window fast start] [model::standby_window fast end] \
         [model::standby_window low start] [model::standby_window low end]
} -result {180 200 360 400}

# ---- the slice deck's stimulus

proc slice_deck {mode} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    split [model::slice_deck $mode] \n
}
# Rising clock edges (ns) of a deck's Vclk_s line: each point that goes from 0 to a supply level.
proc clock_rises {lines} {
    set points [regexp -all -inline {\S+} [lindex [regexp -inline {pwl\(([^)]*)\)} [lsearch -inline $lines {Vclk_s *}]] 1]]
    set rises {}
    set previous 0
    foreach {t v} $points {
        if {$previous eq "0" && $v ne "0"} { lappend rises [string trimright $t n] }
        set previous $v
    }
    return $rises
}

test model-4.0 {FAST: the clock's last edge is the last read's (65 ns), and the run ends 1 ns after its standby window} -setup {
    set model::standby {settle 10 span 2}
} -body {
    set lines [slice_deck fast]
    list [lrange [clock_rises $lines] end-1 end] [lsearch -inline $lines {.tran *}]
} -result {{55.15 65.15} {.tran 0.2n 201n}}

test model-4.1 {LOW: the same at T = 20 ns (last edge at 130 ns), the clock swinging to vlow} -setup {
    set model::standby {settle 10 span 2}
} -body {
    set lines [slice_deck low]
    list [lrange [clock_rises $lines] end-1 end] [lsearch -inline $lines {.tran *}] \
        [string match {*130.15n {vlow}*} [lsearch -inline $lines {Vclk_s *}]]
} -result {{110.15 130.15} {.tran 0.2n 401n} 1}

test model-4.2 {every other input is the access stimulus's own, and only column 0's cell is preset} -body {
    set lines [slice_deck fast]
    set stim [split [stimulus access 10 1] \n]
    set differ {}
    foreach line [lsearch -all -inline $stim {V*_s *}] {
        if {[lsearch -exact $lines $line] < 0} { lappend differ [lindex $line 0] }
    }
    list $differ [llength [lsearch -all $lines .ic*]] [llength [lsearch -all $lines {.ic v(xdut.xcore.xc0.*}]]
} -result {Vclk_s 1 1}

# ---- the model's parameter file

set params {
    fast {t_clk_rd 1 t_rd_rwl 2 t_rwl_rdone 3 t_rdone_sae 4 t_sae_q 5 t_restore 6 e_read 7 e_write 8 i_standby 9}
    low {t_clk_rd 11 t_rd_rwl 12 t_rwl_rdone 13 t_rdone_sae 14 t_sae_q 15 t_restore 16 e_read 17 e_write 18 i_standby 19.5}
}

test model-5.0 {every parameter in both modes, each from its own mode} -body {
    model::params_svh $params
} -result {    .T_CLK_RD_FAST(1),
    .T_CLK_RD_LOW(11),
    .T_RD_RWL_FAST(2),
    .T_RD_RWL_LOW(12),
    .T_RWL_RDONE_FAST(3),
    .T_RWL_RDONE_LOW(13),
    .T_RDONE_SAE_FAST(4),
    .T_RDONE_SAE_LOW(14),
    .T_SAE_Q_FAST(5),
    .T_SAE_Q_LOW(15),
    .T_RESTORE_FAST(6),
    .T_RESTORE_LOW(16),
    .E_READ_PJ_FAST(7),
    .E_READ_PJ_LOW(17),
    .E_WRITE_PJ_FAST(8),
    .E_WRITE_PJ_LOW(18),
    .I_STANDBY_UA_FAST(9),
    .I_STANDBY_UA_LOW(19.5)
}

test model-5.1 {the file sets every per-mode parameter of the model, and no other} -body {
    set model [slurp [file join $here .. model baum_model.sv]]
    set declared [lsort [regexp -all -inline {\m[A-Z_]+_(?:FAST|LOW)\M(?=\s*=)} $model]]
    set set [lsort [regexp -all -inline {[A-Z_]+_(?:FAST|LOW)} [model::params_svh $params]]]
    list [llength $set] [expr {$declared eq $set}]
} -result {18 1}

test model-5.2 {a parameter missing from one mode fails} -body {
    set short $params
    dict set short low [dict remove [dict get $params low] t_restore]
    model::params_svh $short
} -returnCodes error -match glob -result {key "t_restore" not known in dictionary}

# ---- the model's log of the access schedule

proc log_access {file mode} { format %.4f [model::log_access [slurp [case $file]] $mode] }

test model-6.0 {FAST: the later access is the read of cycle 4 (2.7 ns after 45 ns)} -body {
    log_access model_log_fast.log fast
} -result 2.7000

test model-6.1 {FAST: the later access is the read of cycle 6 (2.9 ns after 65 ns)} -body {
    log_access model_log_fast_late_fall.log fast
} -result 2.9000

test model-6.2 {LOW: the reads' edges at 90 and 130 ns (11.5 and 11.2 ns)} -body {
    log_access model_log_low.log low
} -result 11.5000

test model-6.3 {a FAST log read as LOW has no change in the LOW reads' windows} -body {
    log_access model_log_fast.log low
} -returnCodes error -result {model: no q change for the read in cycle 4 (low mode)}

test model-6.4 {a read that brings a wrong word fails} -body {
    log_access model_log_wrong_word.log fast
} -returnCodes error -result {model: read in cycle 4 gave fff7, not ffff}

test model-6.5 {a read without its q change fails} -body {
    log_access model_log_missing_change.log fast
} -returnCodes error -result {model: no q change for the read in cycle 6 (fast mode)}

test model-6.6 {a misuse fails} -body {
    log_access model_log_misuse.log fast
} -returnCodes error -result {the model reported misuse in fast mode (model_fast.log)}

test model-6.7 {a log without the count of misuse events fails} -body {
    log_access model_log_no_count.log fast
} -returnCodes error -result {the model's log in fast mode has no count of misuse events}

test model-6.8 {a garbled q change fails} -body {
    log_access model_log_garbled.log fast
} -returnCodes error -result {model: garbled q change 'q 47.7000 ff'}

# ---- files, and sourcing without a run

test model-7.0 {write_file writes the text as it is, with no newline added} -setup {
    set path [makeFile {} model_write_file.txt]
} -body {
    model::write_file $path "a\nb"
    slurp $path
} -cleanup {
    removeFile model_write_file.txt
} -result "a\nb"

test model-7.1 {sourcing the bench outside signoff defines it and runs nothing} -body {
    exec tclsh << "unset -nocomplain env(SIGNOFF_DIR); source [file join $here .. benches model.tcl]; puts \[info procs model::main\]"
} -result ::model::main

set model::standby $committed_standby
cleanupTests
