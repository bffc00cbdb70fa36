#!/usr/bin/env tclsh
# The pattern benches' shortest clock period in each mode, by bisection on a grid of signoff runs (outside CI).
#
#   tclsh meas/mincycle.tcl [--schematic] [--resume] [-j N] [--modes FAST,LOW] [--corners ss,snfp] [--runs N]
#                           [--grid MODE:FLOOR:TOP:STEP] [--csv FILE] [--dir DIR]

source [file join [file dirname [file normalize [info script]]] patterns.tcl]

namespace eval mincycle {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir build/min-cycle
    variable csv doc/curves/min_cycle.csv
    variable bits 512

    # Per mode: the locked bench, its stimulus mode, its bench cycle (ns), and the grid (floor, top, step in ns). The
    # top is the bench cycle, taken as a pass until a run says otherwise. The floor is taken as a fail without a run,
    # so it must lie below the shortest cycle of every corner searched; the table warns when an answer lies one step
    # above it.
    # FAST periods are multiples of 0.4 ns, whose half period is a whole number of the decks' 0.2 ns step bound.
    variable modes {
        FAST {bench pattern_fast level 1 cycle 7.6 grid {3.2 7.6 0.4}}
        LOW  {bench pattern_low  level 0 cycle 20 grid {8 20 1}}
    }

    # A whole-macro run holds about 3.1 GB. A run that has just started holds little yet, so another run starts only
    # while 3.6 GB are free for it and for each run already going.
    variable run_gb 3.6
    variable max_jobs 2

    variable header {mode corner period_ns bits_ok bits_total result shortest wall_s cpu_s peak_mb netlist date run}
}

# Grid and bisection

proc mincycle::grid {floor top step} {
    if {![string is double -strict $floor] || ![string is double -strict $top] || ![string is double -strict $step]
        || $step <= 0 || $floor <= 0 || $top <= $floor} {
        error "bad grid $floor to $top by $step ns"
    }
    set n [expr {round(($top - $floor) / $step)}]
    if {abs($floor + $n * $step - $top) > 1e-6} { error "the grid's step $step ns does not divide $floor to $top ns" }
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [format %.6g [expr {$floor + $k * $step}]] }
    return $out
}

# Index of a period on the grid
proc mincycle::index {grid period} {
    set k 0
    foreach p $grid {
        if {abs($p - $period) < 1e-6} { return $k }
        incr k
    }
    error "period $period ns is not on the grid $grid"
}

# {fail pass}: grid indices of the longest failing period (the floor, index 0, if none ran) and of the shortest pass
# above it ("" if none ran). A pass below a failing period does not count, so that every period run from the answer
# up has passed. results is a list of {period pass}, in any order.
proc mincycle::bounds {grid results} {
    set fail 0
    foreach r $results {
        lassign $r period pass
        set k [index $grid $period]
        if {!$pass && $k > $fail} { set fail $k }
    }
    set best ""
    foreach r $results {
        lassign $r period pass
        set k [index $grid $period]
        if {$pass && $k > $fail && ($best eq "" || $k < $best)} { set best $k }
    }
    return [list $fail $best]
}

# The next period to run, or "" when the search is over. With no pass yet the top is the upper bound, and it is run
# itself once nothing lies between it and the longest fail.
proc mincycle::next {grid results} {
    lassign [bounds $grid $results] fail pass
    set top [expr {[llength $grid] - 1}]
    set upper [expr {$pass eq "" ? $top : $pass}]
    if {$fail >= $top} { return "" }
    if {$upper - $fail > 1} { return [lindex $grid [expr {($fail + $upper) / 2}]] }
    if {$pass eq ""} { return [lindex $grid $top] }
    return ""
}

# The shortest period that passed with no failing period above it, "" if there is none
proc mincycle::shortest {grid results} {
    lassign [bounds $grid $results] fail pass
    if {$pass eq ""} { return "" }
    return [lindex $grid $pass]
}

# Passes that lie below a failing period
proc mincycle::disorder {results} {
    set out {}
    foreach r $results {
        lassign $r period pass
        if {!$pass} { continue }
        foreach s $results {
            lassign $s other ok
            if {!$ok && $other > $period} { lappend out [list $period $other]; break }
        }
    }
    return $out
}

