# ==============================================================================
# vco2g44_tank.tcl  varactor and switched MIM bank cell
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] devices.tcl]

set build $::env(BUILD)

# Magic exits with status 0 after a script error, so a refused design exits
# with status 1 itself.
proc refuse {message} {
    puts stderr "vco2g44_tank: $message"
    exit 1
}

if {[catch {set design [read_design $::env(DESIGN)]} message]} {
    refuse $message
}

proc value {design key} {
    if {[catch {design_value $design $key} result]} {
        refuse $result
    }
    if {![string is double -strict $result]} {
        refuse "$key must be a number, not '$result'"
    }
    return [expr {double($result)}]
}

# ------------------------------------------------------------------------------
# Sizes from design.toml
# ------------------------------------------------------------------------------

set var_w     [value $design varactor.w_um]
set var_l     [value $design varactor.l_um]
set var_count [value $design varactor.count]
set bits      [value $design bank.bits]
set mim_w     [value $design bank.mim_w_um]
set mim_l     [value $design bank.mim_l_um]
set switch_w  [value $design bank.switch_um]

# switch cell of gradetank/schematic.py and gradetank/tables.py
set switch_finger  4.0
set switch_l       0.15
set pulldown_ratio 0.25
set pullup_ratio   0.125
set pullup_l       1.0

if {$bits != 3} {
    refuse "the bank is drawn for 3 bits, not '[design_value $design bank.bits]'"
}
set bits 3
if {$var_w < 1.0 || $var_w > 10.0 || $var_l < 0.18 || $var_l > 1.0} {
    refuse "varactor w [design_value $design varactor.w_um] and l [design_value $design varactor.l_um]\
        lie outside 1 to 10 um and 0.18 to 1 um"
}
if {$mim_w < 4.0 || $mim_w > 30.0 || $mim_l < 4.0 || $mim_l > 30.0} {
    refuse "MIM unit [design_value $design bank.mim_w_um] x [design_value $design bank.mim_l_um]\
        lies outside 4 to 30 um"
}
if {[lsearch -exact {4 8 16} [expr {int($switch_w)}]] < 0 || $switch_w != int($switch_w)} {
    refuse "switch width must be 4, 8 or 16 um, not '[design_value $design bank.switch_um]'"
}

# ------------------------------------------------------------------------------
# Geometry (um); the cell is symmetric about x = 0
# ------------------------------------------------------------------------------

set stub_offset   0.145  ;# source or drain stub centre beyond the gate edge
set pad_low       0.21   ;# gate pad patch above the diffusion
set pad_high      0.50
set finger_gap    1.30   ;# diffusion to diffusion of stacked fingers
set bus_inner     1.00   ;# PA and PB buses
set bus_outer     1.90
set column_x      3.00   ;# pull-down and pull-up column
set tap_inner     4.60   ;# tap column beside it
set tap_outer     5.10
set well_outer    5.30   ;# pull-up n-well
set mim_inner     6.00   ;# inner edge of the MIM top plates
set bar_width     4.00   ;# OUTP and OUTN met4 bars
set mim_contact   1.66   ;# bottom plate beyond the top plate on the contact side
set mim_pitch_gap 1.60   ;# plate to plate of one bit, as the generator spaces them
set rail_height   0.60
set line_low      0.90   ;# bit line above the band bottom
set line_high     1.40
set device_start  2.00   ;# first finger's diffusion above the band bottom
set mim_start     3.20   ;# first top plate above the band bottom
set ring_gap      1.50   ;# ring to the nearest well, plate or diffusion
set var_gap       1.20   ;# inner varactor finger edge to the axis
set var_pitch     [expr {$var_l + 1.40}]
set var_row       [expr {$var_w + 1.30}]

# Varactor rows fill the width that the bank takes, with at least 8 fingers
# so that every gate strip reaches the bar, and at most 8 rows.
set bank_edge   [expr {max($mim_inner + $mim_w + $mim_contact, $well_outer)}]
set row_fingers [expr {max(8, int(floor(($bank_edge - $var_gap - 1.0) / $var_pitch)))}]
set row_limit   8

if {$var_count != int($var_count) || $var_count < 1 || $var_count > $row_fingers * $row_limit} {
    refuse "varactor count must be a whole number from 1 to [expr {$row_fingers * $row_limit}]\
        for $row_limit rows of $row_fingers, not '[design_value $design varactor.count]'"
}
set var_count [expr {int($var_count)}]

