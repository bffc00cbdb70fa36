#!/usr/bin/env tclsh
# The energy bench's read charge by block: tclsh meas/esplit.tcl [--base RUN] [--corner tt] [--at vlow=1.3] [--tolerance FC] [OUT]


namespace eval esplit {}

# A table written with comment lines, as a flat list
proc esplit::entries {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        lappend out {*}$line
    }
    return $out
}

namespace eval esplit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/baum.toml
    variable bench energy
    variable row read_energy

    # supply and its source in the bench
    variable supply vdd
    variable source Vdd

    # Blocks of the core by instance (subcircuit, instance glob, block). The columns are split inside, by net.
    variable instances {
        core Xctl ctl
        core Xrow rowdec
        core Xrep replica
    }
    variable column column

    # Nets of the extracted column and the block that drives each (glob, first match wins). A device on vdd goes with
    # the net its channel drives, a capacitor between vdd and a net with that net, and whatever no entry places goes
    # to rest, which table.md then lists.
    variable nets [entries {
        # bitlines, write driver, bitcells
        rbl         blpre
        wbl         wpre
        wblb        wpre
        xwd_db      wdrv
        xwd_foot    wdrv
        q[0-9]*     bitcell
        qb[0-9]*    bitcell
        xb*_rx      bitcell

        # sense: skewed inverter with its header, the level latch's input and hold stages, and the q driver
        xsa_hv      sense_skew
        xsa_sn      sense_skew
        xsa_x       sense_latch
        xsa_xa      sense_latch
        xsa_xb      sense_latch
        xsa_fa      sense_latch
        xsa_fb      sense_latch
        q           sense_q

        # lines that other blocks drive into the column
        pre_c_n     ctl
        pre_c       ctl
        sae         ctl
        saeb        ctl
        wen_c       ctl
        rwl[0-9]*   rowdec
        wwl[0-9]*   rowdec

        # The sequencer drives d from vddc, so d's wiring to vdd belongs to no block on vdd.
        d           rest
        vss         rest
    }]

    variable labels {
        blpre       "read bitline precharge (blpre)"
        wpre        "write bitline precharge (blpre)"
        wdrv        "write driver"
        sense_skew  "sense: skewed inverter and header"
        sense_latch "sense: level latch"
        sense_q     "sense: q driver, into the bench's q loads"
        bitcell     "bitcells"
        ctl         "ctl, with the columns' wiring from vdd to its lines"
        rowdec      "rowdec, with the columns' wiring from vdd to the wordlines"
        replica     "replica"
        rest        "rest (not placed, on the bench's own vdd)"
    }

    # The bench's phases by its own vectors: t0 and t1 bound the read's cycle, twl, tdone and tq are its edges.
    variable phases {
        decode   t0    twl
        bitlines twl   tdone
        sense    tdone tq
        restore  tq    t1
        read     t0    t1
    }

    # figures of the unsplit run, in pC or pJ as the bench prints them
    variable figures {e_read_pj q_read_pc q_decode_pc q_bitlines_pc q_sense_pc q_restore_pc}

    # Block b's supply is the net vsplit_b, driven by the source Vsplit_b (as the bench's Vdd drives vdd).
    variable prefix split_
}

# ---- netlist

# Logical lines of a SPICE file, each continuation joined to the last line before it that is not a comment. A missing
# file or a continuation with nothing to continue is an error.
proc esplit::lines {path} {
    if {![file readable $path]} { error "no netlist $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line]} {
            set i [llength $out]
            while {[incr i -1] >= 0 && [regexp {^\s*(\*|$)} [lindex $out $i]]} {}
            if {$i < 0} { error "continuation without a line to continue at line $number of $path" }
            lset out $i "[lindex $out $i] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# {kind nodes model} of an element line: kind is mos, two (two-terminal), inst (subcircuit instance) or other, whose
# nodes are not known. A line with too few words for its kind is an error.
proc esplit::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set k [lsearch -glob [lrange $words 1 end] *=*]
            set k [expr {$k < 0 ? [llength $words] : $k + 1}]
            if {$k < 3} { error "garbled line '$line'" }
            set model [lindex $words $k-1]
            set nodes [lrange $words 1 $k-2]
            if {[string match -nocase *fet* $model]} {
                if {[llength $nodes] != 4} { error "garbled line '$line' (a MOSFET with [llength $nodes] nodes)" }
                return [list mos $nodes $model]
            }
            return [list inst $nodes $model]
        }
        m {
            if {[llength $words] < 6} { error "garbled line '$line'" }
            return [list mos [lrange $words 1 4] [lindex $words 5]]
        }
        c - r - l - d {
            if {[llength $words] < 4} { error "garbled line '$line'" }
            return [list two [lrange $words 1 2] [lindex $words 3]]
        }
        default { return [list other {} {}] }
    }
}

