# STACKS
set stacks {A B C1 C2 OUT}
set stack_nets {A A B B C1 C C2 C OUT VREF}   ;# stack and the output of its cascode
set fingers 20                                ;# fingers of 7.8/12.2 a stack
set strips 10                                 ;# degeneration units a stack
set finger_w 7.8
set finger_l 12.2
set unit_length 18.2
set sense_rows {1 3}                          ;# finger rows that hold the start-up's sense copy
set sense_row_fingers 2                       ;# sense fingers in each of those rows
set sense_strips 50                           ;# degeneration units of the sense copy

# FLOORPLAN
set finger_rows 5
set finger_pitch 13.6
set row_pitch 22.5      ;# twelve tracks under the rows with sense fingers
set device_pitch 5.0     ;# cascodes and clamps

# KIT GENCELL GEOMETRY
# Read from the kit's cells, as offsets from the instance box. The 7.8/12.2 finger is 13.14 um by
# 8.61 um, with its source and drain columns 0.325 um inside the box and its gate strip along the
# top. The 8/1 cascode of two fingers has a third column in the middle and two gate strips.
set column_inset 0.325
set column_bottom 0.31
set finger_gate_y 8.43
set cascode_gate_y 8.63
set clamp_gate_y 4.63
set strip_pitch 3.33
set head_outer [expr {$unit_length / 2 + 2.02}]
set cell_half_height [expr {$unit_length / 2 + 2.855}]
set guard_bar 0.265      ;# centre of the metal1 bar that viagl and viagr put on the guard ring

# WIRING PITCHES
set track_pitch 1.0
set lane_pitch 1.6
set ports {VDD VSS GP VCP PDB A B C VREF}
set lanes $ports
foreach stack $stacks {lappend lanes src_[string tolower $stack]}
foreach stack $stacks {lappend lanes mid_[string tolower $stack]}
lappend lanes src_sense

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc place {x y cell name args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell $cell $name {*}$args
    return [instance_box $name]
}

# Half a row interleaved by count, then the same half mirrored, so every stack in the row keeps
# its centroid at the row's centre. Rows start the interleave at a different stack. Sense fingers
# go at the inner end of the half, so the pair sits at the row's centre with a short drain route.
proc mirrored_row {per_stack shift {sense 0}} {
    global stacks
    set order [concat [lrange $stacks $shift end] [lrange $stacks 0 [expr {$shift - 1}]]]
    set counts {}
    foreach stack $order {lappend counts $stack [expr {$per_stack / 2}]}
    set half [concat [interleave $counts] [lrepeat [expr {$sense / 2}] SENSE]]
    return [concat $half [lreverse $half]]
}

# The strip row mirrored the same way, the sense strips interleaved with the stacks' strips
proc mirrored_strips {per_stack sense} {
    global stacks
    set counts {}
    foreach stack $stacks {lappend counts $stack [expr {$per_stack / 2}]}
    lappend counts SENSE [expr {$sense / 2}]
    set half [interleave $counts]
    return [concat $half [lreverse $half]]
}

proc lower {name} {return [string tolower $name]}

load maycurv_bank

# ORDER OF FINGERS AND STRIPS
set row_fingers [expr {[llength $stacks] * $fingers / $finger_rows}]
set finger_order {}
for {set row 0} {$row < $finger_rows} {incr row} {
    set sense [expr {$row in $sense_rows ? $sense_row_fingers : 0}]
    lappend finger_order [mirrored_row [expr {$row_fingers / [llength $stacks]}] [expr {$row % [llength $stacks]}] $sense]
}
set strip_order [mirrored_strips $strips $sense_strips]
set strip_counts [dict create SENSE $sense_strips]
foreach stack $stacks {dict set strip_counts $stack $strips}

# TRACK REQUESTS
# A request is a via from a device column onto a metal2 track in the channel below its row,
# {{net NAME} x}. The track runs on to the lane of NAME at the left.
set requests [dict create]
proc request {channel key x} {
    global requests
    dict lappend requests $channel [list $key $x]
}

# LANES
lassign [lane_columns $lanes $lane_pitch] lane_x x
set ring_x1 [expr {$x + 1.0}]
set lane_spans [dict create]