proc mirror {x1 y1 x2 y2} {
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# painting on both halves
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer {*}[mirror $x1 $y1 $x2 $y2]
}

# vertical tap column with its contacts up to metal 1
proc tap_strip {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    rect li   $x1 $y1 $x2 $y2
    rect m1   $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2}]
    rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect mcon     [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
}

# via stack from metal 1 up to the top layer named, over a box
proc stack {x1 y1 x2 y2 top} {
    set layers {m1 m2 m3 m4}
    set vias   {via1 via2 via3}
    set last [lsearch $layers $top]
    for {set k 0} {$k <= $last} {incr k} {
        rect [lindex $layers $k] $x1 $y1 $x2 $y2
    }
    for {set k 0} {$k < $last} {incr k} {
        rect [lindex $vias $k] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
    }
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

load vco2g44_tank -silent
box 0 0 0 0
snap internal

# One generated cell for every size; its copies are placed by their origin,
# the centre of the device. Every transistor is a single finger with gate
# contacts at both ends, so its origin is the centre of its diffusion.
set generated [dict create]
proc device {kind w l} {
    global generated
    set key "$kind $w $l"
    if {![dict exists $generated $key]} {
        set before [cellname list children vco2g44_tank]
        box 0 0 0 0
        set name "generated[dict size $generated]"
        switch $kind {
            nfet { magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 }
            pfet { magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 }
            var  { magic::gencell sky130::sky130_fd_pr__cap_var_lvt $name w $w l $l nf 1 guard 0 }
            mim  { magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l }
        }
        foreach child [cellname list children vco2g44_tank] {
            if {[lsearch -exact $before $child] < 0} {
                dict set generated $key $child
            }
        }
        select cell $name
        delete
    }
    return [dict get $generated $key]
}

proc place {kind w l x y} {
    set def [device $kind $w $l]
    box 0 0 0 0
    return [getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
}

# Single-finger transistor at (x, y) with its top gate pad wired up to metal
# 2; returns the gate via's centre height. The bottom pad is only grown to
# the least metal 1 area.
proc finger {kind w l x y} {
    global pad_low pad_high
    place $kind $w $l $x $y
    set top    [expr {$y + $w / 2}]
    set bottom [expr {$y - $w / 2}]
    rect m1 [expr {$x - 0.16}] [expr {$top + $pad_low}] [expr {$x + 0.16}] [expr {$top + $pad_high}]
    rect m1 [expr {$x - 0.16}] [expr {$bottom - $pad_high}] [expr {$x + 0.16}] [expr {$bottom - $pad_low}]
    set yc [expr {$top + ($pad_low + $pad_high) / 2}]
    rect m2   [expr {$x - 0.16}] [expr {$yc - 0.19}] [expr {$x + 0.16}] [expr {$yc + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    return $yc
}

# metal 1 flag from a stub at xs towards x
proc flag {xs x y} {
    rect m1 [expr {min($xs, $x) - 0.115}] [expr {$y - 0.13}] [expr {max($xs, $x) + 0.115}] [expr {$y + 0.13}]
}

# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

# Each bit is a band: a p+ rail on VSS at the bottom, the bit line in metal 2
# above it, the switch fingers stacked on the axis, the pull-downs and the
# pull-ups stacked in a column on either side, and the VDD line at the top.
# Its MIM units stand in a column under the tank bar of their side.
proc fingers_of {width} {
    global switch_finger
    set count [expr {max(1, int(ceil($width / $switch_finger - 1e-9)))}]
    return [list $count [expr {$width / $count}]]
}

# stacked single fingers from the height y up; returns the last gate via and
# the last diffusion top
proc stack_fingers {kind count w l x y flags} {
    global finger_gap stub_offset
    set stub [expr {$l / 2 + $stub_offset}]
    foreach {left right} $flags break
    for {set k 0} {$k < $count} {incr k} {
        set c   [expr {$y + $w / 2}]
        set via [finger $kind $w $l $x $c]
        flag [expr {$x - $stub}] $left $c
        flag [expr {$x + $stub}] $right $c
        lappend centres $c
        set top [expr {$c + $w / 2}]
        set y   [expr {$top + $finger_gap}]
    }
    return [list $via $top $centres]
}

proc draw_band {bit y0 edge} {
    global switch_w switch_finger switch_l pulldown_ratio pullup_ratio pullup_l
    global mim_w mim_l mim_inner mim_start mim_pitch_gap
    global rail_height line_low line_high device_start finger_gap bar_width
    global bus_inner bus_outer column_x tap_inner tap_outer well_outer

    set width   [expr {$switch_w * 2 ** $bit}]
    set switch  [expr {int($width / $switch_finger)}]
    lassign [fingers_of [expr {$width * $pulldown_ratio}]] down_count down_w
    lassign [fingers_of [expr {$width * $pullup_ratio}]] up_count up_w
    set units   [expr {2 ** $bit}]

    # VSS rail, which joins the ring at both ends
    rect psd  [expr {-$edge + 0.25}] $y0 [expr {$edge - 0.25}] [expr {$y0 + $rail_height}]
    rect li   [expr {-$edge + 0.25}] $y0 [expr {$edge - 0.25}] [expr {$y0 + $rail_height}]
    rect m1   [expr {-$edge + 0.25}] $y0 [expr {$edge - 0.25}] [expr {$y0 + $rail_height}]
    set yc [expr {$y0 + $rail_height / 2}]
    rect psc  [expr {-$edge + 1.3}] [expr {$yc - 0.085}] [expr {$edge - 1.3}] [expr {$yc + 0.085}]
    rect mcon [expr {-$edge + 1.3}] [expr {$yc - 0.085}] [expr {$edge - 1.3}] [expr {$yc + 0.085}]

    # switch on the axis, PA on the left and PB on the right
    set start [expr {$y0 + $device_start}]
    lassign [stack_fingers nfet $switch $switch_finger $switch_l 0 $start \
        [list [expr {-$bus_inner}] $bus_inner]] switch_via switch_top switch_centres

    # pull-downs and, in their n-well, the pull-ups, mirrored
    set centres $switch_centres
    foreach side {-1 1} {
        set x [expr {$side * $column_x}]
        set flags [list [expr {$side * $tap_inner}] [expr {$side * $bus_outer}]]
        if {$side > 0} { set flags [lreverse $flags] }
        lassign [stack_fingers nfet $down_count $down_w $switch_l $x $start $flags] \
            down_via down_top down_centres
        set up_start [expr {$down_top + $finger_gap + 1.7}]
        lassign [stack_fingers pfet $up_count $up_w $pullup_l $x $up_start $flags] \
            up_via up_top up_centres
        set centres [concat $centres $down_centres $up_centres]
    }
    set well_bottom [expr {$up_start - 0.8}]
    set column_via  $up_via

    # VDD line at the top of the band
    set vdd [expr {max($switch_via, $column_via) + 0.65}]
    both nwell 1.95 $well_bottom $well_outer [expr {$vdd + 0.9}]
    rect m2 [expr {-$tap_outer}] $vdd $tap_outer [expr {$vdd + 0.5}]
    foreach side {-1 1} {
        set x1 [expr {$side < 0 ? -$tap_outer : $tap_inner}]
        set x2 [expr {$side < 0 ? -$tap_inner : $tap_outer}]
        tap_strip psd psc $x1 $y0 $x2 [expr {$down_top + 0.5}]
        tap_strip nsd nsc $x1 [expr {$well_bottom + 0.4}] $x2 [expr {$vdd + 0.5}]
        rect via1 [expr {$x1 + 0.12}] [expr {$vdd + 0.12}] [expr {$x2 - 0.12}] [expr {$vdd + 0.38}]
    }
    rect m3   -0.4 $vdd 0.4 [expr {$vdd + 0.5}]
    rect via2 -0.2 [expr {$vdd + 0.06}] 0.2 [expr {$vdd + 0.44}]

    # bit line, the gate lines and the bit's stub to the left edge
    set low  [expr {$y0 + $line_low}]
    set high [expr {$y0 + $line_high}]
    rect m2 [expr {-$column_x - 0.16}] $low [expr {$column_x + 0.16}] $high
    rect m2 -0.16 $low 0.16 [expr {$switch_via + 0.19}]
    both m2 [expr {$column_x - 0.16}] $low [expr {$column_x + 0.16}] [expr {$column_via + 0.19}]
    rect m3 [expr {-$edge}] $low [expr {-$column_x + 0.25}] $high
    rect via2 [expr {-$column_x - 0.19}] [expr {$low + 0.06}] [expr {-$column_x + 0.19}] [expr {$high - 0.06}]

    # The stub crosses under the OUTP bar, so a twin under the OUTN bar,
    # ending short of the plates, loads both tank nodes alike.
    rect m3 [expr {$column_x - 0.25}] $low [expr {$mim_inner + $bar_width + 1.0}] $high
    rect via2 [expr {$column_x - 0.19}] [expr {$low + 0.06}] [expr {$column_x + 0.19}] [expr {$high - 0.06}]

    # MIM units, bottom plates joined in metal 3 beside the bar, not under it.
    # The generator draws a unit on the 0.01 um grid, so the pitch is rounded
    # up to it: a plate gap under 1.2 um leaves the joint between two plates'
    # 0.4 um wide-metal halos under 0.4 um, which Magic marks (met3.3c).
    set pitch [expr {ceil(($mim_l + $mim_pitch_gap) * 100 - 1e-6) / 100.0}]
    set y [expr {$y0 + $mim_start + $mim_l / 2}]
    for {set k 0} {$k < $units} {incr k} {
        mim_unit $y
        set plate_top [expr {$y + $mim_l / 2 + 0.2}]
        set y [expr {$y + $pitch}]
    }
    both m3 [expr {$mim_inner - 0.7}] [expr {$y0 + $mim_start - 0.2}] [expr {$mim_inner - 0.2}] $plate_top

    # PA and PB buses, each tied to its plates at the column's foot
    set tie [expr {$y0 + $mim_start + 0.3}]
    set bottom [expr {min($tie, [tcl::mathfunc::min {*}$centres]) - 0.4}]
    set top    [expr {max($tie, [tcl::mathfunc::max {*}$centres]) + 0.4}]
    both m1 $bus_inner $bottom $bus_outer $top

    # Substrate taps under the buses keep every switch finger within the
    # latch-up distance of a tap (LU.2). They reach VSS through the substrate
    # alone and carry no current.
    both psd  [expr {$bus_inner + 0.1}] $bottom [expr {$bus_inner + 0.6}] $top
    both li   [expr {$bus_inner + 0.1}] $bottom [expr {$bus_inner + 0.6}] $top
    both psc  [expr {$bus_inner + 0.265}] [expr {$bottom + 0.2}] [expr {$bus_inner + 0.435}] [expr {$top - 0.2}]
    foreach side {-1 1} {
        set x1 [expr {$side < 0 ? -$bus_outer + 0.1 : $bus_inner + 0.1}]
        set x2 [expr {$side < 0 ? -$bus_inner - 0.1 : $bus_outer - 0.1}]
        stack $x1 [expr {$tie - 0.25}] $x2 [expr {$tie + 0.25}] m3
    }
    both m3 $bus_inner [expr {$tie - 0.25}] [expr {$mim_inner - 0.1}] [expr {$tie + 0.25}]

    return [list [expr {$vdd + 0.9}] [expr {$vdd + 0.5}] [expr {$plate_top - 0.2}] $low $high]
}

# one MIM unit a side at the height y; the left one is flipped so that both
# bottom-plate contacts face outwards
proc mim_unit {y} {
    global mim_w mim_l mim_inner mim_contact
    set offset [expr {($mim_w + 0.2 + $mim_contact) / 2 - 0.2 - $mim_w / 2}]
    set centre [expr {$mim_inner + $mim_w / 2}]
    set use [place mim $mim_w $mim_l [expr {-$centre - $offset}] $y]
    select cell $use
    sideways
    check_plate $use [expr {-$mim_inner - $mim_w - $mim_contact}] [expr {-$mim_inner + 0.2}]
    set use [place mim $mim_w $mim_l [expr {$centre + $offset}] $y]
    check_plate $use [expr {$mim_inner - 0.2}] [expr {$mim_inner + $mim_w + $mim_contact}]
}

# the generator's plate must lie where the wiring expects it
proc check_plate {use x1 x2} {
    select cell $use
    lassign [box values] a b c d
    set left  [magic::i2u $a]
    set right [magic::i2u $c]
    if {abs($left - $x1) > 0.006 || abs($right - $x2) > 0.006} {
        refuse "MIM unit drawn at $left to $right um, not $x1 to $x2 um"
    }
}

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

# Rows of single fingers on each side of the axis in one n-well on VTUNE.
# The gate strips between the rows are shared by the rows on either side and
# stacked up to the tank bar where they cross it. VTUNE runs along the middle
# of every row in metal 2, across the axis.
proc draw_varactors {base} {
    global var_w var_l var_count row_fingers var_gap var_pitch var_row
    global mim_inner bar_width

    set rows  [expr {($var_count + $row_fingers - 1) / $row_fingers}]
    set strip [expr {$var_row - $var_w - 0.32}]
    set first [expr {$base + $strip + $var_row / 2}]
    set outer [expr {$var_gap + $row_fingers * $var_pitch}]
    set last  [expr {$first + ($rows - 1) * $var_row}]

    set left 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$first + $row * $var_row}]
        set count [expr {min($row_fingers, $var_count - $row * $row_fingers)}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$var_gap + ($k + 0.5) * $var_pitch}]
            place var $var_w $var_l [expr {-$x}] $y
            place var $var_w $var_l $x $y
        }
        rect m2 [expr {-$outer - 1.0}] [expr {$y - 0.3}] [expr {$outer + 1.0}] [expr {$y + 0.3}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$var_gap + ($k + 0.5) * $var_pitch}]
            both via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
    rect nwell [expr {-$outer - 0.3}] [expr {$first - $var_w / 2 - 0.6}] \
        [expr {$outer + 0.3}] [expr {$last + $var_w / 2 + 0.6}]

    # gate strips and their stacks under the bars
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$first + ($row - 0.5) * $var_row}]
        set y1 [expr {$y - $strip / 2}]
        set y2 [expr {$y + $strip / 2}]
        both m1 [expr {$var_gap - 0.2}] $y1 $outer $y2
        foreach side {-1 1} {
            set a [expr {$side * ($mim_inner + 0.2)}]
            set b [expr {$side * ($mim_inner + $bar_width - 0.2)}]
            stack [expr {min($a, $b)}] [expr {$y1 + 0.1}] [expr {max($a, $b)}] [expr {$y2 - 0.1}] m4
        }
    }

    # VTUNE spines on both sides, the left one with the stub to the edge
    both m2 [expr {$outer + 0.5}] [expr {$first - 0.3}] [expr {$outer + 1.0}] [expr {$last + 0.3}]
    return [list [expr {$last + $var_row / 2 + $strip / 2}] $first [expr {-$outer - 1.0}]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

set var_outer  [expr {$var_gap + $row_fingers * $var_pitch + 1.0}]
set inner_edge [expr {max($bank_edge, $var_outer) + $ring_gap}]
set edge [expr {$inner_edge + $ring_width}]

set y0 [expr {$ring_width + $ring_gap}]
set lines {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lassign [draw_band $bit $y0 $edge] well_top tap_top capm_top low high
    lappend lines $low $high
    set y0 [expr {max($well_top + 1.0, $capm_top + 0.2 + 0.6)}]
}

set base [expr {max($well_top + 0.5, $tap_top + 0.3, $capm_top + 1.6)}]
lassign [draw_varactors $base] var_top tune_y spine
set height [expr {$var_top + $ring_gap + $ring_width}]

# VTUNE stub
rect m3 [expr {-$edge}] [expr {$tune_y - 0.25}] [expr {$spine + 0.5}] [expr {$tune_y + 0.25}]
rect via2 [expr {$spine + 0.06}] [expr {$tune_y - 0.19}] [expr {$spine + 0.44}] [expr {$tune_y + 0.19}]

# VDD up the axis to the top edge
set vdd_bottom [expr {$ring_width + $ring_gap}]
rect m3 -0.4 $vdd_bottom 0.4 $height

# ring and tank bars
tap_ring psd psc [expr {-$edge}] 0 $edge $height $ring_width
both m4 $mim_inner 0 [expr {$mim_inner + $bar_width}] $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_label OUTP  met4 {*}[mirror $mim_inner 0 [expr {$mim_inner + $bar_width}] $height]
port_label OUTN  met4 $mim_inner 0 [expr {$mim_inner + $bar_width}] $height
port_label VTUNE met3 [expr {-$edge}] [expr {$tune_y - 0.25}] [expr {-$edge + 1.0}] [expr {$tune_y + 0.25}]
foreach {low high} $lines bit {0 1 2} {
    port_label B$bit met3 [expr {-$edge}] $low [expr {-$edge + 1.0}] $high
}
port_label VDD met3 -0.4 [expr {$height - 1.0}] 0.4 $height
port_label VSS met1 [expr {-$edge}] [expr {$height / 2 - 0.2}] [expr {-$edge + $ring_width}] \
    [expr {$height / 2 + 0.2}]

puts "vco2g44_tank: outline [format %.3f [expr {2 * $edge}]] x [format %.3f $height] um"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Magic names a cell after the path it is saved to, so the GDS is written
# first and the cells are saved from inside their own folder.
select top cell
file mkdir [file join $build mag] [file join $build gds]
gds write [file normalize [file join $build gds vco2g44_tank.gds]]
cd [file join $build mag]
writeall force
quit -noprompt
