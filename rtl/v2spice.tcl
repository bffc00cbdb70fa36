#!/usr/bin/env tclsh
# v2spice.tcl: a Yosys gate netlist of kit cells -> one SPICE subcircuit

# kit supply pins onto the subcircuit's vddc and vss, which follow the module's ports
namespace eval v2spice {
    variable supply {VPWR vddc VPB vddc VGND vss VNB vss}
}

# Anything not understood fails rather than being guessed: an assign, a constant or concatenation on a pin, a
# vector port, an unknown cell or pin, a kit pin left out, or two names that would meet in SPICE.
proc v2spice::fail {msg} {
    return -code error -errorcode V2SPICE "v2spice: $msg"
}

# Kit subcircuits: dict cell -> list of pins, from .subckt lines with their '+' continuations.
proc v2spice::read_kit {path} {
    if {![file readable $path]} { fail "cannot read kit file '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set kit [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set plist {}
            foreach p $pins {
                if {[string first = $p] >= 0} break ;# parameters follow the pins
                lappend plist $p
            }
            dict set kit $name $plist
        }
    }
    if {[dict size $kit] == 0} { fail "no .subckt in kit file '$path'" }
    return $kit
}

# Verilog tokens: identifiers, escaped identifiers, numbers and sized constants, single-character punctuation.
proc v2spice::tokens {text} {
    # Comments out first (Yosys writes a /* ... */ banner).
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set toks {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\\"} {
            # Escaped identifier: up to the next white space.
            regexp -start $i {\A\\(\S+)} $text -> id
            lappend toks [list id $id]
            incr i [expr {[string length $id] + 1}]
        } elseif {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_$]*} $text id]} {
            lappend toks [list id $id]
            incr i [string length $id]
        } elseif {[regexp -start $i {\A[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} $text num]} {
            lappend toks [list const $num]
            incr i [string length $num]
        } elseif {[regexp -start $i {\A[0-9]+} $text num]} {
            lappend toks [list num $num]
            incr i [string length $num]
        } elseif {[string first $c "();,.\[\]:\{\}="] >= 0} {
            lappend toks [list punct $c]
            incr i
        } else {
            set line [expr {[regexp -all \n [string range $text 0 $i]] + 1}]
            fail "unexpected character '$c' near line $line"
        }
    }
    return $toks
}

# Statements: lists of tokens ending at ';' (endmodule stands alone).
proc v2spice::statements {toks} {
    set stmts {}
    set cur {}
    foreach t $toks {
        lassign $t kind word
        if {$kind eq "id" && $word eq "endmodule" && [llength $cur] == 0} {
            lappend stmts [list $t]
            continue
        }
        if {$kind eq "punct" && $word eq ";"} {
            lappend stmts $cur
            set cur {}
        } else {
            lappend cur $t
        }
    }
    if {[llength $cur] > 0} { fail "netlist ends inside a statement: [join [lmap t $cur {lindex $t 1}] { }]" }
    return $stmts
}

proc v2spice::text {stmt} { join [lmap t $stmt {lindex $t 1}] { } }

# SPICE node name of a Verilog net (bit selects become name_N_; other characters '_').
proc v2spice::node {name {bit {}}} {
    set s [regsub -all {[^A-Za-z0-9_]} $name _]
    if {$bit ne {}} { append s _${bit}_ }
    return $s
}