# Each channel gets its tracks below its device row, first requested first, one track a key.
proc channel_tracks {channel} {
    global requests
    set keys {}
    foreach item [dict get $requests $channel] {
        if {[lindex $item 0] ni $keys} {lappend keys [lindex $item 0]}
    }
    return $keys
}

# CASCODES AND CLAMPS
# One row at the bottom left of the well. Each clamp has its drain on the left column and VDD on
# the right, and the right column jogs to the right before it drops, because the two columns of
# a 0.15 um device are too close for side-by-side vias.
set bottom_devices [list MCLAMP_GP MCLAMP_VCP]
foreach stack $stacks {lappend bottom_devices MC$stack}
set bottom_pins [dict create]
dict set bottom_pins MCLAMP_GP [list GP VDD]
dict set bottom_pins MCLAMP_VCP [list VCP VDD]
foreach {stack output} $stack_nets {
    dict set bottom_pins MC$stack [list mid_[lower $stack] $output]
}
set bottom_tracks 12
set ring_y1 0.0
set device_y [expr {$ring_y1 + 1.0 + 1.3 + ($bottom_tracks - 1) * $track_pitch + 1.5}]
set device_x [expr {$ring_x1 + 2.5}]
set bottom_boxes [dict create]
set jogs {}
foreach name $bottom_devices {
    if {[string match MCLAMP* $name]} {
        set box [place $device_x $device_y sky130::sky130_fd_pr__pfet_01v8 [lower $name] w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
    } else {
        set box [place $device_x $device_y sky130::sky130_fd_pr__pfet_01v8 [lower $name] w 8 l 1 nf 2 guard 0 topc 1 botc 0]
    }
    dict set bottom_boxes $name $box
    set device_x [expr {[lindex $box 2] + $device_pitch}]
}
foreach name $bottom_devices {
    lassign [dict get $bottom_boxes $name] x1 y1 x2 y2
    lassign [dict get $bottom_pins $name] first second
    if {[string match MCLAMP* $name]} {
        request bottom [list net $first] [expr {$x1 + $column_inset}]
        set jog [expr {$x2 + 1.5}]
        rect metal1 [expr {$x2 - 0.44}] [expr {$y1 - 0.9}] [expr {$x2 - 0.21}] [expr {$y1 + $column_bottom + 0.2}]
        rect metal1 [expr {$x2 - 0.44}] [expr {$y1 - 0.9}] [expr {$jog + 0.15}] [expr {$y1 - 0.6}]
        request bottom [list net VDD] $jog
        lappend jogs $jog
    } else {
        request bottom [list net $first] [expr {$x1 + $column_inset}]
        request bottom [list net $second] [expr {($x1 + $x2) / 2}]
        request bottom [list net $first] [expr {$x2 - $column_inset}]
    }
}

# FINGER ROWS
# Every finger is its own gencell. Source and drain columns drop to the channel below the row, and
# the gate strip takes a via onto the GP track along the top of the row. Rows without sense
# fingers take two dummies at each end, so every row has the same length. Dummies have gate, source
# and drain tied to their neighbour dummy or to the well ring.
set row_length [tcl::mathfunc::max {*}[lmap order $finger_order {llength $order}]]
set finger_x1 [expr {$ring_x1 + 2.0}]
set first_tracks [expr {0 in $sense_rows ? 12 : 10}]
set first_row_y [expr {$device_y + $cascode_gate_y + 0.6 + 2.0 + 0.5 + $first_tracks * $track_pitch}]
set finger_boxes {}
set finger_units {}
set finger_count [dict create]
for {set row 0} {$row < $finger_rows} {incr row} {
    set y [expr {$first_row_y + $row * $row_pitch}]
    set ends [lrepeat [expr {($row_length - [llength [lindex $finger_order $row]]) / 2 + 1}] dummy]
    set labels [concat $ends [lindex $finger_order $row] $ends]
    set boxes {}
    for {set position 0} {$position < [llength $labels]} {incr position} {
        set x [expr {$finger_x1 + $position * $finger_pitch}]
        set name f${row}_$position
        set box [place $x $y sky130::sky130_fd_pr__pfet_01v8 $name w $finger_w l $finger_l nf 1 guard 0 topc 1 botc 0]
        lappend boxes $box
        lassign $box x1 y1 x2 y2
        set label [lindex $labels $position]
        if {$label eq "dummy"} {
            rect metal1 [expr {$x1 + 0.21}] [expr {$y1 + 7.8}] [expr {$x1 + 1.0}] [expr {$y1 + 8.545}]
            rect metal1 [expr {$x2 - 1.0}] [expr {$y1 + 7.8}] [expr {$x2 - 0.21}] [expr {$y1 + 8.545}]
            if {$position == 0} {
                rect metal1 [expr {$ring_x1 + 0.5}] [expr {$y1 + 2.0}] [expr {$x1 + 0.44}] [expr {$y1 + 3.0}]
            } elseif {[lindex $labels $position-1] eq "dummy"} {
                set left [lindex $boxes end-1 2]
                rect metal1 [expr {$left - 0.44}] [expr {$y1 + 2.0}] [expr {$x1 + 0.44}] [expr {$y1 + 3.0}]
            }
            continue
        }
        set source src_[lower $label]
        if {$label eq "SENSE"} {
            set drain SENSE
            set drain_key [list riser SENSE]
        } else {
            set drain mid_[lower $label]
            set drain_key [list net $drain]
        }
        request row$row [list net $source] [expr {$x1 + $column_inset}]
        request row$row $drain_key [expr {$x2 - $column_inset}]
        set gate_x [expr {($x1 + $x2) / 2}]
        via via1 $gate_x [expr {$y1 + $finger_gate_y}] 0.25
        set index [expr {[dict exists $finger_count $label] ? [dict get $finger_count $label] : 0}]
        dict set finger_count $label [expr {$index + 1}]
        lappend finger_units [list M$label $index GP $drain $source $gate_x [expr {$y1 + 4.21}]]
    }
    lappend finger_boxes $boxes
    set gp_y [expr {$y + $finger_gate_y}]
    set last_gate [expr {([lindex $boxes end-1 0] + [lindex $boxes end-1 2]) / 2}]
    rect metal2 [dict get $lane_x GP] [expr {$gp_y - 0.25}] $last_gate [expr {$gp_y + 0.25}]
    via via2 [dict get $lane_x GP] $gp_y 0.3
    span GP $gp_y
}
set array_right [lindex $finger_boxes 0 end 2]
set array_centre_x [expr {([lindex $finger_boxes 0 0 0] + $array_right) / 2}]

# N-WELL AND ITS RING
set ring_x2 [expr {$array_right + 2.0}]
set ring_y2 [expr {[lindex $finger_boxes end 0 3] + 2.0}]
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
tap_ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2
for {set row 0} {$row < $finger_rows} {incr row} {
    lassign [lindex $finger_boxes $row end] x1 y1 x2 y2
    rect metal1 [expr {$x2 - 0.44}] [expr {$y1 + 2.0}] [expr {$ring_x2 - 0.5}] [expr {$y1 + 3.0}]
}

# WELL TAPS
# A tap strip runs across the well above every device row, so no p-diffusion sits 15 um or more
# from an n-tap. The strips join the ring on local interconnect.
set tap_ys [list [expr {$device_y + $cascode_gate_y + 1.4}]]
for {set row 0} {$row < $finger_rows - 1} {incr row} {
    lappend tap_ys [expr {[lindex $finger_boxes $row 0 1] + 9.1}]
}
foreach y $tap_ys {
    rect nsd $ring_x1 $y $ring_x2 [expr {$y + 0.6}]
    rect locali [expr {$ring_x1 + 0.1}] $y [expr {$ring_x2 - 0.1}] [expr {$y + 0.6}]
    rect nsc [expr {$ring_x1 + 0.33}] [expr {$y + 0.13}] [expr {$ring_x2 - 0.33}] [expr {$y + 0.47}]
}

# Ring to the VDD lane
set tie_y [expr {$ring_y1 + 0.5}]
rect metal2 [dict get $lane_x VDD] [expr {$tie_y - 0.25}] [expr {$ring_x1 + 0.5}] [expr {$tie_y + 0.25}]
via via1 [expr {$ring_x1 + 0.5}] $tie_y 0.25
via via2 [dict get $lane_x VDD] $tie_y 0.3
span VDD $tie_y

# GATES OF THE BOTTOM ROW
# VCP runs along the cascode gates and PDB along the clamp gates, each on a tab above its strip.
set vcp_y [expr {$device_y + $cascode_gate_y + 0.6}]
set pdb_y [expr {$device_y + $clamp_gate_y + 0.7}]
foreach name $bottom_devices {
    lassign [dict get $bottom_boxes $name] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    if {[string match MCLAMP* $name]} {
        rect metal1 [expr {$centre - 0.145}] [expr {$y1 + $clamp_gate_y - 0.115}] [expr {$centre + 0.145}] [expr {$pdb_y + 0.25}]
        via via1 $centre $pdb_y 0.25
        set pdb_last $centre
    } else {
        rect metal1 [expr {$x1 + 0.49}] [expr {$y1 + $cascode_gate_y - 0.115}] [expr {$x2 - 0.49}] [expr {$y1 + $cascode_gate_y + 0.115}]
        rect metal1 [expr {$centre - 0.215}] [expr {$y1 + $cascode_gate_y - 0.115}] [expr {$centre + 0.215}] [expr {$vcp_y + 0.25}]
        via via1 $centre $vcp_y 0.25
        set vcp_last $centre
    }
}
foreach {net y last} [list VCP $vcp_y $vcp_last PDB $pdb_y $pdb_last] {
    rect metal2 [dict get $lane_x $net] [expr {$y - 0.25}] $last [expr {$y + 0.25}]
    via via2 [dict get $lane_x $net] $y 0.3
    span $net $y
}

# STRIP ROW
# One gencell of all strips with a dummy at each end, above the well. Each string is wired from
# VDD at its rightmost strip to its source node at its leftmost, entering each strip at the head
# where the last one left, so its nodes alternate between the upper and lower heads.
set strip_labels [concat dummy $strip_order dummy]
set strip_count [llength $strip_labels]
set chains [dict create]
for {set position [expr {$strip_count - 1}]} {$position >= 0} {incr position -1} {
    set label [lindex $strip_labels $position]
    if {$label ne "dummy"} {dict lappend chains $label $position}
}

# Tracks over and under the row, jumps sharing a track where they do not overlap
proc pack {items} {
    set ends {}
    set assigned {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item key low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 1.0} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        lappend assigned [list $key $track]
    }
    return [list [llength $ends] $assigned]
}

