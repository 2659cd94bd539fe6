# STRIP LENGTHS FROM THE SCHEMATIC
# tools/gen_out.py sets the ladder's lengths, so the script reads them from its schematic.
set schematic [file join [file dirname [info script]] .. xschem maycurv_ladder.sch]
set handle [open $schematic]
set text [read $handle]
close $handle
set fixed_lengths [dict create]
set step_lengths [dict create]
foreach {all index length} [regexp -all -inline {name=RFIX_([0-9]+) L=([0-9.]+)} $text] {
    dict set fixed_lengths $index $length
}
foreach {all index length} [regexp -all -inline {name=RSTEP([0-9]+) L=([0-9.]+)} $text] {
    dict set step_lengths $index $length
}
set fixed_count [dict size $fixed_lengths]
set step_count [dict size $step_lengths]
set unit_length [dict get $fixed_lengths 1]
set tail_length [dict get $fixed_lengths $fixed_count]

# FLOORPLAN
set fixed_rows 6
set fixed_columns [expr {($fixed_count - 1) / $fixed_rows}]   ;# odd, so each row ends where the next begins
set row_a_steps 15                                            ;# odd, for the same reason
set fixed_gap 3.0
set step_pitch 8.03        ;# 5.73 um strip in its own ring, 1 um apart
set column_pitch 21.0      ;# pull stacks
set stack_pitch 2.0
set track_pitch 1.2
set tracks {VSS VDD PD PDB PDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pull_bias}

# KIT GENCELL GEOMETRY
# Read from the kit's cells: strips of one row sit 0.48 um apart, the head pads reach 2.02 um past
# the body and the ring 2.73 um. The switch, nf = 4 of 6 um, has five drain and source strips
# 0.48 um apart, with its gate pads alternating at the top and bottom.
set narrow_pitch 3.33
set head_reach 2.02
set ring_reach 2.73
set switch_half_height 3.87
set switch_pad 3.275

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Via with metal1 reaching past it along y and metal2 along x, or the other way round
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# A gencell with its own ring, placed with the middle of its box at x, y
proc place {device name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args
    lassign [instance_box $name] x1 y1 x2 y2
    delete
    set new_x [expr {2 * $x - ($x1 + $x2) / 2}]
    set new_y [expr {2 * $y - ($y1 + $y2) / 2}]
    box [format %.3fum $new_x] [format %.3fum $new_y] [format %.3fum $new_x] [format %.3fum $new_y]
    magic::gencell sky130::$device $name {*}$args
}

# A MOSFET without its own ring, placed with its channel centred on x, y. The kit puts the lower
# left of its well or poly at the box, at these offsets from the channel centre.
set mos_offsets [dict create {nfet 0.42 16} {8.29 0.495} {pfet 0.42 16} {8.47 0.7} \
    {nfet 1 0.15} {0.365 0.785} {nfet 2 0.15} {0.365 1.285} {pfet 2 0.15} {0.545 1.49} {pfet 4 0.15} {0.545 2.49}]
