# BAUM critical column in Magic: leaf layouts, placement and wiring (make layout runs it in build/layout)

# coordinates are in um; Magic's internal unit is 5 nm
drc off
snap internal
set um 200

proc rect {layer x1 y1 x2 y2} {
    global um
    box values [expr {round($x1*$um)}] [expr {round($y1*$um)}] [expr {round($x2*$um)}] [expr {round($y2*$um)}]
    paint $layer
}

# square of side s centred on (x, y)
proc sq {layer x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc newcell {name} {
    load $name
    box values 0 0 0 0
}

proc place {cell x y {orient ""}} {
    global um
    box values 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent [expr {round($x*$um)}] [expr {round($y*$um)}]
    } else {
        getcell $cell child 0 0 parent [expr {round($x*$um)}] [expr {round($y*$um)}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---- Bitcell: 6T core and wiring, without its read stack
# Rows are 2.96 um high and 4.845 um wide. Rails sit on the cell edges (vss at y = 0, vdd at y = H) and are drawn
# across them, so a mirrored neighbour paints the same rail, tap and contact.
set H 2.96
set W 4.845
set yc 1.09

newcell bitcell

# chain A: wbl PGL q PDL vss PDR qb PGR wblb
rect ndiff 2.65 0.90 4.71 1.32
foreach x {2.935 3.365 3.845 4.275} { rect poly $x 0.77 [expr {$x + 0.15}] 1.45 }
foreach x {2.71 3.14 3.595 4.05 4.48} {
    rect ndiffc $x 1.11 [expr {$x + 0.17}] 1.28
    rect li $x 1.03 [expr {$x + 0.17}] 1.36
}

# pull-ups 0.42/0.30: each gate widens to 0.30 um above the qb contact, and the strip grows 0.125 um each way
rect pdiff 2.955 2.305 4.405 2.725
foreach x {3.015 3.595 4.175} {
    rect pdiffc $x 2.345 [expr {$x + 0.17}] 2.515
}
rect li 3.015 2.265 3.31 2.595
rect li 3.595 2.265 3.765 2.595
rect li 4.05 2.265 4.345 2.595
rect poly 3.365 1.32 3.515 2.855
rect poly 3.845 1.32 3.995 2.855
rect poly 3.24 2.15 3.54 2.855
rect poly 3.82 2.15 4.12 2.855
rect nwell 0 2.125 $W $H

# q: poly contacts on RPD and PDR at y1, m1 from the pull-down drain up to the pull-up drain
rect poly 1.095 1.40 2.095 1.81
rect poly 3.785 1.48 4.055 1.81
sq pc 1.925 1.645
sq pc 3.92 1.645
rect li 1.76 1.56 4.085 1.73
rect li 3.14 1.03 3.31 1.73
foreach y {1.195 2.43} { sq mcon 3.225 $y }
rect m1 3.11 1.05 3.34 2.575

# qb: poly contact on PDL at y2, li over to the qb m1
rect poly 3.305 1.82 3.575 2.15
sq pc 3.44 1.985
rect li 3.275 1.90 4.22 2.07
foreach y {1.195 1.985 2.43} { sq mcon 4.135 $y }
rect m1 4.02 1.05 4.25 2.575

# write wordline: poly contacts of both pass gates on the wwl track
foreach x {3.01 4.35} {
    rect poly [expr {$x - 0.075}] 0.26 [expr {$x + 0.075}] 0.90
    rect poly [expr {$x - 0.135}] 0.26 [expr {$x + 0.135}] 0.59
    sq pc $x 0.425
    rect li [expr {$x - 0.165}] 0.34 [expr {$x + 0.165}] 0.51
    sq mcon $x 0.425
}
rect m1 0 0.31 $W 0.54

# read wordline: RPG's poly contact under the wwl track, li up to the rwl track
rect poly 0.42 0.26 0.77 0.65
sq pc 0.635 0.425
rect li 0.55 0.26 0.72 0.88
sq mcon 0.635 0.795
rect m1 0 0.68 $W 0.91

# rails, taps and the vertical straps
rect m1 0 -0.17 $W 0.17
rect m1 0 [expr {$H - 0.17}] $W [expr {$H + 0.17}]
rect psubdiff 1.32 -0.125 1.73 0.125
sq psc 1.525 0
rect li 1.36 -0.085 1.69 0.085
sq mcon 1.525 0
rect nsubdiff 1.32 [expr {$H - 0.125}] 1.73 [expr {$H + 0.125}]
sq nsc 1.525 $H
rect li 1.36 [expr {$H - 0.085}] 1.69 [expr {$H + 0.085}]
sq mcon 1.525 $H
rect li 2.15 -0.085 2.32 $yc
sq mcon 2.235 0
rect li 3.595 -0.085 3.765 1.36
sq mcon 3.68 0
rect li 3.595 2.265 3.765 [expr {$H + 0.085}]
sq mcon 3.68 $H
rect m2 1.375 -0.16 1.675 [expr {$H + 0.16}]
sq via1 1.525 0 0.26
rect m2 3.325 -0.16 3.925 [expr {$H + 0.16}]
sq via1 3.625 $H 0.26

# bitlines on metal2, 0.14 um wide with pads at the vias
rect li 0.195 0.925 0.365 1.265
sq mcon 0.28 1.18
rect m1 0.12 1.05 0.44 1.31
sq via1 0.28 1.18 0.26
rect m2 0.21 0 0.35 $H
rect m2 0.15 1.02 0.41 1.34
rect m1 2.635 1.065 2.955 1.325
sq mcon 2.795 1.195
sq via1 2.795 1.195 0.26
rect m2 2.725 0 2.865 $H
rect m2 2.665 1.035 2.925 1.355
rect m1 4.405 1.065 4.725 1.325
sq mcon 4.565 1.195
sq via1 4.565 1.195 0.26
rect m2 4.495 0 4.635 $H
rect m2 4.435 1.035 4.695 1.355
save bitcell

# ---- Read stack: RPG 0.78/0.35 and RPD 0.56/1.0, symmetric about its centre line, so every row's stack is the
# same shape in the same orientation whichever way its bitcell is mirrored.
newcell rstack

# RPG's drain on rbl keeps only 0.04 um of diffusion beyond its contact (0.06 is needed on one pair of sides only)
rect ndiff 0.155 [expr {$yc - 0.39}] 1.02 [expr {$yc + 0.39}]
rect ndiff 1.02 [expr {$yc - 0.28}] 2.38 [expr {$yc + 0.28}]
rect poly 0.42 [expr {$yc - 0.52}] 0.77 [expr {$yc + 0.52}]
rect poly 1.095 [expr {$yc - 0.41}] 2.095 [expr {$yc + 0.41}]
foreach x {0.28 2.235} {
    sq ndiffc $x $yc
    rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$yc + 0.165}]
}
save rstack

# ---- Periphery devices: chains of one diffusion strip, running down the periphery's line grid (0.4 um pitch, line 0
# at y = -1.5, the first line at -2), within the column's pitch. A chain is a list of contact nets and gates
# {net L W flavour}; a contact net that starts with a dot is the shared node of two series devices and gets no
# contact, and one that ends with ! is a drain cut to what the rules need, its contact beside the gate. nfet chains
# end at xn, pfet chains start at xp, with their gate contacts in the gap between; every contact and gate has an m1
# line to its net's metal2 track, and the tracks run over the devices. A net with two tracks has a second name
# (saen, saebn), and the two meet on the net's metal3 line.
set xn 1.2
set xp 2.6
set tracks {
    rbl 0.28  foot 0.28  saebn 0.28  vss 0.68  d 1.08  saen 1.08  q 1.475  db 1.475  x 1.88  wen_c 1.88
    sn 2.28  pre_c_n 2.28  pre_c 2.28  sae 2.28  saeb 2.28  wbl 2.795  vdd 3.625  wblb 4.565
}
proc liney {k} { expr {-1.5 - 0.4 * $k} }

# nets whose drain contacts are joined in li by hand and reach their track from there
set handjoined {rbl}

# where: n or p, then l or r
proc geom {where} {
    global xn xp
    set type [string index $where 0]
    set side [string index $where 1]
    list [expr {$type eq "n" ? "ndiff" : "pdiff"}] [expr {$type eq "n" ? "ndiffc" : "pdiffc"}] \
         [expr {$side eq "l" ? -1 : 1}] [expr {$side eq "l" ? $xn : $xp}] [expr {$type eq "n" ? 0.275 : 0.32}]
}

# line of every item: contacts and short gates one line apart, a 1 um gate two lines from each contact
proc chainlines {k items} {
    set lines {}
    set prev ""
    foreach it $items {
        if {[llength $it] > 1 && [lindex $it 1] > 0.5} { incr k }
        if {[llength $prev] > 1 && [lindex $prev 1] > 0.5} { incr k }
        lappend lines $k
        incr k
        set prev $it
    }
    return $lines
}

# m1 line at y from a device at x to the track of net, with its via
proc line {net x y} {
    global tracks drawn
    set t [dict get $tracks $net]
    set x1 [expr {min($x - 0.145, $t - 0.16)}]
    set x2 [expr {max($x + 0.145, $t + 0.16)}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    lappend drawn [list $y $x1 $x2 $net]
    sq via1 $t $y 0.26
    rect m2 [expr {$t - 0.13}] [expr {$y - 0.16}] [expr {$t + 0.13}] [expr {$y + 0.16}]
}

proc chain {where k0 items {wire 1}} {
    global handjoined
    lassign [geom $where] diff cont sgn edge pcgap
    set lines [chainlines $k0 $items]
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set y [liney [lindex $lines $i]]
        if {[llength $it] > 1} {
            lassign $it g L w flavour side
            set ya [liney [lindex $lines [expr {$i - 1}]]]
            set yb [liney [lindex $lines [expr {$i + 1}]]]
            if {[string index [lindex $items [expr {$i - 1}]] end] eq "!"} { set ya [expr {$y + $L / 2 + 0.265}] }
            if {[string index [lindex $items [expr {$i + 1}]] end] eq "!"} { set yb [expr {$y - $L / 2 - 0.265}] }
            set far [expr {$edge + $sgn * $w}]
            rect $diff [expr {min($edge, $far)}] $yb [expr {max($edge, $far)}] $ya
            set pcx [expr {$edge - $sgn * $pcgap}]
            set xe [expr {$far + $sgn * 0.13}]
            rect poly [expr {min($xe, $pcx)}] [expr {$y - $L / 2}] [expr {max($xe, $pcx)}] [expr {$y + $L / 2}]
            rect poly [expr {$pcx - 0.135}] [expr {$y - 0.165}] [expr {$pcx + 0.135}] [expr {$y + 0.165}]
            if {$flavour ne ""} {
                rect $flavour [expr {min($edge, $far)}] [expr {$y - $L / 2}] [expr {max($edge, $far)}] [expr {$y + $L / 2}]
            }
            sq pc $pcx $y
            rect li [expr {$pcx - 0.165}] [expr {$y - 0.085}] [expr {$pcx + 0.165}] [expr {$y + 0.085}]
            if {$side eq "li"} continue
            sq mcon $pcx $y
            if {$wire} { line $g $pcx $y }
        } else {
            # a contact is as wide as its wider neighbour
            set w 0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n} { set w [expr {max($w, [lindex [lindex $items $j] 2])}] }
            }
            set far [expr {$edge + $sgn * $w}]
            set yk $y
            if {[string index $it end] eq "!"} {
                # drain cut to the rules: contact next to the gate, li down to its line
                set j [expr {[llength [lindex $items [expr {$i - 1}]]] > 1 ? $i - 1 : $i + 1}]
                set yg [liney [lindex $lines $j]]
                set toward [expr {$yg > $y ? 1 : -1}]
                set yk [expr {$yg - $toward * ([lindex [lindex $items $j] 1] / 2 + 0.14)}]
                set it [string trimright $it !]
            } else {
                rect $diff [expr {min($edge, $far)}] [expr {$y - 0.145}] [expr {max($edge, $far)}] [expr {$y + 0.145}]
            }
            if {[string index $it 0] eq "."} continue
            # contacts every 0.34 um across the width, li over them
            set count [expr {max(1, int(($w - 0.12 + 0.17) / 0.34))}]
            set x0 [expr {$edge + $sgn * 0.145}]
            for {set c 0} {$c < $count} {incr c} { sq $cont [expr {$x0 + $sgn * 0.34 * $c}] $yk }
            set x1 [expr {$x0 + $sgn * 0.34 * ($count - 1)}]
            if {$yk != $y} {
                # li kept flush with the contact on the gap side, clear of the gate contact's li
                set xa [expr {$x0 - $sgn * 0.085}]
                set xb [expr {$x1 + $sgn * 0.165}]
                set toward [expr {$yk > $y ? 1 : -1}]
                rect li [expr {min($xa, $xb)}] [expr {min($y - 0.085, $yk + $toward * 0.165)}] [expr {max($xa, $xb)}] [expr {max($y + 0.085, $yk + $toward * 0.165)}]
            } else {
                rect li [expr {min($x0, $x1) - 0.165}] [expr {$y - 0.085}] [expr {max($x0, $x1) + 0.165}] [expr {$y + 0.085}]
            }
            if {$it in $handjoined} continue
            sq mcon $x0 $y
            if {$wire} { line $it $x0 $y }
        }
    }
}