set upper_items {}
set lower_items {}
set heads {}
set strip_units {}
dict for {label positions} $chains {
    set suffix [lower $label]
    set count [dict get $strip_counts $label]
    set nets [list VDD]
    for {set node [expr {$count - 2}]} {$node >= 0} {incr node -1} {lappend nets r$suffix\[$node\]}
    lappend nets src_$suffix
    set side upper
    for {set unit 0} {$unit < $count} {incr unit} {
        set position [lindex $positions $unit]
        set other [expr {$side eq "upper" ? "lower" : "upper"}]
        lappend heads [list $position $side [lindex $nets $unit]]
        lappend heads [list $position $other [lindex $nets [expr {$unit + 1}]]]
        lappend strip_units [list R$label [expr {$count - 1 - $unit}] [lindex $nets $unit] \
            [lindex $nets [expr {$unit + 1}]] $position]
        set side $other
    }
}
set node_heads [dict create]
foreach head $heads {
    lassign $head position side net
    dict lappend node_heads [list $side $net] $position
}
dict for {place positions} $node_heads {
    lassign $place side net
    set positions [lsort -integer $positions]
    set high [expr {[lindex $positions end] * $strip_pitch}]
    if {$net eq "VDD" || [string match src_* $net]} {
        set item [list [list net $net] -1e6 $high]
    } else {
        set item [list [list jump $net] [expr {[lindex $positions 0] * $strip_pitch}] $high]
    }
    if {$side eq "upper"} {lappend upper_items $item} else {lappend lower_items $item}
}
lassign [pack $upper_items] upper_tracks upper_assigned
lassign [pack $lower_items] lower_tracks lower_assigned

