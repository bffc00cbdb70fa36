# Reader of an ngspice wrdata table (wr_singlescale, wr_vecnames), shared by the measurement scripts.

namespace eval wrdata {}

# {head rows}: the column names and the rows of numbers, in time order. Lines starting with # before the header (a
# test input's own note) are skipped. An unreadable or empty file, a header that does not start with time, names a
# column twice or lacks a name of want, a garbled or non-numeric row, time running backwards, or fewer than two rows
# is an error.
proc wrdata::table {path {want {}}} {
    if {![file readable $path]} { error "no waveform file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split [string trim $text] \n]
    while {[string match #* [lindex $lines 0]]} { set lines [lrange $lines 1 end] }
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} { error "the file $path is empty" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $head 0] ne "time"} { error "the file $path has no header starting with time (it starts: [lindex $head 0])" }
    if {[llength [lsort -unique $head]] != [llength $head]} { error "the file $path names a column twice" }
    foreach name $want {
        if {[lsearch -exact $head $name] < 0} { error "the file has no column $name (it has: $head)" }
    }
    set rows {}
    set last -Inf
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $head]} { error "garbled row '$line'" }
        foreach w $words {
            if {![string is double -strict $w] || [regexp -nocase {nan|inf} $w]} { error "not a number '$w' in row '$line'" }
        }
        if {[lindex $words 0] < $last} { error "time runs backwards at '$line'" }
        set last [lindex $words 0]
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "the file $path holds fewer than two time points" }
    return [list $head $rows]
}