# The line with every node equal to the supply moved to net
proc esplit::reconnect {line net} {
    variable supply
    set words [regexp -all -inline {\S+} $line]
    lassign [element $line] kind nodes
    set i 1
    foreach node $nodes {
        if {[string equal -nocase $node $supply]} { lset words $i $net }
        incr i
    }
    return [join $words]
}

proc esplit::block_of_net {net} {
    variable nets
    foreach {pattern block} $nets {
        if {[string match -nocase $pattern $net]} { return $block }
    }
    return ""
}

# {block net} of an element of the column that touches the supply, block "" when the table does not place it; net is
# the one it was placed by (or the first asked for).
proc esplit::place {kind nodes} {
    variable supply
    set on [lmap n $nodes { string equal -nocase $n $supply }]
    switch -- $kind {
        mos {
            lassign $nodes d g s b
            lassign $on on_d on_g on_s
            if {$on_d && $on_s} {
                set candidates [list $g]
            } elseif {$on_d} {
                set candidates [list $s]
            } elseif {$on_s} {
                set candidates [list $d]
            } else {
                set candidates [list $d $s]
            }
        }
        two {
            set candidates {}
            foreach n $nodes { if {![string equal -nocase $n $supply]} { lappend candidates $n } }
            if {[llength $candidates] == 0} { return [list rest $supply] }
        }
        default { return [list "" ""] }
    }
    foreach net $candidates {
        set block [block_of_net $net]
        if {$block ne ""} { return [list $block $net] }
    }
    return [list "" [lindex $candidates 0]]
}

proc esplit::touches {nodes} {
    variable supply
    foreach n $nodes { if {[string equal -nocase $n $supply]} { return 1 } }
    return 0
}

# Split of one file's lines: the column by net, the subcircuits of the instance table by instance. Returns a dict:
# lines (the new lines), placed (block -> count of elements), unplaced (what went to rest that no entry put there,
# "net NET of column" or "INSTANCE of SUBCIRCUIT" -> count of elements), cells (the subcircuits seen) and columns
# (instances of the column seen), matched (the instance entries that placed something).
proc esplit::rewire {lines} {
    variable instances
    variable column
    variable prefix
    variable supply
    set out {}
    set placed [dict create]
    set unplaced [dict create]
    set cells {}
    set columns 0
    set matched {}
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} { error "subcircuit [lindex $words 1] opens inside $cell" }
            set cell [string tolower [lindex $words 1]]
            lappend cells $cell
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} { error "an .ends without a subcircuit" }
            set cell ""
            lappend out $line
            continue
        }
        set split_here [expr {$cell eq [string tolower $column] || [has_split $cell]}]
        if {!$split_here || $first eq "" || [string match {[*.;$]*} $first]} {
            lappend out $line
            continue
        }
        lassign [element $line] kind nodes model

        # column, by net
        if {$cell eq [string tolower $column]} {
            if {$kind eq "other"} {
                if {[lsearch -exact -nocase [lrange $words 1 end] $supply] >= 0} {
                    error "cannot split the element '$line' of $column (its nodes are unknown)"
                }
                lappend out $line
                continue
            }
            if {![touches $nodes]} {
                lappend out $line
                continue
            }
            lassign [place $kind $nodes] block net
            if {$block eq ""} {
                if {$kind eq "inst"} {
                    dict incr unplaced "[lindex $words 0] (an instance of $model) of $column"
                } else {
                    dict incr unplaced "net $net of $column"
                }
                set block rest
            }
            dict incr placed $block
            lappend out [expr {$block eq "rest" ? $line : [reconnect $line v$prefix$block]}]
            continue
        }

        # other subcircuits, by instance
        if {$kind eq "inst" && [string equal -nocase $model $column]} {
            incr columns
            lappend out $line
            continue
        }
        set block ""
        foreach {sub pattern b} $instances {
            if {[string equal -nocase $sub $cell] && [string match -nocase $pattern [lindex $words 0]]} {
                set block $b
                lappend matched "$sub $pattern"
                break
            }
        }
        if {$block ne ""} {
            if {![touches $nodes]} { error "the instance [lindex $words 0] of $cell has no node $supply" }
            dict incr placed $block
            lappend out [reconnect $line v$prefix$block]
            continue
        }
        if {[touches $nodes]} {
            dict incr unplaced "[lindex $words 0] of $cell"
            dict incr placed rest
        }
        lappend out $line
    }
    if {$cell ne ""} { error "subcircuit $cell has no .ends" }
    return [dict create lines $out placed $placed unplaced $unplaced cells $cells columns $columns \
        matched [lsort -unique $matched]]
}