set strip_row_y [expr {$ring_y2 + 2.5 + $lower_tracks * $track_pitch + $cell_half_height}]
set box [place $ring_x1 [expr {$strip_row_y - $cell_half_height}] sky130::sky130_fd_pr__res_high_po_2p85 strips \
    w 2.85 l $unit_length nx $strip_count guard 1 viagl 100 viagr 100]
# Centred over the finger array
lassign $box sx1 sy1 sx2 sy2
select cell strips
move e [format %.3fum [expr {$array_centre_x - ($sx1 + $sx2) / 2}]]
lassign [instance_box strips] sx1 sy1 sx2 sy2
set strip_row_y [expr {($sy1 + $sy2) / 2}]
set row_x1 [expr {($sx1 + $sx2) / 2 - ($strip_count - 1) / 2.0 * $strip_pitch}]
proc strip_x {position} {
    global row_x1 strip_pitch
    return [expr {$row_x1 + $position * $strip_pitch}]
}
set strip_units [lmap unit $strip_units {
    lassign $unit label index first last position
    list $label $index $first $last - [strip_x $position] $strip_row_y
}]

foreach {side assigned} [list upper $upper_assigned lower $lower_assigned] {
    set sign [expr {$side eq "upper" ? 1 : -1}]
    foreach entry $assigned {
        lassign $entry key track
        lassign $key kind net
        set track_y [expr {$strip_row_y + $sign * ($cell_half_height + 1.0 + $track * $track_pitch)}]
        set pad_y [expr {$strip_row_y + $sign * ($head_outer - 1.0)}]
        set xs [lmap position [lsort -integer [dict get $node_heads [list $side $net]]] {strip_x $position}]
        foreach strip_x $xs {
            rect metal1 [expr {$strip_x - 0.3}] [expr {min($pad_y, $track_y - 0.25)}] \
                [expr {$strip_x + 0.3}] [expr {max($pad_y, $track_y + 0.25)}]
            via via1 $strip_x $track_y 0.25
        }
        if {$kind eq "net"} {
            set lane [dict get $lane_x $net]
            rect metal2 $lane [expr {$track_y - 0.25}] [lindex $xs end] [expr {$track_y + 0.25}]
            via via2 $lane $track_y 0.3
            span $net $track_y
        } else {
            rect metal2 [lindex $xs 0] [expr {$track_y - 0.25}] [lindex $xs end] [expr {$track_y + 0.25}]
        }
    }
}