# lines only, for a chain whose devices live in a subcell
proc wires {where k0 items} {
    lassign [geom $where] diff cont sgn edge pcgap
    foreach it $items k [chainlines $k0 $items] {
        if {[llength $it] > 1} {
            if {[lindex $it 4] eq "li"} continue
            line [lindex $it 0] [expr {$edge - $sgn * $pcgap}] [liney $k]
        } elseif {[string index $it 0] ne "."} {
            line [string trimright $it !] [expr {$edge + $sgn * 0.145}] [liney $k]
        }
    }
}

# substrate or well tap at (x, line k), tied to net; a narrow tap stands upright between a strip and the edge
proc tap {type x k net {upright 0}} {
    set y [liney $k]
    lassign {0.3 0.125 0.165 0.085} tx ty lx ly
    if {$upright} { lassign {0.125 0.3 0.085 0.165} tx ty lx ly }
    rect [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}] [expr {$x - $tx}] [expr {$y - $ty}] [expr {$x + $tx}] [expr {$y + $ty}]
    sq [expr {$type eq "n" ? "nsc" : "psc"}] $x $y
    rect li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    sq mcon $x $y
    line $net $x $y
}

# ---- blpre: MPR at the array's edge with its drain on rbl; MPW and MPWB beside the write driver
set blpre_chains {
    pr -2 {rbl! {pre_c_n 0.15 0.42 ""} vdd}
    pr 22 {vdd {wen_c 0.15 0.42 ""} wbl}
    pr 32 {wblb {wen_c 0.15 0.42 ""} vdd}
}
newcell blpre
foreach {where k items} $blpre_chains { chain $where $k $items }
save blpre

