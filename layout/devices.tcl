# ==============================================================================
# devices.tcl  finger rows, pockets and rings for Magic
# ==============================================================================

# ------------------------------------------------------------------------------
# Pitches and clearances (um)
# ------------------------------------------------------------------------------

set sd             0.29   ;# source or drain opening between two gates
set island_gap     0.40   ;# diffusion gap where a row changes source net
set bar_gap        0.10   ;# gate bar above or below the diffusion
set bar_height     0.40
set gate_bus_gap   0.65   ;# diffusion edge to gate bus
set gate_bus_width 0.70
set ring_inset     1.00   ;# diffusion end to p+ ring, along the row
set ring_inset_y   1.75   ;# diffusion edge to p+ ring, across the row
set ring_width     0.50
set well_gap       0.40   ;# p+ ring to n-well hole
set well_inside    1.50   ;# n-well ring inside the deep n-well edge
set well_outside   0.50   ;# n-well ring outside the deep n-well edge
set pocket_margin  [expr {$ring_inset + $ring_width + $well_gap + $well_inside}]
set pocket_gap     6.50   ;# deep n-well spacing, dnwell.2 is 6.3
set substrate_gap  1.00   ;# n-well to the p+ substrate ring
set field_gap      0.075  ;# poly on field to diffusion, poly.4

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a ring of constant width whose outer edge is the given box
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# tap ring with contacts, local interconnect and metal 1
proc tap_ring {tap contact x1 y1 x2 y2 width} {
    ring $tap $x1 $y1 $x2 $y2 $width
    set inset [expr {($width - 0.17) / 2}]
    set a [expr {$x1 + $inset}]
    set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]
    set d [expr {$y2 - $inset}]
    rect $contact [expr {$a + 0.5}] $b [expr {$c - 0.5}] [expr {$b + 0.17}]
    rect $contact [expr {$a + 0.5}] [expr {$d - 0.17}] [expr {$c - 0.5}] $d
    rect $contact $a [expr {$b + 0.5}] [expr {$a + 0.17}] [expr {$d - 0.5}]
    rect $contact [expr {$c - 0.17}] [expr {$b + 0.5}] $c [expr {$d - 0.5}]
    ring li   $x1 $y1 $x2 $y2 $width
    rect mcon [expr {$a + 0.5}] $b [expr {$c - 0.5}] [expr {$b + 0.17}]
    rect mcon [expr {$a + 0.5}] [expr {$d - 0.17}] [expr {$c - 0.5}] $d
    rect mcon $a [expr {$b + 0.5}] [expr {$a + 0.17}] [expr {$d - 0.5}]
    rect mcon [expr {$c - 0.17}] [expr {$b + 0.5}] $c [expr {$d - 0.5}]
    ring m1   $x1 $y1 $x2 $y2 $width
}

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

# bottom, middle and top metal 2 rows over a diffusion of width w
proc bus_rows {w} {
    set gap    0.45
    set margin 0.25
    set height [expr {($w - 2 * $margin - 2 * $gap) / 3.0}]
    set rows {}
    for {set k 0} {$k < 3} {incr k} {
        set y1 [expr {$margin + $k * ($height + $gap)}]
        lappend rows [list $y1 [expr {$y1 + $height}]]
    }
    return $rows
}

proc gate_bus_row {side w} {
    global gate_bus_gap gate_bus_width
    if {$side eq "top"} {
        set y1 [expr {$w + $gate_bus_gap}]
    } else {
        set y1 [expr {-$gate_bus_gap - $gate_bus_width}]
    }
    return [list $y1 [expr {$y1 + $gate_bus_width}]]
}

proc bus_index {name} {
    return [lsearch -exact {bottom middle top} $name]
}

# via 1 from a metal 1 stripe centred at xc onto a bus row
proc stripe_via {xc row} {
    lassign $row y1 y2
    set inset [expr {min(0.1, ($y2 - $y1 - 0.26) / 2)}]
    rect via1 [expr {$xc - 0.13}] [expr {$y1 + $inset}] [expr {$xc + 0.13}] [expr {$y2 - $inset}]
}

proc draw_buses {x1 x2 w} {
    set rows [bus_rows $w]
    foreach k {0 2} {
        lassign [lindex $rows $k] y1 y2
        rect m2 $x1 $y1 $x2 $y2
    }
    foreach side {top bottom} {
        lassign [gate_bus_row $side $w] y1 y2
        rect m2 $x1 $y1 $x2 $y2
    }
}

