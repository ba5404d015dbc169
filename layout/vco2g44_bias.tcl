# ==============================================================================
# vco2g44_bias.tcl  tail current mirror, filter and decap
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Magic exits with status 0 after a script error, so a refused design exits
# with status 1 itself.
proc refuse {message} {
    puts stderr "vco2g44_bias: $message"
    exit 1
}

if {[catch {set design [read_design $::env(DESIGN)]} message]} {
    refuse $message
}
set build $::env(BUILD)

proc value {key} {
    global design
    if {[catch {design_value $design $key} result]} {
        refuse $result
    }
    if {![string is double -strict $result] || $result <= 0} {
        refuse "design.toml: $key must be a positive number, not '$result'"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Sizes from design.toml
# ------------------------------------------------------------------------------

set length       [value bias.tail_l_um]
set unit_fingers [value bias.mn0_fingers]
set ratio        [value bias.mirror_ratio]
set filter_mohm  [value bias.filter_mohm]
set decap_pf     [value bias.decap_pf]
set finger       [value cross_pair.finger_um]

# gradetank.schematic's filter_length_um and decap_units, with its figures
set filter_um [expr {round($filter_mohm * 1e6 / 7374.0 * 10) / 10.0}]
set mim_units [expr {max(1, round($decap_pf / 1.265))}]
set mim_um    25

foreach {name count} [list mn0_fingers $unit_fingers mirror_ratio $ratio] {
    if {![string is integer -strict $count]} {
        refuse "bias.$name must be a whole number, not '$count'"
    }
}
set mirror_fingers [expr {$unit_fingers * $ratio}]

# the source, drain and gate buses share the finger's height
if {$finger < 3.0} {
    refuse "fingers of $finger um leave no room for the source and drain buses; 3 um is the least"
}

# ------------------------------------------------------------------------------
# Floorplan rules
# ------------------------------------------------------------------------------

# the generator's finger pitch at this length and its poly end below the
# diffusion
set pitch      [expr {$length + 0.29}]
set end_poly   0.13
set piece_gap  0.40   ;# diffusion gap between generated pieces
set rows       2
set row_pitch  [expr {$finger + 3.0}]
set ring_gap   1.50   ;# ring to anything inside
set mim_gap    4.00   ;# channel between the two decap blocks, carries IBIAS
set mim_cols   2      ;# columns of each decap block
set plate_x    12.70  ;# first column's top plate centre from the block's edge
set column_x   28.06  ;# column pitch of the generated 25 um units
set max_width  130.0

# MN0 is split into one piece in the middle of each row, so both rows see
# the same centroid, and each row holds half of MN1 on either side of it.
if {$unit_fingers % $rows != 0} {
    refuse "mn0_fingers must split evenly over the $rows rows, not $unit_fingers"
}
if {$mirror_fingers % (2 * $rows) != 0} {
    refuse "MN1's $mirror_fingers fingers must split evenly over both sides of $rows rows"
}
set centre_fingers [expr {$unit_fingers / $rows}]
set side_fingers   [expr {$mirror_fingers / (2 * $rows)}]
set dummy_fingers  2

# Two blocks of MIM units with the IBIAS channel between them; a block has
# two columns and up to three rows.
if {$mim_units % (2 * $mim_cols) != 0 || $mim_units > 6 * $mim_cols} {
    refuse "$mim_units MIM units do not fill two blocks of $mim_cols columns and at most 3 rows"
}
set mim_rows [expr {$mim_units / (2 * $mim_cols)}]

proc piece_width {fingers} {
    global pitch
    return [expr {$fingers * $pitch + 0.29}]
}

set row_width [expr {2 * [piece_width $side_fingers] + [piece_width $centre_fingers] \
    + 2 * [piece_width $dummy_fingers] + 4 * $piece_gap}]

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

load vco2g44_bias -silent
box 0 0 0 0
units microns

# places a generated device with its bounding box's lower left at x y and
# returns that box
proc place {name x y} {
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    set placed [box values]
    select clear
    box 0 0 0 0
    return $placed
}

proc generate {device name args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set size [box values]
    select clear
    return [list [expr {[lindex $size 2] - [lindex $size 0]}] [expr {[lindex $size 3] - [lindex $size 1]}]]
}

proc nfet {name fingers} {
    global finger length
    return [generate sky130_fd_pr__nfet_01v8 $name w $finger l $length nf $fingers \
        guard 0 topc 1 botc 0]
}

# decap blocks
lassign [generate sky130_fd_pr__cap_mim_m3_1 CDL w $mim_um l $mim_um nx $mim_cols ny $mim_rows] \
    block_width block_height

# Filter resistor as a snake of an even number of segments, so both ends lie
# at its foot, short enough to sit under the left decap block.
set segments 2
while {$filter_um / $segments > $block_height - 6.0} {
    incr segments 2
}
set segment_um [expr {round($filter_um / $segments / 0.005) * 0.005}]
lassign [generate sky130_fd_pr__res_xhigh_po_0p35 RF l $segment_um nx $segments snake 1 guard 0] \
    resistor_width resistor_height
if {$resistor_width > $block_width - 3.0} {
    refuse "the ${filter_um} um filter resistor does not fit under a decap block"
}

set content [expr {max($row_width, 2 * $block_width + $mim_gap)}]
set width   [expr {$content + 2 * ($ring_width + $ring_gap)}]
if {$width > $max_width} {
    refuse "MN1's $mirror_fingers fingers make the cell [format %.1f $width] um wide,\
        more than the rows can hold within $max_width um"
}
set centre [expr {$width / 2}]

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

set mim_bottom [expr {$ring_width + 2.0}]
set mim_top    [expr {$mim_bottom + $block_height}]
set ng_bar     [list [expr {$mim_top + 0.8}] [expr {$mim_top + 2.2}]]
set row_base   [expr {$mim_top + 4.0}]
set row_top    [expr {$row_base + ($rows - 1) * $row_pitch}]
set height     [expr {$row_top + $finger + 4.0}]
set tail_bar   [list [expr {$height - 2.5}] $height]

# bus bands of a row, from its diffusion's lower edge
proc band {base name} {
    global finger
    switch $name {
        source      { return [list [expr {$base + 0.4}] [expr {$base + 0.4 * $finger}]] }
        drain       { return [list [expr {$base + 0.6 * $finger - 0.1}] [expr {$base + $finger - 0.4}]] }
        gate        { return [list [expr {$base + $finger + 0.16}] [expr {$base + $finger + 0.96}]] }
        gate_metal1 { return [list [expr {$base + $finger + 0.16}] [expr {$base + $finger + 0.76}]] }
    }
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

# Wires one generated piece whose diffusion starts at x and base. Stripes
# alternate source and drain from the left; metal 1 is widened to carry via 1.
# role is mirror, diode or dummy.
proc wire_piece {x base fingers role} {
    global pitch finger
    set right [expr {$x + [piece_width $fingers]}]
    lassign [band $base source] s1 s2
    lassign [band $base drain] d1 d2
    lassign [band $base gate] g1 g2
    lassign [band $base gate_metal1] bar1 bar2

    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$x + 0.145 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$xc - 0.13}] [expr {$base - 1.3}] [expr {$xc + 0.13}] [expr {$base + $finger}]
        } else {
            rect m1 [expr {$xc - 0.13}] $base [expr {$xc + 0.13}] [expr {$base + $finger}]
        }
        if {$k % 2 == 0 || $role eq "dummy"} {
            rect via1 [expr {$xc - 0.13}] [expr {$s1 + 0.1}] [expr {$xc + 0.13}] [expr {$s2 - 0.1}]
        }
        if {$k % 2 == 1} {
            rect via1 [expr {$xc - 0.13}] [expr {$d1 + 0.1}] [expr {$xc + 0.13}] [expr {$d2 - 0.1}]
        }
    }

    # gate contacts joined in metal 1 and dropped onto the gate bus
    set first [expr {$x + 0.31}]
    set last  [expr {$x + 0.77 + ($fingers - 1) * $pitch}]
    rect m1   $first $bar1 $last $bar2
    rect via1 [expr {$first + 0.05}] [expr {$bar1 + 0.14}] [expr {$last - 0.05}] [expr {$bar2 - 0.14}]

    switch $role {
        mirror {
            rect m2 $x $d1 $right $d2
            rect m2 $x $g1 $right $g2
        }
        diode {
            rect m2 $x $d1 $right $g2
        }
        dummy {
            rect m2 $x $s1 $right $g2
        }
    }
    return $right
}