# Dummy strips are shorted onto the guard ring bars, and the left bar ties the ring to VSS.
foreach {position bar} [list 0 [expr {$sx1 + $guard_bar}] [expr {$strip_count - 1}] [expr {$sx2 - $guard_bar}]] {
    set strip_x [strip_x $position]
    foreach sign {1 -1} {
        set y1 [expr {$strip_row_y + $sign * 9.6}]
        set y2 [expr {$strip_row_y + $sign * 10.6}]
        rect metal1 [expr {min($bar, $strip_x)}] [expr {min($y1, $y2)}] [expr {max($bar, $strip_x)}] [expr {max($y1, $y2)}]
    }
}
set bar [expr {$sx1 + $guard_bar}]
via via1 $bar $strip_row_y 0.25
rect metal2 [dict get $lane_x VSS] [expr {$strip_row_y - 0.25}] $bar [expr {$strip_row_y + 0.25}]
via via2 [dict get $lane_x VSS] $strip_row_y 0.3
span VSS $strip_row_y

# CHANNELS
# Named nets run on metal2 to their lanes at the left. The sense drains of a row are joined on a
# short track of their own and rise on metal3 at the array's centre, because every femtofarad on
# the detector node delays the start-up's release.
set riser_ys {}
set channels [dict create bottom [expr {$device_y - 1.5}]]
for {set row 0} {$row < $finger_rows} {incr row} {
    dict set channels row$row [expr {[lindex $finger_boxes $row 0 1] - 1.0}]
}
dict for {channel top_track} $channels {
    set keys [channel_tracks $channel]
    set column_low [expr {$channel eq "bottom" ? $device_y + $column_bottom : [lindex $finger_boxes [string range $channel 3 end] 0 1] + $column_bottom}]
    set first [dict create]
    set last [dict create]
    foreach item [dict get $requests $channel] {
        lassign $item key x
        set track [lsearch -exact $keys $key]
        set track_y [expr {$top_track - $track * $track_pitch}]
        if {$channel eq "bottom" && $x in $jogs} {
            set stub_top [expr {$device_y - 0.6}]
        } else {
            set stub_top [expr {$column_low + 0.2}]
        }
        rect metal1 [expr {$x - 0.115}] [expr {$track_y - 0.25}] [expr {$x + 0.115}] $stub_top
        via via1 $x $track_y 0.25
        if {![dict exists $last $key] || [dict get $last $key] < $x} {dict set last $key $x}
        if {![dict exists $first $key] || [dict get $first $key] > $x} {dict set first $key $x}
    }
    dict for {key x} $last {
        lassign $key kind net
        set track_y [expr {$top_track - [lsearch -exact $keys $key] * $track_pitch}]
        if {$kind eq "riser"} {
            set start [dict get $first $key]
            rect metal2 $start [expr {$track_y - 0.25}] $x [expr {$track_y + 0.25}]
            set riser_x [expr {($start + $x) / 2}]
            via via2 $riser_x $track_y 0.3
            lappend riser_ys $track_y
            continue
        }
        set lane [dict get $lane_x $net]
        rect metal2 $lane [expr {$track_y - 0.25}] $x [expr {$track_y + 0.25}]
        via via2 $lane $track_y 0.3
        span $net $track_y
    }
}