# Decks and configuration

# A bench's name at a period: pattern_fast_t7p5 for 7.5 ns
proc mincycle::bench {mode period} {
    variable modes
    return "[dict get $modes $mode bench]_t[string map {. p} [format %.6g $period]]"
}

# The cycles that a pattern deck runs: reset, the mode's idle clock, the schedule, and one more for the last read.
proc mincycle::cycles {} {
    return [expr {[llength [patterns::schedule checker]] + 3}]
}

# A copy of a pattern deck (its text) for another period: the stimulus include names the period's own file, the
# transient stops after the same number of cycles, and every other relative include is taken from benches/ as seen
# from build/min-cycle/. The source must run exactly `cycles` periods of top.
proc mincycle::deck {text source mode period top} {
    variable root
    variable dir
    set up [string repeat ../ [llength [file split $dir]]]
    set lines [split [string trimright $text \n] \n]
    set name [bench $mode $period]
    set stop [format %.6g [expr {[cycles] * $period}]]
    set out [list "* [file rootname [file tail $source]] at T = [format %.6g $period] ns: generated by meas/mincycle.tcl from $source; do not edit."]
    set stims 0
    set trans 0
    foreach line $lines {
        if {[regexp {^\.include\s+stim/\S+\s*$} $line]} {
            incr stims
            lappend out ".include stim/$name.spice"
        } elseif {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file pathtype $path] eq "relative"} {
                set path [file normalize [file join $root [file dirname $source] $path]]
                set path $up[string range $path [string length $root/] end]
            }
            lappend out ".include $path"
        } elseif {[regexp {^\.tran\s+(\S+)\s+([0-9.]+)n\s*$} $line -> tstep tstop]} {
            incr trans
            if {abs($tstop - [cycles] * $top) > 1e-6} {
                error "$source stops at ${tstop}n, not after [cycles] periods of $top ns"
            }
            lappend out ".tran $tstep ${stop}n"
        } elseif {[regexp {^\.tran\M} $line]} {
            error "$source has a .tran line that gives no stop in ns: $line"
        } else {
            lappend out $line
        }
    }
    if {$stims != 1} { error "$source has $stims stimulus includes (stim/...), not one" }
    if {$trans != 1} { error "$source has $trans .tran lines, not one" }
    return "[join $out \n]\n"
}

# The configuration of the search: the project's configuration (corners, library, cells) and one bench a period.
proc mincycle::config {entries} {
    variable dir
    set out "# Generated by meas/mincycle.tcl: the pattern benches at every period of the search grids; do not edit.\n"
    append out "include = \"signoff/baum.toml\"\n"
    foreach entry $entries {
        lassign $entry mode period
        set name [bench $mode $period]
        append out "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$dir/$name.sp\"\n"
        append out "post = \"tclsh meas/readback.tcl checker [format %.6g $period] \$SIGNOFF_DIR/q.txt\"\n"
        append out "minutes = 40\n"
    }
    return $out
}

# Outcome of a run

# A dict of pass, bits_ok, bits_total and why, from signoff's exit status and its output. The run passes only when
# signoff exited with 0 and printed one line of figures for the bench and corner with bits_ok = bits_total = 512.
# Anything else (a crash, a missing or garbled line, a missing figure) is a fail.
proc mincycle::outcome {bench corner status text} {
    variable bits
    set result [dict create pass 0 bits_ok "" bits_total "" why ""]
    set lines [regexp -all -inline -line "^$bench $corner\\M\[^:\]*: .*\$" $text]
    set figures {}
    if {[llength $lines] == 1} {
        set body [string range [lindex $lines 0] [expr {[string first ": " [lindex $lines 0]] + 2}] end]
        foreach pair [split $body ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} { set figures {}; break }
            dict set figures $key $value
        }
    }
    foreach key {bits_ok bits_total} {
        if {[dict exists $figures $key] && [string is integer -strict [dict get $figures $key]]} {
            dict set result $key [dict get $figures $key]
        }
    }
    if {$status != 0} {
        dict set result why "signoff exited with $status"
    } elseif {[llength $lines] != 1} {
        dict set result why "[llength $lines] lines of figures for $bench at $corner"
    } elseif {[dict size $figures] == 0} {
        dict set result why "garbled line of figures: [lindex $lines 0]"
    } elseif {[dict get $result bits_ok] eq "" || [dict get $result bits_total] eq ""} {
        dict set result why "no bits_ok and bits_total in: [lindex $lines 0]"
    } elseif {[dict get $result bits_total] != $bits} {
        dict set result why "bits_total is [dict get $result bits_total], not $bits"
    } elseif {[dict get $result bits_ok] != $bits} {
        dict set result why "[dict get $result bits_ok] of $bits bits read right"
    } else {
        dict set result pass 1
    }
    return $result
}

