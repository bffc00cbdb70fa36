# Piecewise-linear signals {t v t v ...} (t in ns) for the generators of the tests' wrdata tables.

# A pulse from base to base + height whose edges, each edge ns long, are centred on up and down (ns), so that its
# area is height times (down - up).
proc pulse {up down {height {}} {base 0} {edge 0.1}} {
    if {$height eq ""} { set height $::vdd }
    set h [expr {$edge / 2.0}]
    set top [expr {$base + $height}]
    return [list [expr {$up - $h}] $base [expr {$up + $h}] $top [expr {$down - $h}] $top [expr {$down + $h}] $base]
}

# A step through half supply at t (ns), from level from to the other rail, over edge ns.
proc step {t from {edge 0.2}} {
    set h [expr {$edge / 2.0}]
    set to [expr {$from == 0 ? $::vdd : 0}]
    return [list [expr {$t - $h}] $from [expr {$t + $h}] $to]
}

# Value of a piecewise-linear list at t; flat outside it.
proc pwl_at {points t} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$t <= $t0} { return $v0 }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}] }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Sum of piecewise-linear lists, on the union of their breakpoints.
proc pwl_sum {args} {
    set times {}
    foreach points $args { foreach {t v} $points { lappend times $t } }
    set out {}
    foreach t [lsort -real -unique $times] {
        set v 0.0
        foreach points $args { set v [expr {$v + [pwl_at $points $t]}] }
        lappend out $t $v
    }
    return $out
}
