# ==============================================================================
# vco2g44_core.tcl  gm, tank and bias cells placed and wired
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] devices.tcl]

set design [read_design $::env(DESIGN)]
set build  $::env(BUILD)
set mag    [file normalize [file join $build mag]]

proc refuse {message} {
    puts stderr "vco2g44_core: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Spacings (um)
# ------------------------------------------------------------------------------

set cell_gap     2.0    ;# ring to ring between the stacked cells
set channel_gap  2.0    ;# cell edge to the nearest channel line
set line_pitch   1.2    ;# met2 lines of a channel
set line_width   0.5
set tank_width   3.0    ;# met4 of OUTP and OUTN
set tank_jog     1.6    ;# met4 across the gm cell to its buses
set tail_width   1.0    ;# met3 from the gm cell's tail bus to the bias cell
set port_depth   1.0    ;# port shapes at the core's edges

# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------

# Labels of a saved cell as name {layer x1 y1 x2 y2} in um. The layout
# scripts of the subcells write them with 'port make', one shape a port.
proc cell_labels {cell} {
    global mag
    set path [file join $mag $cell.mag]
    if {[catch {open $path r} file]} { refuse "no $path; draw $cell first" }
    set text [read $file]
    close $file
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        refuse "$path has no magscale line"
    }
    set scale [expr {0.01 * $numerator / double($denominator)}]
    set labels [dict create]
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -line -inline \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }
    return $labels
}

proc label_box {labels cell name} {
    if {![dict exists $labels $name]} { refuse "$cell has no port $name" }
    return [lrange [dict get $labels $name] 1 4]
}

# Places a cell with its origin at (x, y) um and returns its box in um.
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
    set box {}
    foreach value [box values] { lappend box [expr {$value / 200.0}] }
    return $box
}

proc shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect m2   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3   [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

# Magic fills a contact area with cuts, so one area gives the array
proc via3_at {x y} {
    rect m3   [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4   [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load vco2g44_core -silent
addpath $mag
snap internal

set gm_labels   [cell_labels vco2g44_gm]
set tank_labels [cell_labels vco2g44_tank]
set bias_labels [cell_labels vco2g44_bias]

# The core's axis is the middle of the gap between the gm cell's two deep
# n-well pockets, the only place where its buses are free of met3 and where
# both tank nodes can drop onto them side by side.
set gm_box  [place vco2g44_gm gm 0 0]
lassign [label_box $gm_labels vco2g44_gm VB] vb_x1
set axis [expr {$vb_x1 - $well_inside - $well_gap - $pocket_gap / 2}]

# tank above, its OUTP and OUTN bars mirrored about the axis
lassign [label_box $tank_labels vco2g44_tank OUTP] p1 - p2
lassign [label_box $tank_labels vco2g44_tank OUTN] n1 - n2
set tank_axis [expr {($p1 + $p2 + $n1 + $n2) / 4}]
set tank_box  [place vco2g44_tank tank 0 0]
set tank_dx   [expr {$axis - $tank_axis}]
set tank_dy   [expr {[lindex $gm_box 3] + $cell_gap - [lindex $tank_box 1]}]
delete
set tank_box  [place vco2g44_tank tank $tank_dx $tank_dy]

# bias below, centred on the axis
set bias_box [place vco2g44_bias bias 0 0]
set bias_dx  [expr {$axis - ([lindex $bias_box 0] + [lindex $bias_box 2]) / 2}]
set bias_dy  [expr {[lindex $gm_box 1] - $cell_gap - [lindex $bias_box 3]}]
delete
set bias_box [place vco2g44_bias bias $bias_dx $bias_dy]

set left   [expr {min([lindex $gm_box 0], [lindex $tank_box 0], [lindex $bias_box 0])}]
set right  [expr {max([lindex $gm_box 2], [lindex $tank_box 2], [lindex $bias_box 2])}]
set bottom [expr {[lindex $bias_box 1] - $port_depth}]
set top    [expr {[lindex $tank_box 3] + $channel_gap + 2 * $port_depth}]

# ------------------------------------------------------------------------------
# Tank nodes
# ------------------------------------------------------------------------------

# Each bar runs down over the gm cell, which holds no met4, and turns toward
# the axis on its own half of the buses: OUTP on the bottom bus, OUTN on the
# top one. The via stacks stand in the pocket gap, mirrored about the axis.
set rows [bus_rows [design_value $design cross_pair.finger_um]]
foreach {net side row} {OUTP -1 0 OUTN 1 2} {
    lassign [shifted [label_box $tank_labels vco2g44_tank $net] $tank_dx $tank_dy] x1 y1 x2 y2
    lassign [lindex $rows $row] r1 r2
    set ry [expr {($r1 + $r2) / 2}]
    set vx [expr {$axis + $side * 1.5}]
    set half [expr {$tank_jog / 2}]
    rect m4 $x1 [expr {$ry - $half}] $x2 $y1
    rect m4 [expr {min($x1, $vx - $half)}] [expr {$ry - $half}] \
        [expr {max($x2, $vx + $half)}] [expr {$ry + $half}]
    via3_at $vx $ry
    rect m2 [expr {$vx - 0.3}] $r1 [expr {$vx + 0.3}] $r2
    foreach dy {-0.3 0.3} {
        rect via2 [expr {$vx - 0.2}] [expr {$ry + $dy - 0.2}] [expr {$vx + 0.2}] [expr {$ry + $dy + 0.2}]
    }
    port_label $net m4 $x1 [expr {$top - $port_depth}] $x2 $top
    rect m4 $x1 $y2 $x2 $top
}

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# The gm cell's tail bus reaches its p+ ring at both ends of the cross-pair
# row; a met3 line from each end runs down to the bias cell's tail bar.
set cross_end [expr {$axis - $pocket_gap / 2 - $pocket_margin}]
lassign [lindex $rows 1] t1 t2
set ty [expr {($t1 + $t2) / 2}]
lassign [shifted [label_box $bias_labels vco2g44_bias TAIL] $bias_dx $bias_dy] b1 b2 b3 b4
foreach x [list [expr {-$ring_inset - $ring_width / 2}] [expr {$cross_end + $ring_inset + $ring_width / 2}]] {
    if {$x < $b1 + $tail_width || $x > $b3 - $tail_width} {
        refuse "the bias cell's tail bar does not reach under the gm cell's tail bus"
    }
    via2_at $x $ty
    rect m3 [expr {$x - $tail_width / 2}] [expr {($b2 + $b4) / 2}] [expr {$x + $tail_width / 2}] $ty
}

# ------------------------------------------------------------------------------
# Supply and ground
# ------------------------------------------------------------------------------

# The ground rings of the three cells are joined by met1 across the gaps
# beside the axis and at both ends of the gm cell.
foreach {lower upper} [list $bias_box $gm_box $gm_box $tank_box] {
    set y1 [lindex $lower 3]
    set y2 [lindex $upper 1]
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0])}]
    set x2 [expr {min([lindex $lower 2], [lindex $upper 2])}]
    foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 2.25}]] {
        rect m1 $x [expr {$y1 - 0.4}] [expr {$x + 2.0}] [expr {$y2 + 0.4}]
    }
}