# ---- wdrv: the data inverter and two data fingers a side over a shared wen_c foot, one nfet strip from line 20, and
# MPF, which holds the foot at wblb's precharged level while wen_c is low
# Every wbl or wblb line crosses the gap to its far track, so it faces an empty pfet line or its own net.
set wdrv_chains {
    nl 20 {db {d 0.15 0.42 ""} vss {wen_c 0.15 0.84 ""} foot {db 0.15 0.84 ""} wbl {db 0.15 0.84 ""} foot
           {d 0.15 0.84 ""} wblb {d 0.15 0.84 ""} foot {wen_c 0.15 0.84 ""} vss}
    pr 20 {db {d 0.15 0.42 ""} vdd}
    pr 28 {foot {wen_c 0.15 0.42 "" li} wblb}
}
newcell wdrv
foreach {where k items} $wdrv_chains { chain $where $k $items }

# MPF's gate faces the d gate of line 29, so it has no metal1 and takes wen_c by poly down the gap from MPWB's gate
set pcx [expr {$xp - 0.32}]
rect poly [expr {$pcx - 0.075}] [liney 33] [expr {$pcx + 0.075}] [liney 29]
save wdrv

# ---- sense: the skewed inverter with its header and well is a cell of its own, so that rdet can place the same one
set skinv_chains {
    nl 0 {vss {rbl 1.0 0.42 "" li} sn}
    pr 0 {vdd {pre_c 0.18 1.26 ""} .hv {rbl 0.35 0.42 pmoslvt li} sn}
}
newcell skinv
foreach {where k items} $skinv_chains { chain $where $k $items 0 }
rect nwell [expr {$xp - 0.18}] [expr {[liney 4] - 0.325}] [expr {$xp + 1.44}] [expr {[liney 0] + 0.325}]
save skinv