proc place_mos {kind name x y width length} {
    global mos_offsets
    lassign [dict get $mos_offsets [list $kind $width $length]] dx dy
    set x0 [expr {$x - $dx}]
    set y0 [expr {$y - $dy}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $width l $length nf 1 guard 0 topc 1 botc 0
}

# Inner nets are labelled as well, so that benches can probe them by their schematic names in the
# extracted netlist, where the series units of a string are merged
proc net_label {net layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net center $layer
}

proc port_label {net layer x1 y1 x2 y2} {
    global port_order
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net center $layer
    port make [expr {[lsearch -exact $port_order $net] + 1}]
}

set port_order [list VDD VSS VREF PD PDI PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
for {set code 0} {$code <= $step_count} {incr code} {lappend port_order SEL$code}

load maycurv_ladder

# UNIT TABLE ROWS
set table_rows {}
proc unit {label index first last x y} {
    global table_rows
    lappend table_rows [format "%s %d %s %s %.3f %.3f" $label $index $first $last $x $y]
}

# Head pads of a strip of length l, centred on y, on the side given by sign
proc head {y length sign} {
    global head_reach
    set near [expr {$y + $sign * ($length / 2.0 - 0.025)}]
    set far [expr {$y + $sign * ($length / 2.0 + $head_reach)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# FIXED PART
# Six rows of 17 units between a dummy at each end, each row one gencell in its own ring. The string
# runs back and forth: each unit is entered at one head and left at the other, neighbours are
# joined by a metal1 bar across their heads, and a row's last unit meets the next row's first
# through the gap between the rings. The last strip of the string (L = 24.56) has its own row.
set fixed_strips [expr {$fixed_columns + 2}]
set fixed_half [expr {$unit_length / 2 + $ring_reach}]
set tail_half [expr {$tail_length / 2 + $ring_reach}]
set fixed_x [expr {$step_pitch - (1 - ($fixed_strips - 1) / 2.0) * $narrow_pitch}]   ;# tail over step 1
set fixed_top 0.0
proc strip_x {centre strips column} {
    global narrow_pitch
    return [expr {$centre + ($column - ($strips - 1) / 2.0) * $narrow_pitch}]
}

# The end strips of a row are shorted dummies. Each is tied to the upper head of its neighbour,
# so that no net is left floating in the extracted netlist.
proc dummies {centre y strips length} {
    foreach {column neighbour} [list 0 1 [expr {$strips - 1}] [expr {$strips - 2}]] {
        set x [strip_x $centre $strips $column]
        set next_x [strip_x $centre $strips $neighbour]
        lassign [head $y $length -1] low
        lassign [head $y $length 1] top_low high
        rect metal1 [expr {$x - 1.405}] $low [expr {$x + 1.405}] $high
        rect metal1 [expr {min($x, $next_x) - 1.405}] $top_low [expr {max($x, $next_x) + 1.405}] $high
    }
}

set net VREF
set unit_index 1
for {set row 0} {$row < $fixed_rows} {incr row} {
    set y [expr {$fixed_top - $fixed_half - $row * (2 * $fixed_half + $fixed_gap)}]
    place sky130_fd_pr__res_high_po_2p85 fixed$row $fixed_x $y w 2.85 l $unit_length nx $fixed_strips guard 1
    dummies $fixed_x $y $fixed_strips $unit_length
    if {$row > 0} {
        lassign [head $y $unit_length 1] low
        lassign [head $previous_y $unit_length -1] - high
        rect metal1 [expr {$link_x - 0.5}] $high [expr {$link_x + 0.5}] $low
        net_label $net metal1 $link_x [expr {($high + $low) / 2}]
    }
    for {set position 0} {$position < $fixed_columns} {incr position} {
        set column [expr {$row % 2 == 0 ? $position + 1 : $fixed_columns - $position}]
        set x [strip_x $fixed_x $fixed_strips $column]
        set exit [expr {$position % 2 == 0 ? -1 : 1}]
        set next_net RFIX_$unit_index
        unit RFIX $unit_index $net $next_net $x $y
        if {$position < $fixed_columns - 1} {
            set neighbour [strip_x $fixed_x $fixed_strips [expr {$row % 2 == 0 ? $column + 1 : $column - 1}]]
            lassign [head $y $unit_length $exit] low high
            rect metal1 [expr {min($x, $neighbour) - 1.405}] $low [expr {max($x, $neighbour) + 1.405}] $high
            net_label $next_net metal1 [expr {($x + $neighbour) / 2}] [expr {($low + $high) / 2}]
        }
        set net $next_net
        incr unit_index
    }
    set last_x $x
    set row_y $y
    if {$row == 0} {
        set first_x [strip_x $fixed_x $fixed_strips 1]
        lassign [head $y $unit_length 1] low
        rect metal1 [expr {$first_x - 0.5}] $low [expr {$first_x + 0.5}] [expr {$y + $fixed_half + 2.0}]
        port_label VREF metal1 [expr {$first_x - 0.5}] [expr {$y + $fixed_half + 1.0}] \
            [expr {$first_x + 0.5}] [expr {$y + $fixed_half + 2.0}]
    }
    set previous_y $y
    set link_x $last_x
}

# TAIL STRIP
# Between two dummies, under the last unit of the last row
set tail_y [expr {$row_y - $fixed_half - $fixed_gap - $tail_half}]
place sky130_fd_pr__res_high_po_2p85 tail $last_x $tail_y w 2.85 l $tail_length nx 3 guard 1
dummies $last_x $tail_y 3 $tail_length
lassign [head $tail_y $tail_length 1] low
lassign [head $row_y $unit_length -1] - high
rect metal1 [expr {$last_x - 0.5}] $high [expr {$last_x + 0.5}] $low
net_label $net metal1 $last_x [expr {($high + $low) / 2}]
unit RFIX $unit_index $net TAP0 $last_x $tail_y

# LADDER
# Row A holds steps 1 to 15 from left to right, row B steps 16 to 31 from right to left, each
# step a 5.73 um strip in its own ring with a dummy of the same length at each row end. Steps
# are joined head to head as in the fixed part, so every tap is a metal1 bar between two heads.
proc step_x {column} {
    global step_pitch
    return [expr {$column * $step_pitch}]
}
proc longest {first last} {
    global step_lengths
    set longest 0
    for {set step $first} {$step <= $last} {incr step} {
        set longest [expr {max($longest, [dict get $step_lengths $step])}]
    }
    return $longest
}
set band_reach [expr {1.5 + $switch_half_height}]   ;# ring to switch centre
set rail_reach [expr {$switch_half_height + 1.2}]   ;# switch centre to its VSS rail
set row_a_half [expr {[longest 1 $row_a_steps] / 2 + $ring_reach}]
set row_b_half [expr {[longest [expr {$row_a_steps + 1}] $step_count] / 2 + $ring_reach}]
set top_switch_y [expr {$tail_y - $tail_half - 2.0 - $rail_reach - 0.3}]
set row_a_y [expr {$top_switch_y - $band_reach - $row_a_half}]
set upper_switch_y [expr {$row_a_y - $row_a_half - $band_reach}]
set middle_rail_y [expr {$upper_switch_y - $rail_reach}]
set lower_switch_y [expr {$middle_rail_y - $rail_reach}]
set row_b_y [expr {$lower_switch_y - $band_reach - $row_b_half}]
set bottom_switch_y [expr {$row_b_y - $row_b_half - $band_reach}]

# Step positions: column and row centre
set steps [dict create]
for {set step 1} {$step <= $step_count} {incr step} {
    if {$step <= $row_a_steps} {
        dict set steps $step [list $step $row_a_y]
    } else {
        dict set steps $step [list [expr {2 * $row_a_steps + 1 - $step}] $row_b_y]
    }
}
set dummies [list [list 0 $row_a_y 1] [list [expr {$row_a_steps + 1}] $row_a_y $row_a_steps] \
    [list [expr {2 * $row_a_steps - $step_count}] $row_b_y $step_count] \
    [list [expr {$row_a_steps + 1}] $row_b_y [expr {$row_a_steps + 1}]]]
set dummy_count 0
foreach dummy $dummies {
    lassign $dummy column y like
    set length [dict get $step_lengths $like]
    set x [step_x $column]
    set next_x [step_x [lindex [dict get $steps $like] 0]]
    lassign [head $y $length 1] top_low top_high
    rect metal1 [expr {min($x, $next_x) - 2.845}] $top_low [expr {max($x, $next_x) + 2.845}] $top_high
    place sky130_fd_pr__res_high_po_5p73 dummy[incr dummy_count] $x $y \
        w 5.73 l $length nx 1 guard 1
    lassign [head $y $length -1] low
    lassign [head $y $length 1] - high
    rect metal1 [expr {$x - 2.845}] $low [expr {$x + 2.845}] $high
}
for {set step 1} {$step <= $step_count} {incr step} {
    lassign [dict get $steps $step] column y
    set length [dict get $step_lengths $step]
    set x [step_x $column]
    place sky130_fd_pr__res_high_po_5p73 step$step $x $y w 5.73 l $length nx 1 guard 1
    unit RSTEP $step TAP[expr {$step - 1}] TAP$step $x $y
}

# Taps: the head side where each step is left (1 top, -1 bottom)
proc exit_side {step} {
    global row_a_steps
    set position [expr {$step <= $row_a_steps ? $step - 1 : $step - $row_a_steps - 1}]
    return [expr {$position % 2 == 0 ? -1 : 1}]
}
# Tap point of each code: x, y of the via onto its metal1
set tap_points [dict create]
for {set step 1} {$step < $step_count} {incr step} {
    lassign [dict get $steps $step] column y
    set next [expr {$step + 1}]
    lassign [dict get $steps $next] next_column next_y
    set side [exit_side $step]
    set length [dict get $step_lengths $step]
    set next_length [dict get $step_lengths $next]
    lassign [head $y $length $side] low high
    if {$y == $next_y} {
        lassign [head $next_y $next_length $side] next_low next_high
        set low [expr {max($low, $next_low)}]
        set high [expr {min($high, $next_high)}]
        set x1 [expr {min([step_x $column], [step_x $next_column]) - 2.845}]
        set x2 [expr {max([step_x $column], [step_x $next_column]) + 2.845}]
        rect metal1 $x1 $low $x2 $high
        dict set tap_points $step [list [expr {($x1 + $x2) / 2}] [expr {($low + $high) / 2}]]
        net_label TAP$step metal1 [expr {($x1 + $x2) / 2 - 1.5}] [expr {($low + $high) / 2}]
    } else {
        lassign [head $next_y $next_length [expr {-$side}]] next_low next_high
        set x [step_x $column]
        rect metal1 [expr {$x - 0.5}] $next_high [expr {$x + 0.5}] $low
        dict set tap_points $step [list $x {}]
        net_label TAP$step metal1 $x [expr {($next_high + $low) / 2}]
    }
}
# Code 0 is the tail's lower head, joined to the first step's upper head
lassign [dict get $steps 1] column y
set x [step_x $column]
lassign [head $y [dict get $step_lengths 1] 1] - high
lassign [head $tail_y $tail_length -1] low
rect metal1 [expr {$x - 0.5}] $high [expr {$x + 0.5}] $low
dict set tap_points 0 [list $x {}]
net_label TAP0 metal1 $x [expr {($high + $low) / 2}]
lassign [dict get $steps $step_count] column y
lassign [head $y [dict get $step_lengths $step_count] [exit_side $step_count]] low high
dict set tap_points $step_count [list [step_x $column] [expr {($low + $high) / 2}]]
net_label TAP$step_count metal1 [expr {[step_x $column] - 1.5}] [expr {($low + $high) / 2}]

# TAP SWITCHES
# Each switch sits in the band beside its tap (toward is 1 when the tap lies above it). The
# drain strips go to the tap on metal2, the source strips to the band's VSS rail, and the gate
# pads are joined by a metal1 loop at the left, which carries the SEL label.
proc tap_switch {code x y toward rail_y tap_x tap_y} {
    global switch_pad
    place sky130_fd_pr__nfet_01v8 switch$code $x $y w 6 l 0.15 nf 4 guard 1
    set drain_y [expr {$y + $toward * 1.5}]
    set source_y [expr {$y - $toward * 1.5}]
    foreach offset {-0.96 0 0.96} {via1 [expr {$x + $offset}] $source_y}
    foreach offset {-0.48 0.48} {via1 [expr {$x + $offset}] $drain_y}
    rect metal2 [expr {$x - 1.21}] [expr {$source_y - 0.15}] [expr {$x + 1.21}] [expr {$source_y + 0.15}]
    rect metal2 [expr {$x - 0.73}] [expr {$drain_y - 0.15}] [expr {$x + 0.73}] [expr {$drain_y + 0.15}]
    rect metal2 [expr {$x + 0.9}] $source_y [expr {$x + 1.2}] $rail_y
    rect metal1 [expr {$x - 1.6}] [expr {$y + $switch_pad - 0.115}] [expr {$x + 0.865}] [expr {$y + $switch_pad + 0.115}]
    rect metal1 [expr {$x - 1.6}] [expr {$y - $switch_pad - 0.115}] [expr {$x + 0.385}] [expr {$y - $switch_pad + 0.115}]
    rect metal1 [expr {$x - 1.6}] [expr {$y - $switch_pad - 0.115}] [expr {$x - 1.3}] [expr {$y + $switch_pad + 0.115}]
    port_label SEL$code metal1 [expr {$x - 1.6}] [expr {$y - 0.5}] [expr {$x - 1.3}] [expr {$y + 0.5}]
    if {$tap_y eq ""} {
        rect metal2 [expr {min($x, $tap_x) - 0.15}] [expr {$drain_y - 0.15}] [expr {max($x, $tap_x) + 0.15}] [expr {$drain_y + 0.15}]
        via1 $tap_x $drain_y
    } else {
        rect metal2 [expr {$x - 0.15}] $drain_y [expr {$x + 0.15}] $tap_y
        via1 $x $tap_y
    }
}

set rails [dict create top [expr {$top_switch_y + $rail_reach}] middle $middle_rail_y \
    bottom [expr {$bottom_switch_y - $rail_reach}]]
for {set code 0} {$code <= $step_count} {incr code} {
    lassign [dict get $tap_points $code] tap_x tap_y
    if {$code == 0} {
        set band top
    } elseif {$code < $row_a_steps} {
        set band [expr {[exit_side $code] == 1 ? "top" : "upper"}]
    } elseif {$code == $row_a_steps} {
        set band upper
    } else {
        set band [expr {[exit_side $code] == 1 ? "lower" : "bottom"}]
    }
    set x [expr {$tap_y eq "" ? $tap_x - $step_pitch / 2 : $tap_x}]
    switch $band {
        top {tap_switch $code $x $top_switch_y -1 [dict get $rails top] $tap_x $tap_y}
        upper {tap_switch $code $x $upper_switch_y 1 [dict get $rails middle] $tap_x $tap_y}
        lower {tap_switch $code $x $lower_switch_y -1 [dict get $rails middle] $tap_x $tap_y}
        bottom {tap_switch $code $x $bottom_switch_y 1 [dict get $rails bottom] $tap_x $tap_y}
    }
}

# VSS RAILS AND SPINE
# The three switch rails run on metal2 to a metal3 spine at the right, which ends on the VSS
# track of the corner below.
set left_x [expr {[step_x [expr {2 * $row_a_steps - $step_count}]] - 4.5}]
set spine_x [expr {[step_x [expr {$row_a_steps + 2}]]}]
dict for {band y} $rails {
    rect metal2 [expr {[step_x 0] - 3.0}] [expr {$y - 0.3}] $spine_x [expr {$y + 0.3}]
    via2 $spine_x $y
}

# CORNER: POWER-DOWN INVERTERS AND PIN DEFAULTS
# Every terminal rises on metal2 to its net's metal3 track in a channel above the corner. The
# PMOS sit in one n-well inside an n-tap ring on VDD, the NMOS inside a p-tap ring on VSS. Each
# stack is a column of 0.42/16 devices joined end to end on metal1, alternately at the right and
# the left, and its last device reaches the ring.
set channel_top [expr {[dict get $rails bottom] - 0.3 - 2.0}]
set track_y [dict create]
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$channel_top - 0.3 - $index * $track_pitch}]
    incr index
}
set ring_top [expr {$channel_top - [llength $tracks] * $track_pitch - 2.0}]
set first_y [expr {$ring_top - 2.5}]

proc riser {net x y} {
    global track_y
    set top [dict get $track_y $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via2 $x $top
}

proc stack {kind name count x top_net gate_net ring_bottom} {
    global first_y stack_pitch
    if {$kind eq "pfet"} {
        lassign {-0.39 0.03 0.35} pad_low pad_high gate
    } else {
        lassign {-0.365 0.055 0.33} pad_low pad_high gate
    }
    for {set index 1} {$index <= $count} {incr index} {
        set y [expr {$first_y - ($index - 1) * $stack_pitch}]
        place_mos $kind [string tolower $name]_$index $x $y 0.42 16
        rect metal1 [expr {$x - 9.3}] [expr {$y + $pad_low}] [expr {$x - 8.03}] [expr {$y + $pad_high}]
        rect metal1 [expr {$x + 8.03}] [expr {$y + $pad_low}] [expr {$x + 9.3}] [expr {$y + $pad_high}]
        via1 $x [expr {$y + $gate}] x
        if {$index < $count} {
            set side [expr {$index % 2 ? 1 : -1}]
            rect metal1 [expr {$x + $side * 8.9}] [expr {$y - $stack_pitch + $pad_low}] \
                [expr {$x + $side * 9.3}] [expr {$y + $pad_high}]
            net_label [string tolower $name]_$index metal1 [expr {$x + $side * 9.1}] [expr {$y - $stack_pitch / 2}]
        }
    }
    set last_side [expr {($count - 1) % 2 ? -1 : 1}]
    rect metal1 [expr {$x + $last_side * 8.9}] [expr {$ring_bottom + 0.5}] [expr {$x + $last_side * 9.3}] [expr {$y + $pad_high}]
    riser $gate_net $x [expr {$y + $gate}]
    via1 [expr {$x - 9.1}] [expr {$first_y + ($pad_low + $pad_high) / 2}]
    riser $top_net [expr {$x - 9.1}] [expr {$first_y + ($pad_low + $pad_high) / 2}]
}

proc single {kind name width x y gate_net left_net right_net} {
    if {$kind eq "pfet"} {
        set low [expr {-$width / 2.0 - 0.18}]
        set gate [expr {$width / 2.0 + 0.14}]
    } else {
        set low [expr {-$width / 2.0 - 0.155}]
        set gate [expr {$width / 2.0 + 0.12}]
    }
    place_mos $kind [string tolower $name] $x $y $width 0.15
    via1 $x [expr {$y + $gate}] x
    riser $gate_net $x [expr {$y + $gate}]
    set bottom [expr {$y + $low}]
    rect metal1 [expr {$x - 0.335}] [expr {$bottom - 0.95}] [expr {$x - 0.105}] $bottom
    rect metal1 [expr {$x - 1.65}] [expr {$bottom - 0.95}] [expr {$x - 0.105}] [expr {$bottom - 0.65}]
    via1 [expr {$x - 1.5}] [expr {$bottom - 0.8}] x
    riser $left_net [expr {$x - 1.5}] [expr {$bottom - 0.8}]
    rect metal1 [expr {$x + 0.105}] [expr {$bottom - 1.75}] [expr {$x + 0.335}] $bottom
    rect metal1 [expr {$x + 0.105}] [expr {$bottom - 1.75}] [expr {$x + 1.65}] [expr {$bottom - 1.45}]
    via1 [expr {$x + 1.5}] [expr {$bottom - 1.6}] x
    riser $right_net [expr {$x + 1.5}] [expr {$bottom - 1.6}]
}

# Ring extents: the pull-up stacks are the tallest
set ring_bottom [expr {$first_y - 14 * $stack_pitch - 0.39 - 1.5 - 1.0}]
set n_left [expr {$left_x}]
set n_right [expr {$n_left + 11.0 + 2 * $column_pitch + 9.3 + 15.5}]
set p_left [expr {$n_right + 0.4 + 3.0}]
set p_right [expr {$p_left + 11.0 + 4 * $column_pitch + 9.3 + 13.5}]
set column 0
foreach {name net} {MPULL_PD PD MPULL_TRIM4 TRIM4 MPULL_BIAS pull_bias} {
    stack pfet $name 15 [expr {$n_left + 11.0 + $column * $column_pitch}] $net VSS $ring_bottom
    incr column
}
set inverter_x [expr {$n_left + 11.0 + 2 * $column_pitch + 9.3 + 5.0}]
single pfet MPDB_P 2 $inverter_x [expr {$ring_top - 4.5}] PD VDD PDB
single pfet MPDI_P 4 [expr {$inverter_x + 5.0}] [expr {$ring_top - 4.5}] PDB VDD PDI
set column 0
foreach {name net} {MPULL_DIODE pull_bias MPULL_TRIM3 TRIM3 MPULL_TRIM2 TRIM2 MPULL_TRIM1 TRIM1 MPULL_TRIM0 TRIM0} {
    stack nfet $name 4 [expr {$p_left + 11.0 + $column * $column_pitch}] $net pull_bias $ring_bottom
    incr column
}
set inverter_x [expr {$p_left + 11.0 + 4 * $column_pitch + 9.3 + 3.0}]
single nfet MPDB_N 1 $inverter_x [expr {$ring_top - 4.5}] PD VSS PDB
single nfet MPDI_N 2 [expr {$inverter_x + 5.0}] [expr {$ring_top - 4.5}] PDB VSS PDI

# Rings, well and their ties
tap_ring n $n_left $ring_bottom $n_right $ring_top
# A p-diffusion of the 16 um devices must lie within 15 um of an n-tap, so a tap bar runs down
# beside every pull-up column.
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$n_left + 11.0 + $column * $column_pitch + $column_pitch / 2}]
    tap_bar n [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] $ring_top
}
rect nwell [expr {$n_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$n_right + 0.4}] [expr {$ring_top + 0.4}]
tap_ring p $p_left $ring_bottom $p_right $ring_top
via1 [expr {$n_left + 3.0}] [expr {$ring_top - 0.5}] x
riser VDD [expr {$n_left + 3.0}] [expr {$ring_top - 0.5}]
via1 [expr {$p_left + 3.0}] [expr {$ring_top - 0.5}] x
riser VSS [expr {$p_left + 3.0}] [expr {$ring_top - 0.5}]