# The gm cell's n-well rings join the tank's VDD stub in met3 along the left
# edge and across the top, above the tank.
set vdd_x [expr {$left - $channel_gap - 5 * $line_pitch}]
lassign [centre [label_box $gm_labels vco2g44_gm VDD]] gx gy
via1_at $gx $gy
via2_at $gx $gy
rect m3 [expr {$vdd_x - 0.5}] [expr {$gy - 0.3}] $gx [expr {$gy + 0.3}]
lassign [shifted [label_box $tank_labels vco2g44_tank VDD] $tank_dx $tank_dy] v1 v2 v3 v4
set vy [expr {$top - $port_depth - 0.5}]
rect m3 [expr {$vdd_x - 0.5}] [expr {$gy - 0.3}] [expr {$vdd_x + 0.5}] [expr {$vy + 0.5}]
rect m3 [expr {$vdd_x - 0.5}] [expr {$vy - 0.5}] $v3 [expr {$vy + 0.5}]
rect m3 $v1 $v4 $v3 $top
port_label VDD m3 $v1 [expr {$top - $port_depth}] $v3 $top

# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

# VTUNE and the bits leave the tank's left edge in met3 and run down the left
# channel in met2 to the core's bottom edge.
set lines {VTUNE B0 B1 B2}
foreach net $lines index {0 1 2 3} {
    lassign [shifted [label_box $tank_labels vco2g44_tank $net] $tank_dx $tank_dy] x1 y1 x2 y2
    set x [expr {$left - $channel_gap - $index * $line_pitch}]
    set y [expr {($y1 + $y2) / 2}]
    rect m3 [expr {$x - 0.3}] $y1 $x2 $y2
    via2_at $x $y
    rect m2 [expr {$x - $line_width / 2}] $bottom [expr {$x + $line_width / 2}] $y
    port_label $net m2 [expr {$x - $line_width / 2}] $bottom [expr {$x + $line_width / 2}] \
        [expr {$bottom + $port_depth}]
}

# VB leaves the auxiliary pocket's ring on its right side and runs down the
# right channel.
lassign [label_box $gm_labels vco2g44_gm VB] - vy1 - vy2
set ring_right [expr {[lindex $gm_box 2] - $well_outside - $substrate_gap - $ring_width - $well_inside \
    - $well_gap - $ring_width / 2}]
set vby [expr {($vy1 + $vy2) / 2}]
set vbx [expr {$right + $channel_gap}]
via1_at $ring_right $vby
rect m2 $ring_right [expr {$vby - 0.25}] [expr {$vbx + $line_width / 2}] [expr {$vby + 0.25}]
rect m2 [expr {$vbx - $line_width / 2}] $bottom [expr {$vbx + $line_width / 2}] [expr {$vby + 0.25}]
port_label VB m2 [expr {$vbx - $line_width / 2}] $bottom [expr {$vbx + $line_width / 2}] \
    [expr {$bottom + $port_depth}]

# IBIAS and VSS at the bottom edge
lassign [shifted [label_box $bias_labels vco2g44_bias IBIAS] $bias_dx $bias_dy] x1 y1 x2 y2
rect m3 $x1 $bottom $x2 $y2
port_label IBIAS m3 $x1 $bottom $x2 [expr {$bottom + $port_depth}]
lassign [shifted [label_box $bias_labels vco2g44_bias VSS] $bias_dx $bias_dy] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 $y2
port_label VSS m1 $x1 $y1 $x2 $y2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir [file join $build mag] [file join $build gds]
gds write [file normalize [file join $build gds vco2g44_core.gds]]
cd [file join $build mag]
save vco2g44_core
quit -noprompt