# {wall_s cpu_s peak_mb} from the report of /usr/bin/time -v; "" for each that is missing.
proc mincycle::usage {text} {
    set wall ""; set user ""; set system ""; set peak ""
    if {[regexp -line {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(?:(\d+):)?(\d+):([0-9.]+)\s*$} $text -> h m s]} {
        if {$h eq ""} { set h 0 }
        scan $h %d h
        scan $m %d m
        set wall [format %.0f [expr {$h * 3600 + $m * 60 + $s}]]
    }
    regexp -line {User time \(seconds\):\s*([0-9.]+)} $text -> user
    regexp -line {System time \(seconds\):\s*([0-9.]+)} $text -> system
    if {[regexp -line {Maximum resident set size \(kbytes\):\s*(\d+)} $text -> kb]} {
        set peak [format %.0f [expr {$kb / 1024.0}]]
    }
    set cpu [expr {$user ne "" && $system ne "" ? [format %.0f [expr {$user + $system}]] : ""}]
    return [list $wall $cpu $peak]
}

# Runs that the available memory holds
proc mincycle::room {meminfo} {
    variable run_gb
    if {![regexp -line {^MemAvailable:\s+(\d+)\s+kB} $meminfo -> kb]} { error "no MemAvailable in the memory report" }
    return [expr {int($kb / 1048576.0 / $run_gb)}]
}

# Runs at once: at most cap, and no more than the available memory holds, at least one
proc mincycle::jobs {meminfo cap} {
    return [expr {max(1, min([room $meminfo], $cap))}]
}

proc mincycle::meminfo {} {
    set f [open /proc/meminfo]
    set text [read $f]
    close $f
    return $text
}

# CSV

proc mincycle::csv_text {rows comments} {
    variable header
    set lines {}
    foreach c $comments { lappend lines "# $c" }
    lappend lines [join $header ,]
    foreach row $rows {
        lappend lines [join [lmap key $header { dict get $row $key }] ,]
    }
    return "[join $lines \n]\n"
}

# The rows of a CSV that csv_text wrote, each a dict of the header's keys. Comment lines are skipped; a wrong header,
# a garbled line, a field out of its kind or a pass of fewer than every bit is an error.
proc mincycle::csv_parse {path} {
    variable header
    variable bits
    if {![file readable $path]} { error "no CSV file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set lines [lsearch -all -inline -not -regexp $lines {^#}]
    if {[lindex $lines 0] ne [join $header ,]} { error "the file $path has no header [join $header ,]" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} { error "garbled line '$line' in $path" }
        set row {}
        foreach key $header value $fields { dict set row $key $value }
        dict with row {
            set bad [expr {
                $mode ni {FAST LOW} || ![regexp {^\w+$} $corner] || ![string is double -strict $period_ns]
                || ($bits_ok ne "" && ![string is integer -strict $bits_ok])
                || ($bits_total ne "" && ![string is integer -strict $bits_total])
                || $result ni {pass fail} || $shortest ni {0 1} || $netlist ni {schematic drawn}
                || ![regexp {^\d{4}-\d\d-\d\d$} $date] || $run eq ""
                || ($wall_s ne "" && ![string is double -strict $wall_s])
                || ($cpu_s ne "" && ![string is double -strict $cpu_s])
                || ($peak_mb ne "" && ![string is double -strict $peak_mb])
            }]
            if {!$bad && $result eq "pass" && ($bits_ok ne $bits || $bits_total ne $bits)} { set bad 1 }
            if {!$bad && $shortest && $result ne "pass"} { set bad 1 }
        }
        if {$bad} { error "bad field in line '$line' of $path" }
        lappend rows $row
    }
    return $rows
}