set x0 [expr {$centre - $row_width / 2}]
set tail_straps {}
set gate_straps {}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row_base + $row * $row_pitch}]
    set x $x0
    set pieces [list \
        [list DL$row   $dummy_fingers  dummy] \
        [list MN1L$row $side_fingers   mirror] \
        [list MN0$row  $centre_fingers diode] \
        [list MN1R$row $side_fingers   mirror] \
        [list DR$row   $dummy_fingers  dummy]]
    foreach piece $pieces {
        lassign $piece name fingers role
        nfet $name $fingers
        place $name $x [expr {$base - $end_poly}]
        set right [wire_piece $x $base $fingers $role]

        # strap places along each half of MN1, the same in every row
        if {$role eq "mirror" && $row == 0} {
            set span [expr {$right - $x}]
            foreach fraction {0.1667 0.5 0.8333} {
                lappend tail_straps [expr {$x + $fraction * $span}]
            }
            lappend gate_straps [expr {$x + 0.3333 * $span}]
        }
        set x [expr {$right + $piece_gap}]
    }

    # Substrate tap below the row, so that no diffusion lies 15 um or more
    # from a tap (LU.2); the source stripes reach down to its metal 1.
    set tap1 [expr {$base - 1.3}]
    set tap2 [expr {$base - 0.8}]
    set cut1 [expr {$tap1 + 0.165}]
    set cut2 [expr {$tap2 - 0.165}]
    set end  [expr {$x - $piece_gap}]
    rect psd  $x0 $tap1 $end $tap2
    rect psc  [expr {$x0 + 0.3}] $cut1 [expr {$end - 0.3}] $cut2
    rect li   $x0 $tap1 $end $tap2
    rect mcon [expr {$x0 + 0.3}] $cut1 [expr {$end - 0.3}] $cut2
    rect m1   $x0 $tap1 $end $tap2

    # source bus along the whole row, tied to the ring at both sides
    lassign [band $base source] s1 s2
    rect m2 0 $s1 $width $s2
    foreach xc [list [expr {$ring_width / 2}] [expr {$width - $ring_width / 2}]] {
        rect via1 [expr {$xc - 0.13}] [expr {$s1 + 0.1}] [expr {$xc + 0.13}] [expr {$s2 - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

# TAIL: metal 3 from every row's drain bus to the bar at the top edge
lassign $tail_bar t1 t2
rect m3 0 $t1 $width $t2
foreach xc $tail_straps {
    rect m3 [expr {$xc - 0.6}] [lindex [band $row_base drain] 0] [expr {$xc + 0.6}] $t1
    for {set row 0} {$row < $rows} {incr row} {
        lassign [band [expr {$row_base + $row * $row_pitch}] drain] d1 d2
        rect via2 [expr {$xc - 0.4}] [expr {$d1 + 0.15}] [expr {$xc + 0.4}] [expr {$d2 - 0.15}]
    }
}

# NG: metal 3 from the bar over the decap to every row's gate bus
lassign $ng_bar n1 n2
rect m2 [expr {$ring_width + $ring_gap}] $n1 [expr {$width - $ring_width - $ring_gap}] $n2
set top_gate [lindex [band $row_top gate] 1]
foreach xc $gate_straps {
    rect m3 [expr {$xc - 0.4}] $n1 [expr {$xc + 0.4}] $top_gate
    rect via2 [expr {$xc - 0.2}] [expr {$n1 + 0.3}] [expr {$xc + 0.2}] [expr {$n2 - 0.3}]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [band [expr {$row_base + $row * $row_pitch}] gate] g1 g2
        rect via2 [expr {$xc - 0.2}] [expr {$g1 + 0.2}] [expr {$xc + 0.2}] [expr {$g2 - 0.2}]
    }
}

# IBIAS: metal 3 from the bottom edge up the channel to MN0 in every row
rect m3 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] $top_gate
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row_base + $row * $row_pitch}]
    rect via2 [expr {$centre - 0.3}] [expr {[lindex [band $base drain] 0] + 0.2}] \
        [expr {$centre + 0.3}] [expr {[lindex [band $base gate] 1] - 0.2}]
}