# The latch is one strip each side in the same order, so x, y, sn and q face their own net across the gap and
# reach one track each. The clocked inverters then cross their clocks (the nfet on sae faces the pfet on saeb):
# the pfets' gates sit under the clock lines, and the nfets' gates reach them over a short second track.
set sense_chains {
    nl 6 {q {x 0.15 0.84 ""} vss {sn 0.15 0.42 ""} .xb {saen 0.15 0.42 ""} x {saebn 0.15 0.42 ""} .fb
          {q 0.15 0.42 ""} vss}
    pr 6 {q {x 0.18 1.9 ""} vdd {sn 0.15 0.84 ""} .xa {saeb 0.18 0.84 ""} x {sae 0.18 0.42 ""} .fa
          {q 0.18 0.42 ""} vdd}
}
newcell sense
place skinv 0 0
foreach {where k items} $skinv_chains { wires $where $k $items }

# rbl in li down the gap from MPR's drain past the nfet's gate to the pfet's gate, and on m1 from its top to the
# track, so that the track stops at line -2
set x [expr {$xn + 0.275}]
rect li [expr {$x - 0.085}] [expr {[liney 3] - 0.085}] [expr {$x + 0.085}] [expr {[liney -2] + 0.085}]
rect li [expr {$x - 0.085}] [expr {[liney -2] - 0.085}] [expr {$xp + 0.145}] [expr {[liney -2] + 0.085}]
rect li [expr {$x - 0.085}] [expr {[liney 3] - 0.085}] [expr {$xp - 0.32}] [expr {[liney 3] + 0.085}]
sq mcon $x [liney -2]
line rbl $x [liney -2]
foreach {where k items} $sense_chains { chain $where $k $items }
save sense

