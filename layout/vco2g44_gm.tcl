# ==============================================================================
# vco2g44_gm.tcl  cross pair and auxiliary pair cell
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] devices.tcl]

set design [read_design $::env(DESIGN)]
set build  $::env(BUILD)

# ------------------------------------------------------------------------------
# Sizes from design.toml
# ------------------------------------------------------------------------------

set cross_l       [design_value $design cross_pair.l_um]
set cross_w       [design_value $design cross_pair.finger_um]
set cross_fingers [design_value $design cross_pair.fingers]
set aux_l         [design_value $design aux_pair.l_um]
set aux_w         [design_value $design aux_pair.finger_um]
set aux_fingers   [design_value $design aux_pair.fingers]

# Magic exits with status 0 after a script error, so a refused size exits
# with status 1 itself.
proc refuse {message} {
    puts stderr "vco2g44_gm: $message"
    exit 1
}

if {$cross_w != $aux_w} {
    refuse "the pairs share their buses, so their finger widths must be equal"
}

# Each device gets f/2 units of two fingers, and the row is cut into groups
# of four units ordered ABBA and BAAB in turn. Any whole number of groups
# keeps both devices on a common centroid, so the cross pair takes any
# multiple of 4 fingers, which holds half of every count that the sizing can
# choose. With an odd number of groups (ABBA BAAB ABBA) both row ends fall on
# the same device, which unbalances nothing on the tank because the cross
# pair's end dummies sit wholly on TAIL. The auxiliary pair keeps an even
# number of groups, a multiple of 8 fingers, so that each of its devices has
# one row end beside a field dummy.
proc check_fingers {name count step} {
    if {![string is integer -strict $count] || $count <= 0 || $count % $step != 0} {
        refuse "$name fingers must be a positive multiple of $step\
            for the ABBA and BAAB groups, not '$count'"
    }
}
check_fingers "cross-pair" $cross_fingers 4
check_fingers "auxiliary-pair" $aux_fingers 8

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

# A unit is two fingers around one drain, so a pair of devices with f fingers
# each fills f units, in groups that alternate ABBA and BAAB.
proc abba_order {units first second} {
    set order {}
    for {set k 0} {$k < $units / 4} {incr k} {
        if {$k % 2 == 0} {
            lappend order $first $second $second $first
        } else {
            lappend order $second $first $first $second
        }
    }
    return $order
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

load vco2g44_gm -silent
box 0 0 0 0
snap internal

# Cross pair: M1 drain on OUTP, gate on OUTN; M2 mirrored; sources on TAIL.
# Every unit has gate bars on both sides, which halves the gate resistance
# that Magic extracts. The end dummies sit on TAIL.
set pair_devices [dict create \
    M1 {gate top    drain bottom source middle} \
    M2 {gate bottom drain top    source middle}]
set cross_units [abba_order $cross_fingers M1 M2]
set cross_x     0.0
set cross_end   [draw_row $cross_x $cross_units $pair_devices $cross_l $cross_w device 1]

# Auxiliary pair: M3 gate on OUTP with drain and source on OUTN; M4 mirrored.
# A device dummy at either end would sit wholly on a tank node, so the ends
# carry poly dummies over field on VB.
set aux_devices [dict create \
    M4 {gate top    drain bottom source bottom} \
    M3 {gate bottom drain top    source top}]
set aux_units [abba_order $aux_fingers M4 M3]
set aux_x     [expr {$cross_end + 2 * $pocket_margin + $pocket_gap}]
set aux_end   [draw_row $aux_x $aux_units $aux_devices $aux_l $aux_w poly]

# pockets, rings and wells
set cross_box [draw_pocket $cross_x $cross_end $cross_w TAIL]
set aux_box   [draw_pocket $aux_x $aux_end $aux_w VB]
draw_well_band $cross_box $aux_box $cross_w
draw_substrate_ring [lindex $cross_box 0] [lindex $aux_box 2] $cross_w

# buses along both rows, the auxiliary row's straps and the tail tie
draw_buses [expr {$cross_x - 0.6}] [expr {$aux_end + 0.6}] $cross_w
draw_straps $aux_x $aux_end $aux_w 4
tie_middle_bus [expr {$cross_x - $ring_inset - $ring_width}] \
    [expr {$cross_end + $ring_inset}] $cross_w

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set bus [bus_rows $cross_w]
lassign [lindex $bus 0] y1 y2
port_label OUTP met2 [expr {$cross_x + 0.2}] $y1 [expr {$cross_x + 0.6}] $y2
lassign [lindex $bus 1] y1 y2
port_label TAIL met2 [expr {$cross_x + 0.2}] $y1 [expr {$cross_x + 0.6}] $y2
lassign [lindex $bus 2] y1 y2
port_label OUTN met2 [expr {$cross_x + 0.2}] $y1 [expr {$cross_x + 0.6}] $y2
port_label VB   met1 {*}[ring_label_box $aux_box]
port_label VDD  met1 {*}[well_label_box $cross_box]
port_label VSS  met1 {*}[substrate_label_box $cross_box]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Magic names a cell after the path it is saved to, so the GDS is written
# first and the .mag is saved from inside its own folder.
select top cell
file mkdir [file join $build mag] [file join $build gds]
gds write [file normalize [file join $build gds vco2g44_gm.gds]]
cd [file join $build mag]
save vco2g44_gm
quit -noprompt