# ------------------------------------------------------------------------------
# Decap
# ------------------------------------------------------------------------------

set left_x  [expr {$centre - $mim_gap / 2 - $block_width}]
set right_x [expr {$centre + $mim_gap / 2}]
# The generator does not place a second use of a cell it has made, so the
# right block is a copy of the left.
place CDL $left_x $mim_bottom
select cell CDL
copy to [format %.3fum $right_x] [format %.3fum $mim_bottom]
identify CDR
select clear

foreach x [list $left_x $right_x] {
    # Bottom plates to the ring: metal 3 down over the ring, with the stack
    # beside and on the ring. The plates start 0.6 um inside the block's box,
    # which the generator's metal 4 links set.
    rect m3   $x 0 [expr {$x + $block_width}] [expr {$mim_bottom + 1.0}]
    rect m2   $x 0 [expr {$x + $block_width}] 1.1
    rect via2 [expr {$x + 0.5}] 0.6 [expr {$x + $block_width - 0.5}] 1.0
    rect via1 [expr {$x + 0.5}] 0.12 [expr {$x + $block_width - 0.5}] 0.38

    # Top plates to NG: a short metal 4 stub from each column's plate over
    # the block's edge onto a metal 3 landing, the only metal 4 drawn here.
    # The generator joins the plates of a column but not the columns.
    for {set column 0} {$column < $mim_cols} {incr column} {
        set xc [expr {$x + $plate_x + $column * $column_x}]
        rect m4   [expr {$xc - 0.4}] [expr {$mim_top - 3.0}] [expr {$xc + 0.4}] $n2
        rect m3   [expr {$xc - 0.6}] $n1 [expr {$xc + 1.6}] $n2
        rect via3 [expr {$xc - 0.25}] [expr {$n1 + 0.45}] [expr {$xc + 0.25}] [expr {$n2 - 0.45}]
        rect via2 [expr {$xc + 0.9}] [expr {$n1 + 0.5}] [expr {$xc + 1.3}] [expr {$n2 - 0.5}]
    }
}