# ---- Column: rows 0 to 15 upward from the periphery, odd rows mirrored onto their even neighbour
newcell column
for {set r 0} {$r < 16} {incr r} {
    set y0 [expr {$r * $H}]
    if {$r % 2} {
        place bitcell 0 [expr {$y0 + $H}] v
        place rstack 0 [expr {$y0 + $H - 2 * $yc}]
    } else {
        place bitcell 0 $y0
        place rstack 0 $y0
    }
}
place blpre 0 0
place wdrv 0 0
place sense 0 0

# periphery well, 0.18 um beyond MPR's cut drain and the last contacts, and one substrate and one well tap halfway
# down, within reach of every device
set kend 34
rect nwell [expr {$xn + 0.34}] [expr {[liney $kend] - 0.325}] 4.8 [expr {[liney -1] + 0.34 + 0.18}]
tap p 0.245 16 vss 1
tap n 4.25 16 vdd

# supplies: vss from row 0's rail, vdd straight on from the array's strap
sq via1 [dict get $tracks vss] 0 0.26
sq m2 [dict get $tracks vss] 0 0.32

# lines across the column's width on metal3, so that the columns placed side by side join them
set bars {pre_c_n {-1 pre_c_n} pre_c {1 pre_c} saeb {11 saeb saebn} sae {13 sae saen} wen_c {23 wen_c}}
dict for {net ends} $bars {
    set ends [lassign $ends k]
    set y [liney $k]
    rect m3 0 [expr {$y - 0.15}] $W [expr {$y + 0.15}]
    foreach name $ends {
        set t [dict get $tracks $name]
        rect m2 [expr {$t - 0.14}] [expr {$y - 0.185}] [expr {$t + 0.14}] [expr {$y + 0.185}]
        sq via2 $t $y 0.28
        sq m3 $t $y 0.33
    }
}