proc esplit::has_split {cell} {
    variable instances
    foreach {sub pattern block} $instances { if {[string equal -nocase $sub $cell]} { return 1 } }
    return 0
}

# The supplies' prefix must be new to the deck, or a net of the design would join one of them.
proc esplit::unused {lines} {
    variable prefix
    foreach line $lines {
        if {[regexp -nocase "\\mv$prefix" $line]} { error "the deck already holds a name starting v$prefix: '$line'" }
    }
}

# The split deck's lines: the bench's deck with its subcircuits split, a source for each block beside the bench's
# own, and the charge of each over the bench's phases measured before its control section ends. blocks are the
# blocks that got elements, rest left out (it stays on the bench's source).
proc esplit::deck {lines blocks} {
    variable source
    variable supply
    variable prefix
    variable phases
    set nets [lmap b $blocks { string cat v $prefix $b }]
    set out [list [lindex $lines 0] ".global [join $nets]"]
    set value ""
    set control 0
    set ended 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq [string tolower $source] && [string equal -nocase [lindex $words 1] $supply]} {
            set value [join [lrange $words 3 end]]
            lappend out $line
            foreach b $blocks { lappend out "V$prefix$b v$prefix$b 0 $value" }
            lappend out ".save [join [lmap b $blocks { string cat "i(V$prefix$b)" }]]"
            continue
        }
        if {$first eq ".control"} { set control 1 }
        if {$first eq ".endc" && $control && !$ended} {
            foreach b [concat $blocks rest] {
                set current [expr {$b eq "rest" ? "i($source)" : "i(V$prefix$b)"}]
                foreach {phase from to} $phases {
                    lappend out "meas tran split_${b}_$phase integ $current from=\$&$from to=\$&$to"
                }
            }
            set ended 1
        }
        lappend out $line
    }
    if {$value eq ""} { error "the deck has no source $source on $supply" }
    if {!$ended} { error "the deck has no control section" }
    return $out
}

# ---- logs

proc esplit::read_log {path} {
    if {![file readable $path]} { error "no log $path" }
    set f [open $path]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|singular matrix|timestep too small|failed} $line]} {
            error "ngspice in $path: [string trim $line]"
        }
    }
    return $text
}

# The bench's figures from the unsplit run's log (its print), a dict of name -> value
proc esplit::bench_figures {path} {
    variable figures
    set text [read_log $path]
    set out [dict create]
    foreach name $figures {
        set hits [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $hits] != 2} { error "the log $path has [expr {[llength $hits] / 2}] lines of $name (wanted one)" }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} { error "not a number '$value' for $name in $path" }
        dict set out $name $value
    }
    return $out
}

# The split run's integrals from its log, a dict of block -> phase -> integral (C, negative where the source
# delivers). Every block must have every phase exactly once.
proc esplit::integrals {path blocks} {
    variable phases
    set text [read_log $path]
    set out [dict create]
    foreach b $blocks {
        foreach {phase from to} $phases {
            set name split_${b}_$phase
            set hits [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s+from=" $text]
            if {[llength $hits] != 2} {
                error "the log $path has [expr {[llength $hits] / 2}] measures $name (wanted one)"
            }
            set value [lindex $hits 1]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number '$value' for $name in $path"
            }
            dict set out $b $phase $value
        }
    }
    return $out
}

# ---- table