proc v2spice::convert {vpath kitpath} {
    variable supply
    set kit [read_kit $kitpath]
    if {![file readable $vpath]} { fail "cannot read netlist '$vpath'" }
    set f [open $vpath r]
    set text [read $f]
    close $f

    set module {}
    set ports {}
    set ended 0
    set nets [dict create]      ;# net -> {} for a scalar, or {msb lsb}
    set dirs [dict create]      ;# port -> input/output/inout
    set insts {}                ;# {cell inst {pin net ...}}
    foreach stmt [statements [tokens $text]] {
        set kinds [lmap t $stmt {lindex $t 0}]
        set words [lmap t $stmt {lindex $t 1}]
        set head [lindex $words 0]
        if {$ended} { fail "text after endmodule: [text $stmt]" }
        switch -- $head {
            module {
                if {$module ne {}} { fail "a second module '[lindex $words 1]': one module per netlist" }
                # module NAME ( p , p , ... )
                if {[lindex $kinds 1] ne "id" || [lindex $words 2] ne "(" || [lindex $words end] ne ")"} {
                    fail "cannot parse module header: [text $stmt]"
                }
                set module [lindex $words 1]
                set body [lrange $stmt 3 end-1]
                set expect id
                foreach t $body {
                    lassign $t k w
                    if {$expect eq "id" && $k eq "id"} { lappend ports $w; set expect , ; continue }
                    if {$expect eq "," && $w eq ","} { set expect id; continue }
                    fail "cannot parse module header: [text $stmt]"
                }
                if {$expect ne "," } { fail "cannot parse module header: [text $stmt]" }
            }
            input - output - inout - wire {
                if {$module eq {}} { fail "declaration before module: [text $stmt]" }
                set rest [lrange $words 1 end]
                set range {}
                if {[lindex $rest 0] eq "\["} {
                    if {![regexp {^\[ ([0-9]+) : ([0-9]+) \] (.*)$} [join $rest { }] -> msb lsb rest]} {
                        fail "cannot parse range: [text $stmt]"
                    }
                    set range [list $msb $lsb]
                }
                set names [lmap w $rest {expr {$w eq "," ? [continue] : $w}}]
                if {[llength $names] == 0} { fail "declaration without a name: [text $stmt]" }
                foreach nm $names {
                    if {![regexp {^[A-Za-z0-9_$.\[\]:]+$} $nm] || [regexp {^[0-9]} $nm]} {
                        fail "cannot parse declaration: [text $stmt]"
                    }
                    if {$head ne "wire"} {
                        if {$nm ni $ports} { fail "$head '$nm' is not in the module header" }
                        if {$range ne {}} { fail "port '$nm' is a vector: the subcircuit takes scalar ports only" }
                        dict set dirs $nm $head
                    }
                    if {[dict exists $nets $nm] && [dict get $nets $nm] ne $range} {
                        fail "net '$nm' declared twice with different widths"
                    }
                    dict set nets $nm $range
                }
            }
            assign {
                fail "assign is not a cell (synthesise with insbuf): [text $stmt]"
            }
            endmodule {
                if {$module eq {}} { fail "endmodule without module" }
                set ended 1
            }
            default {
                # CELL INST ( .PIN ( NET ) , ... )
                if {$module eq {}} { fail "cannot parse statement before module: [text $stmt]" }
                if {[lindex $kinds 0] ne "id" || [lindex $kinds 1] ne "id" || [lindex $words 2] ne "("
                        || [lindex $words end] ne ")"} {
                    fail "cannot parse statement: [text $stmt]"
                }
                set cell [lindex $words 0]
                set inst [lindex $words 1]
                set body [lrange $stmt 3 end-1]
                set conns {}
                set i 0
                set n [llength $body]
                while {$i < $n} {
                    # . PIN ( [NET [ [ N ] ]] ) [,]
                    if {[lindex $body $i 1] ne "." || [lindex $body [expr {$i+1}] 0] ne "id"
                            || [lindex $body [expr {$i+2}] 1] ne "("} {
                        fail "cannot parse connection in instance '$inst': [text $stmt]"
                    }
                    set pin [lindex $body [expr {$i+1}] 1]
                    incr i 3
                    set net {}
                    set bit {}
                    lassign [lindex $body $i] k w
                    if {$k eq "id"} {
                        set net $w
                        incr i
                        if {[lindex $body $i 1] eq "\["} {
                            if {[lindex $body [expr {$i+1}] 0] ne "num" || [lindex $body [expr {$i+2}] 1] ne "\]"} {
                                fail "cannot parse bit select in instance '$inst': [text $stmt]"
                            }
                            set bit [lindex $body [expr {$i+1}] 1]
                            incr i 3
                        }
                    } elseif {$k eq "const"} {
                        fail "constant '$w' on pin $pin of instance '$inst' (synthesise with hilomap)"
                    } elseif {$w ne ")"} {
                        fail "cannot parse the net on pin $pin of instance '$inst' (a concatenation?): [text $stmt]"
                    }
                    if {[lindex $body $i 1] ne ")"} {
                        fail "cannot parse connection in instance '$inst': [text $stmt]"
                    }
                    incr i
                    if {$i < $n} {
                        if {[lindex $body $i 1] ne ","} { fail "cannot parse connection list of '$inst': [text $stmt]" }
                        incr i
                        if {$i == $n} { fail "trailing comma in instance '$inst'" }
                    }
                    if {[dict exists $conns $pin]} { fail "pin $pin twice on instance '$inst'" }
                    dict set conns $pin [list $net $bit]
                }
                lappend insts [list $cell $inst $conns]
            }
        }
    }
    if {$module eq {}} { fail "no module in '$vpath'" }
    if {!$ended} { fail "no endmodule in '$vpath'" }
    foreach p $ports {
        if {![dict exists $dirs $p]} { fail "port '$p' has no direction" }
    }

    # SPICE names: every net and instance once, case-insensitively; the supplies are reserved.
    set taken [dict create vddc {supply vddc} vss {supply vss} 0 {ground} gnd {ground}]
    set claim {apply {{takenVar key what} {
        upvar 1 $takenVar taken
        set k [string tolower $key]
        if {[dict exists $taken $k] && [dict get $taken $k] ne $what} {
            return -code error -errorcode V2SPICE \
                "v2spice: '$what' and '[dict get $taken $k]' would be the same SPICE name '$key'"
        }
        dict set taken $k $what
    }}}
    dict for {nm range} $nets {
        if {$range eq {}} {
            {*}$claim taken [node $nm] $nm
        } else {
            lassign $range msb lsb
            for {set b [expr {min($msb,$lsb)}]} {$b <= max($msb,$lsb)} {incr b} {
                {*}$claim taken [node $nm $b] "$nm\[$b\]"
            }
        }
    }

    set out {}
    lappend out "* $module: cells of [file tail $kitpath], written by rtl/v2spice.tcl from [file tail $vpath] (a generated file)"
    set header [concat [list .subckt $module] [lmap p $ports {node $p}] vddc vss]
    lappend out {*}[wrap $header]
    set seen [dict create]
    foreach i $insts {
        lassign $i cell inst conns
        if {![dict exists $kit $cell]} { fail "cell '$cell' of instance '$inst' is not in the kit file" }
        set xname X[node $inst]
        if {[dict exists $seen [string tolower $xname]]} { fail "instance name '$xname' twice" }
        dict set seen [string tolower $xname] 1
        set kpins [dict get $kit $cell]
        dict for {pin nb} $conns {
            if {$pin ni $kpins} { fail "cell '$cell' has no pin '$pin' (instance '$inst')" }
            if {[dict exists $supply $pin]} { fail "supply pin '$pin' written on instance '$inst'" }
        }
        # nets in the order of the kit cell's own .subckt line; a pin written empty gets a node of its own
        set line [list $xname]
        foreach kp $kpins {
            if {[dict exists $supply $kp]} {
                lappend line [dict get $supply $kp]
                continue
            }
            if {![dict exists $conns $kp]} { fail "pin '$kp' of cell '$cell' missing on instance '$inst'" }
            lassign [dict get $conns $kp] net bit
            if {$net eq {}} {
                set nc nc_[node $inst]_$kp
                {*}$claim taken $nc "unconnected $inst.$kp"
                lappend line $nc
                continue
            }
            if {![dict exists $nets $net]} { fail "net '$net' on instance '$inst' is not declared" }
            set range [dict get $nets $net]
            if {$bit eq {}} {
                if {$range ne {}} { fail "vector net '$net' on pin $kp of instance '$inst' needs a bit" }
                lappend line [node $net]
            } else {
                if {$range eq {}} { fail "bit select of scalar net '$net' on instance '$inst'" }
                lassign $range msb lsb
                if {$bit < min($msb,$lsb) || $bit > max($msb,$lsb)} { fail "bit $net\[$bit\] out of range" }
                lappend line [node $net $bit]
            }
        }
        lappend line $cell
        lappend out {*}[wrap $line]
    }
    if {[llength $insts] == 0} { fail "module '$module' has no cells" }
    lappend out ".ends $module"
    return [join $out \n]\n
}

# SPICE lines of at most about 110 characters, continued with '+'.
proc v2spice::wrap {words} {
    set lines {}
    set cur {}
    foreach w $words {
        if {$cur ne {} && [string length "$cur $w"] > 110} {
            lappend lines $cur
            set cur "+ $w"
        } elseif {$cur eq {}} {
            set cur $w
        } else {
            append cur " $w"
        }
    }
    lappend lines $cur
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh v2spice.tcl NETLIST.v KIT.spice > OUT.spice"
        exit 2
    }
    if {[catch {v2spice::convert {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts -nonewline $result
}
