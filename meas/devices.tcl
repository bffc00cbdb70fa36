#!/usr/bin/env tclsh
# Device types of one subcircuit of a SPICE netlist, the check that they are all of an allowed few, and MOSFETs
# simulated without junction areas

namespace eval devices {}

# The netlist's lines with continuations joined and comments dropped.
proc devices::lines {path} {
    if {![file readable $path]} { error "no netlist file $path" }
    set f [open $path]; set text [read $f]; close $f
    if {[string trim $text] eq ""} { error "the netlist file $path is empty" }
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} { error "a continuation line opens $path" }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The model or subcircuit that one element line instantiates, in lower case. An X line names it as its last word
# before the first name=value, an M line as its sixth word; any other element is reported by its letter.
proc devices::type {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set element [string index [lindex $words 0] 0]
    switch -- $element {
        x {
            set i [lsearch -regexp $words {=}]
            if {$i < 0} { set i [llength $words] }
            if {$i < 3} { error "garbled instance '$line'" }
            set type [lindex $words $i-1]
        }
        m {
            if {[llength $words] < 6 || [string match *=* [lindex $words 5]]} { error "garbled MOSFET '$line'" }
            set type [lindex $words 5]
        }
        default {
            if {![string is alpha -strict $element]} { error "garbled line '$line'" }
            return [string toupper $element]
        }
    }
    if {![regexp {^[a-z_][a-z0-9_]*$} $type]} { error "garbled model name '$type' in '$line'" }
    return $type
}

# The sorted device types of subcircuit name in the netlist at path.
proc devices::types {path name} {
    set name [string tolower $name]
    set inside 0
    set found 0
    set types {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside} { error "subcircuit $name holds another .subckt" }
            if {[lindex $words 1] eq $name} {
                if {$found} { error "subcircuit $name is defined twice in $path" }
                set inside 1
                set found 1
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} { error "unexpected '$line' in subcircuit $name" }
        lappend types [type $line]
    }
    if {!$found} { error "no subcircuit $name in $path" }
    if {$inside} { error "subcircuit $name in $path has no .ends" }
    if {[llength $types] == 0} { error "subcircuit $name in $path holds no device" }
    return [lsort -unique $types]
}

# The device types of subcircuit name that are not in allowed.
proc devices::foreign {path name allowed} {
    set allowed [string tolower $allowed]
    lmap t [types $path $name] { if {$t in $allowed} continue; set t }
}

# ---- junction areas

# Subcircuits of the files, read in order: dict name -> element lines. The first definition of a name stands, as in
# ngspice, so a netlist given ahead of a cell library overrides the library's copy.
proc devices::subcircuits {paths} {
    set found [dict create]
    foreach path $paths {
        set name {}
        foreach line [lines $path] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                if {$name ne {}} { error "subcircuit $name in $path holds another .subckt" }
                set name [lindex $words 1]
                set body {}
            } elseif {$first eq ".ends"} {
                if {$name eq {}} { error ".ends outside a subcircuit in $path" }
                if {![dict exists $found $name]} { dict set found $name $body }
                set name {}
            } elseif {$name ne {} && [string index $first 0] ne "."} {
                lappend body $line
            }
        }
        if {$name ne {}} { error "subcircuit $name in $path has no .ends" }
    }
    return $found
}

# A junction value: a number with an optional scale letter, or a quoted arithmetic expression of numbers.
proc devices::value {text line} {
    set text [string trim $text {'"{}}]
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number unit]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    if {[regexp {^[-+*/().0-9e ]+$} $text] && ![catch {expr "double($text)"} number]} { return $number }
    error "cannot read the junction value '$text' in '$line'"
}

# Whether a MOSFET line gives ad, as, pd and ps, each above zero.
proc devices::has_junctions {line} {
    set given [dict create]
    foreach word [regexp -all -inline {\S+} [string tolower $line]] {
        if {[regexp {^(ad|as|pd|ps)=(.+)$} $word -> key text]} { dict set given $key [value $text $line] }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $given $key] || [dict get $given $key] <= 0} { return 0 }
    }
    return 1
}

# MOSFETs reached from subcircuit top that lack a junction area or perimeter, as {subcircuit device} pairs. A
# subcircuit that the first files leave out is taken from the later ones (a cell library).
proc devices::bare {paths top} {
    set cells [subcircuits $paths]
    set bare {}
    set todo [list [string tolower $top]]
    set seen {}
    while {[llength $todo] > 0} {
        set todo [lassign $todo name]
        if {$name in $seen} continue
        lappend seen $name
        if {![dict exists $cells $name]} { error "no subcircuit $name in [join $paths {, }]" }
        set body [dict get $cells $name]
        if {[llength $body] == 0} { error "subcircuit $name holds no device" }
        foreach line $body {
            regsub -all {\s*=\s*} $line = line
            set type [type $line]
            set element [string tolower [string index $line 0]]
            if {$element eq "m" || [regexp {^sky130_fd_pr__(special_)?[np]fet_} $type]} {
                if {![has_junctions $line]} { lappend bare [list $name [lindex $line 0]] }
            } elseif {$element eq "x" && ![string match sky130_fd_pr__* $type]} {
                lappend todo $type
            }
        }
    }
    return $bare
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh meas/devices.tcl FILE SUBCKT TYPE ..."
        exit 2
    }
    lassign $argv path name
    if {[catch {devices::foreign $path $name [lrange $argv 2 end]} bad]} {
        puts stderr $bad
        exit 1
    }
    if {[llength $bad] > 0} {
        puts stderr "subcircuit $name holds devices of other types: [join $bad {, }]"
        exit 1
    }
    puts "[join [devices::types $path $name] { }]"
}