# metal 3 straps join each gate bus to the drain bus on its own side
proc draw_straps {x1 x2 w count} {
    set rows [bus_rows $w]
    set pitch [expr {($x2 - $x1) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set xc [expr {$x1 + ($k + 0.5) * $pitch}]
        foreach side {bottom top} {
            lassign [gate_bus_row $side $w] g1 g2
            lassign [lindex $rows [bus_index $side]] d1 d2
            set gc [expr {($g1 + $g2) / 2}]
            set dc [expr {($d1 + $d2) / 2}]
            rect via2 [expr {$xc - 0.2}] [expr {$gc - 0.2}] [expr {$xc + 0.2}] [expr {$gc + 0.2}]
            rect via2 [expr {$xc - 0.2}] [expr {$dc - 0.2}] [expr {$xc + 0.2}] [expr {$dc + 0.2}]
            rect m3 [expr {$xc - 0.3}] [expr {min($gc, $dc) - 0.3}] \
                [expr {$xc + 0.3}] [expr {max($gc, $dc) + 0.3}]
        }
    }
}

# the middle row ties the sources to the p+ ring at both ends of the row
proc tie_middle_bus {x1 x2 w} {
    global ring_width
    lassign [lindex [bus_rows $w] 1] y1 y2
    rect m2 $x1 $y1 [expr {$x2 + $ring_width}] $y2
    foreach xc [list [expr {$x1 + $ring_width / 2}] [expr {$x2 + $ring_width / 2}]] {
        stripe_via $xc [list $y1 $y2]
    }
}

# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------

# Source or drain opening whose left edge is x, wired to one bus row. Metal 1
# covers the opening only under its own bus, so it runs under no bus of
# another net and beside the next opening's metal 1 nowhere; the local
# interconnect carries the current along the rest of the opening.
proc draw_stripe {x w row} {
    global sd
    set xc [expr {$x + $sd / 2}]
    rect ndc  [expr {$xc - 0.085}] 0.12 [expr {$xc + 0.085}] [expr {$w - 0.12}]
    rect li   [expr {$xc - 0.085}] 0.04 [expr {$xc + 0.085}] [expr {$w - 0.04}]
    lassign $row r1 r2
    rect mcon [expr {$xc - 0.085}] [expr {max(0.2, $r1)}] [expr {$xc + 0.085}] [expr {min($w - 0.2, $r2)}]
    rect m1   [expr {$xc - 0.13}]  [expr {max(0.14, $r1 - 0.06)}] \
        [expr {$xc + 0.13}] [expr {min($w - 0.14, $r2 + 0.06)}]
    stripe_via $xc $row
}

# poly bar of a unit on one side of the diffusion
proc bar_row {side w} {
    global bar_gap bar_height
    if {$side eq "top"} {
        set y1 [expr {$w + $bar_gap}]
        return [list $y1 [expr {$y1 + $bar_height}]]
    }
    set y2 [expr {-$bar_gap}]
    return [list [expr {$y2 - $bar_height}] $y2]
}

# Poly bar with its gate contacts and local interconnect. A bar wide enough
# carries two contacts at xc +- 0.17, one beside each finger, and grows
# 0.01 um either way for their enclosure. Returns the contacts' extent in y.
proc bar_contacts {left right xc y1 y2} {
    set pc1 [expr {($y1 + $y2) / 2 - 0.085}]
    set pc2 [expr {$pc1 + 0.17}]
    if {$right - $left >= 0.57} {
        set left  [expr {min($left, $xc - 0.305)}]
        set right [expr {max($right, $xc + 0.305)}]
        foreach dx {-0.17 0.17} {
            rect pc [expr {$xc + $dx - 0.085}] $pc1 [expr {$xc + $dx + 0.085}] $pc2
        }
        rect li [expr {$xc - 0.335}] $pc1 [expr {$xc + 0.335}] $pc2
    } else {
        rect pc [expr {$xc - 0.085}] $pc1 [expr {$xc + 0.085}] $pc2
        rect li [expr {$xc - 0.165}] $pc1 [expr {$xc + 0.165}] $pc2
    }
    rect mcon [expr {$xc - 0.085}] $pc1 [expr {$xc + 0.085}] $pc2
    rect poly $left $y1 $right $y2
    return [list $pc1 $pc2]
}

# Two gates around one drain, joined by a poly bar on the gate side. With
# far set, a second bar on the other side is strapped in metal 3 across the
# row to the gate bus, which also joins that bus to the drain bus of its side.
# Magic puts a finger's gate at half its width, so the second bar halves the
# extracted gate resistance.
proc draw_unit {x l w side {far 0}} {
    global sd
    set left  [expr {$x + $sd}]
    set right [expr {$left + 2 * $l + $sd}]
    set xc    [expr {$left + $l + $sd / 2}]
    lassign [bar_row $side $w] bar1 bar2
    lassign [bar_row [opposite $side] $w] far1 far2
    if {$side eq "top"} {
        set end1 [expr {$far ? $far1 : -0.13}]
        set end2 $bar2
    } else {
        set end1 $bar1
        set end2 [expr {$far ? $far2 : $w + 0.13}]
    }
    rect poly $left $end1 [expr {$left + $l}] $end2
    rect poly [expr {$right - $l}] $end1 $right $end2

    # gate contact to its bus
    lassign [bar_contacts $left $right $xc $bar1 $bar2] pc1 pc2
    lassign [gate_bus_row $side $w] g1 g2
    if {$side eq "top"} {
        rect m1 [expr {$xc - 0.13}] [expr {$pc1 - 0.06}] [expr {$xc + 0.13}] [expr {$g2 - 0.04}]
    } else {
        rect m1 [expr {$xc - 0.13}] [expr {$g1 + 0.04}] [expr {$xc + 0.13}] [expr {$pc2 + 0.06}]
    }
    stripe_via $xc [list [expr {$g1 + 0.1}] [expr {$g2 - 0.1}]]
    if {!$far} {
        return $xc
    }

    # Far bar, its via stack and the strap. Metal 3 is painted before the
    # vias, which it would otherwise replace.
    lassign [bar_contacts $left $right $xc $far1 $far2] pc1 pc2
    set fc [expr {($pc1 + $pc2) / 2}]
    lassign [lindex [bus_rows $w] [bus_index $side]] d1 d2
    set gc [expr {($g1 + $g2) / 2}]
    set stops [list $fc [expr {($d1 + $d2) / 2}] $gc]
    rect m1 [expr {$xc - 0.13}] [expr {$fc - 0.18}] [expr {$xc + 0.13}] [expr {$fc + 0.18}]
    rect m2 [expr {$xc - 0.25}] [expr {$fc - 0.2}] [expr {$xc + 0.25}] [expr {$fc + 0.2}]
    rect m3 [expr {$xc - 0.15}] [expr {min($fc, $gc)}] [expr {$xc + 0.15}] [expr {max($fc, $gc)}]
    foreach y $stops {
        rect m3 [expr {$xc - 0.225}] [expr {$y - 0.225}] [expr {$xc + 0.225}] [expr {$y + 0.225}]
    }
    rect via1 [expr {$xc - 0.13}] [expr {$fc - 0.13}] [expr {$xc + 0.13}] [expr {$fc + 0.13}]
    foreach y $stops {
        rect via2 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
    }
    return $xc
}

# A row of units on the diffusion y = 0 to w, from x0. Consecutive units share
# a source opening while their source nets agree; a change of net starts a new
# diffusion island. Each end of the row carries a dummy finger, either a device
# wholly on the net of the end opening or, with ends set to poly, a poly line
# over field tied to the pocket's ring. far gives every unit a second gate
# bar. Returns the right edge of the row, which a device dummy's diffusion
# reaches.
proc draw_row {x0 units devices l w {ends device} {far 0}} {
    global sd island_gap ring_inset ring_width field_gap
    set rows   [bus_rows $w]
    set first  [dict get $devices [lindex $units 0]]
    set last   [dict get $devices [lindex $units end]]
    set x      [expr {$x0 + $sd + $l}]
    if {$ends eq "poly"} {
        draw_field_end [expr {$x - $field_gap - $l}] $l $w [opposite [dict get $first gate]] \
            [expr {$x0 - $ring_inset - $ring_width / 2}]
        set start $x
    } else {
        draw_end $x0 $l $w [lindex $rows [bus_index [dict get $first source]]] \
            [opposite [dict get $first gate]] outer
        set start $x0
    }
    set source ""
    foreach device $units {
        set spec [dict get $devices $device]
        set row_source [lindex $rows [bus_index [dict get $spec source]]]
        set row_drain  [lindex $rows [bus_index [dict get $spec drain]]]
        if {$source ne "" && $source ne [dict get $spec source]} {
            rect ndiff $start 0 [expr {$x + $sd}] $w
            set x     [expr {$x + $sd + $island_gap}]
            set start $x
            set source ""
        }
        if {$source eq ""} {
            draw_stripe $x $w $row_source
        }
        set xc [draw_unit $x $l $w [dict get $spec gate] $far]
        draw_stripe [expr {$xc - $sd / 2}] $w $row_drain
        set x [expr {$x + 2 * ($sd + $l)}]
        draw_stripe $x $w $row_source
        set source [dict get $spec source]
    }
    if {$ends eq "poly"} {
        set edge [expr {$x + $sd + $l + $sd}]
        draw_field_end [expr {$x + $sd + $field_gap}] $l $w [opposite [dict get $last gate]] \
            [expr {$edge + $ring_inset + $ring_width / 2}]
        rect ndiff $start 0 [expr {$x + $sd}] $w
        return $edge
    }
    draw_end $x $l $w [lindex $rows [bus_index [dict get $last source]]] \
        [opposite [dict get $last gate]] inner
    set x [expr {$x + $sd + $l + $sd}]
    rect ndiff $start 0 $x $w
    return $x
}

# Dummy gate whose left edge is x, running past the diffusion into a pad
# on the given side; returns the pad's lower and upper edge.
proc dummy_gate {x l w side} {
    global bar_gap bar_height
    if {$side eq "top"} {
        set pad1 [expr {$w + $bar_gap}]
        set pad2 [expr {$pad1 + $bar_height}]
        rect poly $x -0.13 [expr {$x + $l}] $pad2
    } else {
        set pad2 [expr {-$bar_gap}]
        set pad1 [expr {$pad2 - $bar_height}]
        rect poly $x $pad1 [expr {$x + $l}] [expr {$w + 0.13}]
    }
    return [list $pad1 $pad2]
}

# Poly dummy over field whose left edge is x, tied by local interconnect to the
# ring at ring_x. It keeps the outer finger's poly neighbour 0.075 um further
# out than the row pitch (poly.4) and puts no device on the tank.
proc draw_field_end {x l w side ring_x} {
    lassign [dummy_gate $x $l $w $side] pad1 pad2
    set pc [expr {$x + $l / 2}]
    set p1 [expr {min($x, $pc - 0.165)}]
    set p2 [expr {max($x + $l, $pc + 0.165)}]
    rect poly $p1 $pad1 $p2 $pad2
    set y1 [expr {($pad1 + $pad2) / 2 - 0.085}]
    set y2 [expr {$y1 + 0.17}]
    rect pc [expr {$pc - 0.085}] $y1 [expr {$pc + 0.085}] $y2
    rect li [expr {min($pc - 0.165, $ring_x)}] $y1 [expr {max($pc + 0.165, $ring_x)}] $y2
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Dummy finger at a row end with the outer opening beside it, all on the net
# of the row's end source. At the left end x is the outer opening's left edge,
# at the right end the left edge of the last source opening. The gate contact
# sits on the side away from the neighbour's gate bar and leans outwards, so
# its poly keeps clear of the neighbour's finger.
proc draw_end {x l w row side end} {
    global sd
    set gate [expr {$x + $sd}]
    if {$end eq "outer"} {
        set outer $x
        set p1    [expr {$gate + $l - 0.33}]
    } else {
        set outer [expr {$gate + $l}]
        set p1    $gate
    }
    set p2 [expr {$p1 + 0.33}]
    draw_stripe $outer $w $row
    set xs [expr {$outer + $sd / 2}]

    # pad and contact on the free side
    lassign [dummy_gate $gate $l $w $side] pad1 pad2
    rect poly $p1 $pad1 $p2 $pad2
    set pc [expr {($p1 + $p2) / 2}]
    set y1 [expr {($pad1 + $pad2) / 2 - 0.085}]
    set y2 [expr {$y1 + 0.17}]
    rect pc [expr {$pc - 0.085}] $y1 [expr {$pc + 0.085}] $y2
    rect li [expr {$pc - 0.165}] $y1 [expr {$pc + 0.165}] $y2

    # local interconnect from the contact to the outer opening
    if {$side eq "top"} {
        rect li [expr {$xs - 0.085}] [expr {$w - 0.3}] [expr {$xs + 0.085}] $y2
    } else {
        rect li [expr {$xs - 0.085}] $y1 [expr {$xs + 0.085}] 0.3
    }
    rect li [expr {min($xs, $pc) - 0.085}] $y1 [expr {max($xs, $pc) + 0.085}] $y2
}

# ------------------------------------------------------------------------------
# Pockets, wells and rings
# ------------------------------------------------------------------------------

# p+ ring on the pocket's own p-well, deep n-well, and the n-well ring at its
# edge with an n+ tap. Returns the deep n-well box.
proc draw_pocket {x1 x2 w net} {
    global ring_inset ring_inset_y ring_width well_gap well_inside well_outside
    set r1 [expr {$x1 - $ring_inset - $ring_width}]
    set r2 [expr {$x2 + $ring_inset + $ring_width}]
    set r3 [expr {-$ring_inset_y - $ring_width}]
    set r4 [expr {$w + $ring_inset_y + $ring_width}]
    set h1 [expr {$r1 - $well_gap}]
    set h2 [expr {$r2 + $well_gap}]
    set h3 [expr {$r3 - $well_gap}]
    set h4 [expr {$r4 + $well_gap}]
    set d1 [expr {$h1 - $well_inside}]
    set d2 [expr {$h2 + $well_inside}]
    set d3 [expr {$h3 - $well_inside}]
    set d4 [expr {$h4 + $well_inside}]

    rect pwell $h1 $h3 $h2 $h4
    tap_ring psd psc $r1 $r3 $r2 $r4 $ring_width
    rect dnwell $d1 $d3 $d2 $d4
    set n1 [expr {$d1 - $well_outside}]
    set n3 [expr {$d3 - $well_outside}]
    set n2 [expr {$d2 + $well_outside}]
    set n4 [expr {$d4 + $well_outside}]
    ring nwell $n1 $n3 $n2 $n4 [expr {$well_outside + $well_inside}]
    set t [expr {$well_outside + 0.25}]
    tap_ring nsd nsc [expr {$n1 + $t}] [expr {$n3 + $t}] [expr {$n2 - $t}] [expr {$n4 - $t}] 0.5
    return [list $d1 $d3 $d2 $d4]
}

# n-well between the two pockets, tapped at top and bottom so that both
# n-well rings are one VDD net in metal
proc draw_well_band {left right w} {
    global well_outside
    lassign $left  a1 a3 a2 a4
    lassign $right b1 b3 b2 b4
    set x1 $a2
    set x2 $b1
    set y1 [expr {$a3 - $well_outside}]
    set y2 [expr {$a4 + $well_outside}]
    rect nwell $x1 $y1 $x2 $y2
    set t [expr {$well_outside + 0.25}]
    foreach y [list [expr {$y1 + $t}] [expr {$y2 - $t - 0.5}]] {
        rect nsd  [expr {$x1 - 0.5}] $y [expr {$x2 + 0.5}] [expr {$y + 0.5}]
        rect nsc  [expr {$x1}] [expr {$y + 0.165}] [expr {$x2}] [expr {$y + 0.335}]
        rect li   [expr {$x1 - 0.5}] $y [expr {$x2 + 0.5}] [expr {$y + 0.5}]
        rect mcon [expr {$x1}] [expr {$y + 0.165}] [expr {$x2}] [expr {$y + 0.335}]
        rect m1   [expr {$x1 - 0.5}] $y [expr {$x2 + 0.5}] [expr {$y + 0.5}]
    }
}

# p+ substrate ring on VSS around both pockets
proc draw_substrate_ring {x1 x2 w} {
    global well_outside substrate_gap ring_width
    upvar #0 cross_box box
    set y1 [lindex $box 1]
    set y2 [lindex $box 3]
    set g  [expr {$well_outside + $substrate_gap}]
    tap_ring psd psc [expr {$x1 - $g - $ring_width}] [expr {$y1 - $g - $ring_width}] \
        [expr {$x2 + $g + $ring_width}] [expr {$y2 + $g + $ring_width}] $ring_width
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

proc ring_label_box {box} {
    global well_inside well_gap ring_width
    lassign $box d1 d3 d2 d4
    set x [expr {$d1 + $well_inside + $well_gap}]
    set y [expr {($d3 + $d4) / 2}]
    return [list $x [expr {$y - 0.2}] [expr {$x + $ring_width}] [expr {$y + 0.2}]]
}

proc well_label_box {box} {
    global well_outside
    lassign $box d1 d3 d2 d4
    set x [expr {$d1 + 0.25}]
    set y [expr {($d3 + $d4) / 2}]
    return [list $x [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]]
}

proc substrate_label_box {box} {
    global well_outside substrate_gap ring_width
    lassign $box d1 d3 d2 d4
    set x [expr {$d1 - $well_outside - $substrate_gap - $ring_width}]
    set y [expr {($d3 + $d4) / 2}]
    return [list $x [expr {$y - 0.2}] [expr {$x + $ring_width}] [expr {$y + 0.2}]]
}