# The CSV's lines "Invocation ...", without their "# "
proc mincycle::csv_invocations {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return [lmap line [regexp -all -inline -line {^# Invocation .*$} $text] { string range $line 2 end }]
}

# The results {period pass} of one search among the rows, only those on its grid if one is given
proc mincycle::results {rows mode corner {grid {}}} {
    set out {}
    foreach row $rows {
        if {[dict get $row mode] ne $mode || [dict get $row corner] ne $corner} { continue }
        if {[llength $grid] && [catch {index $grid [dict get $row period_ns]}]} { continue }
        lappend out [list [dict get $row period_ns] [expr {[dict get $row result] eq "pass"}]]
    }
    return $out
}

# Runs

namespace eval mincycle {
    # Per search (mode and corner): grid, rows, running, state ("" while searching, else how it ended).
    variable searches {}
    variable rows {}
    variable running 0
    variable done 0
    variable fatal ""
    variable options {}
    variable invocations {}
}

proc mincycle::command {mode corner period} {
    variable dir
    variable options
    set name [bench $mode $period]
    set cmd [list signoff sim $dir/mincycle.toml $name --corner $corner -j 1 --out $dir/runs/${name}_$corner]
    if {[dict get $options schematic]} { lappend cmd --schematic }
    return $cmd
}

proc mincycle::launch {key period} {
    variable dir
    variable searches
    variable running
    lassign $key mode corner
    set name [bench $mode $period]
    set out $dir/runs/${name}_$corner
    file delete -force $out $out.log $out.time
    set cmd [command $mode $corner $period]
    puts "[join $cmd]    (started [clock format [clock seconds] -format %H:%M:%S])"
    set log [open $out.log w]
    set chan [open |[list /usr/bin/time -v -o $out.time {*}$cmd 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list mincycle::collect $key $period $chan $log]
    dict set searches $key running $period
    incr running
}

proc mincycle::collect {key period chan log} {
    puts -nonewline $log [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            NONE        { set status 0 }
            default     { set status "failed: $message" }
        }
    }
    close $log

    # An error here stops the search once the other runs have ended, rather than leaving the event loop waiting.
    variable searches
    variable running
    variable fatal
    dict set searches $key running ""
    incr running -1
    if {[catch {finish $key $period $status} message] && $fatal eq ""} { set fatal $message }
    if {[catch pump message] && $fatal eq ""} { set fatal $message }
    if {$fatal ne "" && $running == 0} { set mincycle::done 1 }
}

proc mincycle::finish {key period status} {
    variable dir
    variable searches
    variable rows
    variable options
    lassign $key mode corner
    set name [bench $mode $period]
    set out $dir/runs/${name}_$corner
    set f [open $out.log]; set text [read $f]; close $f
    dict set searches $key count [expr {[dict get $searches $key count] + 1}]
    if {$status eq "2"} {
        puts stderr $text
        error "signoff could not read the configuration $dir/mincycle.toml (exit 2)"
    }
    set time ""
    if {[file readable $out.time]} { set f [open $out.time]; set time [read $f]; close $f }
    set o [outcome $name $corner $status $text]
    lassign [usage $time] wall cpu peak
    set row [dict create mode $mode corner $corner period_ns [format %.6g $period] \
        bits_ok [dict get $o bits_ok] bits_total [dict get $o bits_total] \
        result [expr {[dict get $o pass] ? "pass" : "fail"}] shortest 0 wall_s $wall cpu_s $cpu peak_mb $peak \
        netlist [expr {[dict get $options schematic] ? "schematic" : "drawn"}] \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] run $out]
    lappend rows $row
    puts [format "%-4s %-5s %6s ns  %-4s bits_ok %-4s wall %5s s  cpu %5s s  peak %5s MB  %s" $mode $corner \
        [dict get $row period_ns] [dict get $row result] [dict get $row bits_ok] $wall $cpu $peak [dict get $o why]]
    write
}

# Starts every run that may start now, and ends the event loop when nothing is left.
proc mincycle::pump {} {
    variable searches
    variable rows
    variable running
    variable options
    variable run_gb
    variable done
    variable fatal
    if {$fatal ne ""} { return }
    dict for {key s} $searches {
        if {[dict get $s state] ne "" || [dict get $s running] ne ""} { continue }
        lassign $key mode corner
        set period [next [dict get $s grid] [results $rows $mode $corner [dict get $s grid]]]
        if {$period eq ""} {
            dict set searches $key state done
            continue
        }
        if {[dict get $s count] >= [dict get $options runs]} {
            dict set searches $key state "stopped after [dict get $s count] runs, with $period ns still to run"
            continue
        }
        if {$running >= [dict get $options jobs]} { continue }
        if {$running > 0 && [room [meminfo]] < 1 + $running} {
            puts "waiting for a run to end: less than [expr {$run_gb * (1 + $running)}] GB free"
            continue
        }
        launch $key $period
    }
    if {$running == 0} { set done 1 }
}

# The CSV with every search's answer marked
proc mincycle::write {} {
    variable root
    variable rows
    variable searches
    variable options
    variable dir
    variable invocations
    set marked {}
    foreach row $rows {
        set key [list [dict get $row mode] [dict get $row corner]]
        if {[dict exists $searches $key]} {
            set g [dict get $searches $key grid]
            set best [shortest $g [results $rows {*}$key $g]]
            dict set row shortest [expr {$best ne "" && abs($best - [dict get $row period_ns]) < 1e-6}]
        }
        lappend marked $row
    }
    set netlist [expr {[dict get $options schematic] ? "the schematic column" : "the drawn column, extracted"}]
    set dates [lsort -unique [lmap row $rows { dict get $row date }]]
    set comments [list \
        "Generated by meas/mincycle.tcl (make min-cycle) from the signoff runs of [join $dates {, }], on $netlist." \
        "Each run: signoff sim $dir/mincycle.toml BENCH --corner CORNER -j 1 --out $dir/runs/BENCH_CORNER[expr {[dict get $options schematic] ? " --schematic" : ""}]," \
        "with BENCH the mode's pattern bench and its period (pattern_fast_t7p5 at 7.5 ns)." \
        "shortest = 1 marks each search's answer: the shortest period that read all $mincycle::bits bits with no failing period above it."]
    lappend comments {*}$invocations
    set f [open [file join $root [dict get $options csv]] w]
    puts -nonewline $f [csv_text $marked $comments]
    close $f
}

proc mincycle::table {} {
    variable searches
    variable rows
    set lines [list [format "%-4s %-5s %-10s %-14s %-5s %s" mode corner "shortest" "bits_ok" runs "periods run (ns)"]]
    set bad 0
    dict for {key s} $searches {
        lassign $key mode corner
        set results [results $rows $mode $corner [dict get $s grid]]
        set best [shortest [dict get $s grid] $results]
        set bits ""
        foreach row $rows {
            if {$best ne "" && [dict get $row mode] eq $mode && [dict get $row corner] eq $corner
                && abs([dict get $row period_ns] - $best) < 1e-6} {
                set bits "[dict get $row bits_ok] of [dict get $row bits_total]"
            }
        }
        set runs [lmap r [lsort -real -index 0 $results] { format "%s %s" [lindex $r 0] [expr {[lindex $r 1] ? "pass" : "fail"}] }]
        set shown [expr {$best eq "" ? "none" : "$best ns"}]
        lappend lines [format "%-4s %-5s %-10s %-14s %-5s %s" $mode $corner $shown $bits [llength $results] [join $runs {, }]]
        if {$best eq "" || [dict get $s state] ne "done"} {
            incr bad
            lappend lines "     search not complete: [expr {$best eq "" ? "no period passed" : [dict get $s state]}]"
        } elseif {[index [dict get $s grid] $best] == 1} {
            lappend lines "     the answer lies one step above the floor, which was not run: lower the floor"
        }
        foreach d [disorder $results] {
            lappend lines "     [lindex $d 0] ns passed below a failing [lindex $d 1] ns"
        }
    }
    puts [join $lines \n]
    return $bad
}

proc mincycle::main {argv} {
    variable root
    variable dir
    variable modes
    variable searches
    variable rows
    variable options
    variable max_jobs
    variable done
    variable invocations
    set arguments $argv
    set options [dict create schematic 0 resume 0 jobs "" modes {FAST LOW} corners {ss snfp} runs 6 csv $mincycle::csv]
    set grids {}
    dict for {mode m} $modes { dict set grids $mode [dict get $m grid] }
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --schematic { dict set options schematic 1 }
            --resume    { dict set options resume 1 }
            -j          { set argv [lassign $argv value]; dict set options jobs $value }
            --modes     { set argv [lassign $argv value]; dict set options modes [split $value ,] }
            --corners   { set argv [lassign $argv value]; dict set options corners [split $value ,] }
            --runs      { set argv [lassign $argv value]; dict set options runs $value }
            --csv       { set argv [lassign $argv value]; dict set options csv $value }
            --dir {
                set argv [lassign $argv dir]
                if {[file pathtype $dir] ne "relative" || ".." in [file split $dir]} { error "--dir must lie inside the project" }
            }
            --grid {
                set argv [lassign $argv value]
                lassign [split $value :] mode floor top step
                if {![dict exists $modes $mode]} { error "no mode $mode in --grid $value" }
                dict set grids $mode [list $floor $top $step]
            }
            default { error "unknown option $option" }
        }
    }
    foreach mode [dict get $options modes] { if {![dict exists $modes $mode]} { error "no mode $mode (FAST, LOW)" } }
    foreach corner [dict get $options corners] { if {![regexp {^\w+$} $corner]} { error "bad corner name $corner" } }
    if {![string is integer -strict [dict get $options runs]] || [dict get $options runs] < 1} { error "bad --runs" }
    if {[dict get $options jobs] eq ""} { dict set options jobs [jobs [meminfo] $max_jobs] }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} { error "bad -j" }
    if {![file executable /usr/bin/time]} { error "/usr/bin/time is missing (apt-get install -y time)" }
    cd $root
    file mkdir $dir/stim $dir/runs [file dirname [dict get $options csv]]

    # decks, stimuli and the configuration, for every period of every grid
    set entries {}
    foreach mode [dict get $options modes] {
        set source benches/[dict get $modes $mode bench].sp
        set f [open $source]; set text [read $f]; close $f
        set g [grid {*}[dict get $grids $mode]]
        foreach period $g {
            set name [bench $mode $period]
            set f [open $dir/$name.sp w]
            puts -nonewline $f [deck $text $source $mode $period [dict get $modes $mode cycle]]
            close $f
            exec tclsh benches/stim.tcl checker $period [dict get $modes $mode level] > $dir/stim/$name.spice
            lappend entries [list $mode $period]
        }
    }
    set f [open $dir/mincycle.toml w]; puts -nonewline $f [config $entries]; close $f

    # earlier runs on the same netlist, and the invocations that made them
    set rows {}
    set invocations {}
    set netlist [expr {[dict get $options schematic] ? "schematic" : "drawn"}]
    if {[dict get $options resume] && [file exists [dict get $options csv]]} {
        foreach row [csv_parse [dict get $options csv]] {
            if {[dict get $row netlist] eq $netlist} { lappend rows $row }
        }
        set invocations [csv_invocations [dict get $options csv]]
        puts "resumed [llength $rows] runs from [dict get $options csv]"
    }
    set shown [lmap mode [dict get $options modes] { format "%s %s to %s by %s ns" $mode {*}[dict get $grids $mode] }]
    lappend invocations "Invocation [clock format [clock seconds] -format %Y-%m-%d -gmt 1]: tclsh meas/mincycle.tcl\
        [join $arguments] (corners [join [dict get $options corners] {, }]; grids [join $shown {, }])"

    set searches {}
    foreach mode [dict get $options modes] {
        foreach corner [dict get $options corners] {
            set count [llength [results $rows $mode $corner [grid {*}[dict get $grids $mode]]]]
            dict set searches [list $mode $corner] [dict create grid [grid {*}[dict get $grids $mode]] \
                running "" state "" count $count]
        }
    }
    puts "[dict size $searches] searches, [dict get $options jobs] runs at once, $netlist column"
    set done 0
    pump
    if {!$done} { vwait mincycle::done }
    if {$mincycle::fatal ne ""} { error $mincycle::fatal }
    write
    puts ""
    return [table]
}

if {[info exists argv0] && [file tail $argv0] eq "mincycle.tcl"} {
    if {[catch {mincycle::main $argv} result]} {
        puts stderr "mincycle: $result"
        exit 1
    }
    exit [expr {$result > 0}]
}