# Tracks and port labels
set channel_right [expr {max($p_right, $spine_x + 0.5)}]
dict for {net y} $track_y {
    rect metal3 $n_left [expr {$y - 0.3}] $channel_right [expr {$y + 0.3}]
    if {$net eq "pull_bias"} {
        net_label $net metal3 [expr {$n_left + 0.5}] $y
    } else {
        port_label $net metal3 $n_left [expr {$y - 0.3}] [expr {$n_left + 1.0}] [expr {$y + 0.3}]
    }
}
rect metal3 [expr {$spine_x - 0.3}] [dict get $track_y VSS] [expr {$spine_x + 0.3}] [dict get $rails top]

# OUTPUT
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
puts [format "maycurv_ladder: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
puts "fixed units placed: [llength [lsearch -all $table_rows RFIX*]], ladder steps placed: [llength [lsearch -all $table_rows RSTEP*]]"

# UNIT TABLE
# The centre of every drawn resistor unit with its own two nets, for the gradient testbench
set handle [open maycurv_ladder_units.txt w]
puts $handle "# resistor unit centres of maycurv_ladder in um, written by layout/maycurv_ladder.tcl"
puts $handle "label index first last x y"
foreach row $table_rows {puts $handle $row}
close $handle

gds write maycurv_ladder.gds

quit -noprompt