# LANES AND PORTS
set top [expr {$strip_row_y + $cell_half_height + 1.0 + $upper_tracks * $track_pitch + 2.0}]
foreach lane $lanes {
    set x [dict get $lane_x $lane]
    lassign [dict get $lane_spans $lane] low high
    rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] $top
}
set index 1
foreach lane $lanes {
    set x [dict get $lane_x $lane]
    box [format %.3fum [expr {$x - 0.3}]] [format %.3fum [expr {$top - 1.0}]] \
        [format %.3fum [expr {$x + 0.3}]] [format %.3fum $top]
    label $lane center metal3
    if {$lane in $ports} {
        port make $index
        incr index
    }
}
# The sense riser stops at its highest row and is labelled there, for the level above to reach
# on metal4. Running it to the top edge with the lanes added 12 fF to the detector node.
set riser_top [expr {[tcl::mathfunc::max {*}$riser_ys] + 0.3}]
rect metal3 [expr {$riser_x - 0.3}] [expr {[tcl::mathfunc::min {*}$riser_ys] - 0.3}] [expr {$riser_x + 0.3}] $riser_top
box [format %.3fum [expr {$riser_x - 0.3}]] [format %.3fum [expr {$riser_top - 0.6}]] \
    [format %.3fum [expr {$riser_x + 0.3}]] [format %.3fum $riser_top]
label SENSE center metal3
port make $index

# OUTPUT
select top cell
puts "maycurv_bank: [lmap value [box values] {format %.2f [magic::i2u $value]}] um"
set codes {A a B b C1 c C2 k OUT o SENSE s dummy d}
for {set row [expr {$finger_rows - 1}]} {$row >= 0} {incr row -1} {
    set ends [string repeat d [expr {($row_length - [llength [lindex $finger_order $row]]) / 2 + 1}]]
    puts "finger row $row: $ends[join [lmap label [lindex $finger_order $row] {dict get $codes $label}] {}]$ends"
}
puts "strip row: [join [lmap label $strip_labels {dict get $codes $label}] {}]"
puts "strip tracks: $upper_tracks upper, $lower_tracks lower"

# UNIT TABLE
# The centre of every drawn finger and strip, dummies left out, for the gradient testbench. Strips
# carry the index of their schematic instance (RA[9] is the one at VDD).
set bottom_units {}
foreach name $bottom_devices {
    lassign [dict get $bottom_boxes $name] x1 y1 x2 y2
    if {[string match MCLAMP* $name]} {
        set net [lindex [dict get $bottom_pins $name] 0]
        lappend bottom_units [list $name 0 PDB $net VDD [expr {($x1 + $x2) / 2}] [expr {$y1 + 2.31}]]
        continue
    }
    set stack [string range $name 2 end]
    set output [dict get $stack_nets $stack]
    foreach finger {0 1} offset {-0.645 0.645} {
        lappend bottom_units [list $name $finger VCP $output mid_[lower $stack] \
            [expr {($x1 + $x2) / 2 + $offset}] [expr {$y1 + 4.31}]]
    }
}
set table [open maycurv_bank_units.txt w]
puts $table "# unit centres of maycurv_bank in um, written by layout/maycurv_bank.tcl; nets are gate drain source for a finger, the two ends and - for a strip"
puts $table "label index net1 net2 net3 x y"
foreach unit [concat $finger_units $strip_units $bottom_units] {
    lassign $unit label index first second third x y
    puts $table [format "%s %d %s %s %s %.3f %.3f" $label $index $first $second $third $x $y]
}
close $table

gds write maycurv_bank.gds

quit -noprompt