# ------------------------------------------------------------------------------
# Filter resistor
# ------------------------------------------------------------------------------

# under the left block, its far end rising to NG and its near end to IBIAS
set resistor_x [expr {$centre - $mim_gap / 2 - 1.5 - $resistor_width}]
set resistor_y [expr {$mim_bottom + 1.0}]
place RF $resistor_x $resistor_y
set ends [list $resistor_x [expr {$resistor_x + $resistor_width - 0.35}]]
foreach x $ends {
    set y1 $resistor_y
    set y2 [expr {$resistor_y + 2.16}]
    rect li   $x $y1 [expr {$x + 0.35}] $y2
    rect mcon [expr {$x + 0.09}] [expr {$y1 + 0.2}] [expr {$x + 0.26}] [expr {$y2 - 0.2}]
    rect m1   $x $y1 [expr {$x + 0.35}] $y2
    rect via1 [expr {$x + 0.045}] [expr {$y1 + 0.3}] [expr {$x + 0.305}] [expr {$y2 - 0.3}]
}
set far  [lindex $ends 0]
set near [lindex $ends 1]
rect m2 [expr {$far - 0.1}] [expr {$resistor_y + 0.2}] [expr {$far + 0.45}] $n2
rect m2 [expr {$near - 0.1}] [expr {$resistor_y + 0.2}] [expr {$centre + 0.5}] [expr {$resistor_y + 1.96}]
rect via2 [expr {$centre - 0.3}] [expr {$resistor_y + 0.5}] [expr {$centre + 0.3}] [expr {$resistor_y + 1.66}]

# ------------------------------------------------------------------------------
# Ring and ports
# ------------------------------------------------------------------------------

tap_ring psd psc 0 0 $width $height $ring_width

port_label IBIAS met3 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 2.0
port_label TAIL  met3 0 $t1 $width $t2
port_label VSS   met1 0 [expr {$height / 2 - 0.2}] $ring_width [expr {$height / 2 + 0.2}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts "vco2g44_bias: [format %.2f $width] x [format %.2f $height] um,\
    MN1 $mirror_fingers fingers in $rows rows, RF $segments x $segment_um um"

# Magic names a cell after the path it is saved to, so the GDS is written
# first and the cells are saved from inside their own folder.
select top cell
file mkdir [file join $build mag] [file join $build gds]
gds write [file normalize [file join $build gds vco2g44_bias.gds]]
cd [file join $build mag]
writeall force
quit -noprompt