# Rows {block decode bitlines sense restore read} in fC, largest read first and rest last, then the sum row.
proc esplit::table {integrals} {
    variable phases
    set rows {}
    set sum [lrepeat [expr {[llength $phases] / 3}] 0.0]
    dict for {block byphase} $integrals {
        set row [list $block]
        set i 0
        foreach {phase from to} $phases {
            if {![dict exists $byphase $phase]} { error "block $block has no charge for phase $phase" }
            set fc [expr {0.0 - 1e15 * [dict get $byphase $phase]}]
            lappend row $fc
            lset sum $i [expr {[lindex $sum $i] + $fc}]
            incr i
        }
        lappend rows $row
    }
    set rest [lsearch -all -inline -index 0 -exact $rows rest]
    set others [lsearch -all -inline -index 0 -not -exact $rows rest]
    set others [lsort -real -decreasing -index end [lsort -index 0 $others]]
    return [concat $others $rest [list [list sum {*}$sum]]]
}

# The split's whole read against the unsplit run's q_read (pC); off by more than tolerance (fC) is an error.
proc esplit::check {rows q_read_pc tolerance} {
    set total [lindex $rows end end]
    set unsplit [expr {1e3 * $q_read_pc}]
    if {abs($total - $unsplit) > $tolerance} {
        set message "the blocks sum to %.1f fC over the read, the unsplit run's q_read to %.1f fC"
        error [format "$message (more than %g fC apart)" $total $unsplit $tolerance]
    }
    return [expr {$total - $unsplit}]
}

# A charge in whole fC, with no sign on a zero
proc esplit::fc {value} {
    set text [format %.0f $value]
    expr {$text eq "-0" ? "0" : $text}
}

proc esplit::markdown {rows unsplit} {
    variable labels
    variable phases
    set names [lmap {phase from to} $phases { set phase }]
    set out [list "| block | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"]
    foreach row $rows {
        set block [lindex $row 0]
        set label [expr {[dict exists $labels $block] ? [dict get $labels $block] : $block}]
        lappend out "| $label | [join [lmap v [lrange $row 1 end] { fc $v }] { | }] |"
    }
    set bench [lmap name {q_decode_pc q_bitlines_pc q_sense_pc q_restore_pc q_read_pc} {
        fc [expr {1e3 * [dict get $unsplit $name]}]
    }]
    lappend out "| unsplit run (bench's own phases) | [join $bench { | }] |"
    return [join $out \n]
}

# ---- run

proc esplit::unsplit_run {base corner at} {
    variable config
    variable bench
    variable row
    set command [list signoff sim -j 1 $config $bench --corner $corner --at $at --out $base]
    file delete -force $base
    puts [join $command]
    if {[catch {exec {*}$command > $base.log 2>@1}]} {
        set f [open $base.log]
        set text [read $f]
        close $f
        if {![regexp -line "^row $row, missed\\M" $text]} {
            error "[join $command] failed, and not by a missed limit of row $row (see $base.log)"
        }
    }
    return [join $command]
}

# The one run folder of the bench in a signoff output
proc esplit::run_folder {base} {
    variable bench
    set runs [glob -nocomplain -type d [file join $base spec $bench *]]
    if {[llength $runs] != 1} {
        error "[file join $base spec $bench] holds [llength $runs] runs (wanted one)"
    }
    return [lindex $runs 0]
}

proc esplit::write {path lines} {
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Relative includes of the deck point back at the run folder, except cells.spice, whose split copy sits beside it.
proc esplit::rebase {lines run} {
    lmap line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"
            && $path ne "cells.spice"} {
            string cat ".include " [file normalize [file join $run $path]]
        } else {
            set line
        }
    }
}

# The split copy of a run folder's deck and cells in folder split. Returns a dict: blocks (those with a source of their
# own), columns, unplaced and unmatched (instance entries that placed nothing).
proc esplit::copy {run split} {
    variable column
    variable instances
    set cells [lines [file join $run cells.spice]]
    set deck [lines [file join $run run.sp]]
    unused [concat $cells $deck]
    set cells [rewire $cells]
    set deck [rewire $deck]
    if {[string tolower $column] ni [dict get $cells cells]} {
        error "[file join $run cells.spice] holds no subcircuit $column"
    }
    set placed [dict get $cells placed]
    dict for {b n} [dict get $deck placed] { dict incr placed $b $n }
    set blocks [lsort [lsearch -all -inline -not -exact [dict keys $placed] rest]]
    set unplaced [dict merge [dict get $cells unplaced] [dict get $deck unplaced]]
    set unmatched {}
    set matched [concat [dict get $cells matched] [dict get $deck matched]]
    foreach {sub pattern b} $instances {
        if {"$sub $pattern" ni $matched} { lappend unmatched "$pattern of $sub" }
    }

    file delete -force $split
    file mkdir $split
    write [file join $split cells.spice] [dict get $cells lines]
    write [file join $split run.sp] [deck [rebase [dict get $deck lines] $run] $blocks]

    # signoff's ngspice settings, on one thread
    set init [file join [file dirname [file dirname [file dirname $run]]] spice .spiceinit]
    if {![file readable $init]} { error "no $init in the signoff run" }
    set f [open $init]
    set text [read $f]
    close $f
    if {![regexp -line {^set num_threads=1$} $text]} { append text "set num_threads=1\n" }
    set f [open [file join $split .spiceinit] w]
    puts -nonewline $f $text
    close $f
    return [dict create blocks $blocks columns [dict get $deck columns] unplaced $unplaced unmatched $unmatched]
}