# metal2 tracks, 0.14 um wide with pads at the vias: each net spans its lines; nets sharing a track must be apart
set spans [dict create]
foreach {where k items} [concat $blpre_chains $wdrv_chains $skinv_chains $sense_chains] {
    foreach it $items line [chainlines $k $items] {
        set net [string trimright [lindex $it 0] !]
        if {[string index $net 0] ne "." && [lindex $it 4] ne "li"} { dict lappend spans $net $line }
    }
}
dict for {net ends} $bars {
    foreach name [lassign $ends k] { dict lappend spans $name $k }
}
dict lappend spans vss 16
dict lappend spans vdd 16
set ends {vss 0.16 vdd 0 rbl 0 wbl 0 wblb 0}
foreach {net t} $tracks {
    set ks [lsort -integer [dict get $spans $net]]
    set top [expr {[dict exists $ends $net] ? [dict get $ends $net] : [liney [lindex $ks 0]] + 0.16}]
    set bot [expr {[liney [lindex $ks end]] - 0.16}]
    rect m2 [expr {$t - 0.07}] $bot [expr {$t + 0.07}] $top
    lappend used($t) [list $net $top $bot]
}
foreach t [array names used] {
    foreach a $used($t) {
        foreach b $used($t) {
            if {[lindex $a 0] ne [lindex $b 0] && [lindex $a 2] < [lindex $b 1] + 0.14 && [lindex $b 2] < [lindex $a 1] + 0.14} {
                error "tracks of [lindex $a 0] and [lindex $b 0] overlap at x = $t"
            }
        }
    }
}

# lines of two nets on one grid line must not touch
foreach a $drawn {
    foreach b $drawn {
        lassign $a ya a1 a2 na
        lassign $b yb b1 b2 nb
        if {$na ne $nb && abs($ya - $yb) < 0.01 && $a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {
            error "lines of $na and $nb meet at y = $ya"
        }
    }
}

# ports, in the schematic's order: the lines on metal3 at the column's left edge, the rest on their tracks
set index 1
foreach kind {rwl wwl} yw {0.795 0.425} {
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {$r % 2 ? ($r + 1) * $H - $yw : $r * $H + $yw}]
        pin $kind$r m1 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] $index
        incr index
    }
}
foreach net {pre_c_n pre_c wen_c sae saeb d q vdd vss} {
    if {[dict exists $bars $net]} {
        set y [liney [lindex [dict get $bars $net] 0]]
        pin $net m3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}] $index
    } else {
        set t [dict get $tracks $net]
        set y [liney [lindex [lsort -integer [dict get $spans $net]] 0]]
        pin $net m2 [expr {$t - 0.13}] [expr {$y - 0.13}] [expr {$t + 0.13}] [expr {$y + 0.13}] $index
    }
    incr index
}
save column
gds write column
quit -noprompt