proc esplit::simulate {split} {
    set here [pwd]
    cd $split
    write run.log.cmd [list "cd [pwd] && ngspice -b run.sp"]
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} { error "ngspice failed on [file join $split run.sp] (see run.log there): $message" }
}

proc esplit::main {argv} {
    variable root
    set base ""
    set corner tt
    set at vlow=1.3
    set tolerance 5.0
    set out build/energy-split
    set rest $argv
    while {[llength $rest]} {
        set rest [lassign $rest option]
        switch -glob -- $option {
            --base { set rest [lassign $rest base] }
            --corner { set rest [lassign $rest corner] }
            --at { set rest [lassign $rest at] }
            --tolerance { set rest [lassign $rest tolerance] }
            -* { error "unknown option $option" }
            default { set out $option }
        }
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "tolerance '$tolerance' is not a charge in fC"
    }
    cd $root
    file mkdir $out
    set tablefile [file join $out table.md]
    file delete -force $tablefile

    # unsplit run
    if {$base eq ""} {
        set base [file join $out base]
        set source "`[unsplit_run $base $corner $at]`"
    } else {
        set source "the signoff run in $base"
    }
    set run [run_folder $base]
    set unsplit [bench_figures [file join $run run.log]]
    set f [open [file join $run cells.spice]]
    set extracted [regexp -line {^\* column, extracted} [read $f]]
    close $f

    # split run
    set split [file join $out split]
    set copy [copy $run $split]
    puts "ngspice -b run.sp in $split"
    simulate $split
    set blocks [concat [dict get $copy blocks] rest]
    set rows [table [integrals [file join $split run.log] $blocks]]
    set markdown [markdown $rows $unsplit]
    puts $markdown
    set off [check $rows [dict get $unsplit q_read_pc] $tolerance]

    # table.md
    set netlist [expr {$extracted ? "the drawn column and the sequencer's kit cells extracted (capacitance only)" : "the column as its schematic and the sequencer's kit cells extracted"}]
    set text [list "# Read charge by block" ""]
    lappend text "Made by `tclsh meas/esplit.tcl [join $argv]` on [clock format [clock seconds] -format %Y-%m-%d],\
        from $source, with $netlist and every other block as its schematic. The unsplit run gives e_read_pj\
        [format %.4f [dict get $unsplit e_read_pj]] and q_read_pc [format %.4f [dict get $unsplit q_read_pc]]. A copy\
        of its deck and cells in $split, with each block's vdd on a source of its own at the bench's supply, was run\
        in plain ngspice on one thread." ""
    lappend text "The table gives the charge drawn from vdd in fC over the bench's phases. The column's groups are\
        summed over its [dict get $copy columns] instances. The blocks sum to [format %+.1f $off] fC from the unsplit\
        run's q_read (at most [format %g $tolerance] fC allowed)." ""
    lappend text $markdown ""
    if {[dict size [dict get $copy unplaced]]} {
        set what [lmap {key count} [dict get $copy unplaced] { string cat "$key ($count)" }]
        lappend text "Placed by no entry, so in rest (elements): [join $what {, }]." ""
    }
    if {[llength [dict get $copy unmatched]]} {
        lappend text "Instance entries that matched nothing: [join [dict get $copy unmatched] {, }]." ""
    }
    write $tablefile $text
    puts $tablefile
}

if {[info exists argv0] && [file tail $argv0] eq "esplit.tcl"} {
    if {[catch {esplit::main $argv} message]} {
        puts stderr "esplit: $message"
        exit 1
    }
}
