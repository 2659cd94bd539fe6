# DEVICE UNITS
set pair_columns 10          ;# units a row, two fingers of M2 or M3 each
set pair_rows 6              ;# even
set pair_unit {w 10 l 8 nf 2}
set mirror_order {M4 M5 M5 M4}
set mirror_unit {w 5 l 20 nf 1}
set strip_order {P M M P P M M P}
set strip_length 200
set filter_strips 40         ;# RF1 to RF10 in series, four strips each
set filter_length 175
set nulling_length 100

# WIRING PITCHES
set track_pitch 0.8
set lane_pitch 1.6
set item_gap 1.5
set group_gap 3.0
set ring_width 1.0
set ring_margin 1.0
set ports {VDD VSS INP INM OUT VBP VBN VCP VCN PDI PDB BOOSTB}

proc um {value} {
    return [format %.3fum $value]
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# GENCELL EXTENTS
# A trial instance of each parameter set gives its extent against the placement point.
set extents [dict create]
proc extent {gencell params} {
    global extents
    set key [list $gencell $params]
    if {![dict exists $extents $key]} {
        box 0um 0um 0um 0um
        magic::gencell $gencell trial {*}$params
        select cell trial
        dict set extents $key [lmap value [box values] {magic::i2u $value}]
        delete
    }
    return [dict get $extents $key]
}

proc size {item} {
    lassign [extent [dict get $item gencell] [dict get $item params]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {item x y} {
    set gencell [dict get $item gencell]
    set params [dict get $item params]
    lassign [extent $gencell $params] x1 y1 x2 y2
    box [um [expr {$x - $x1}]] [um [expr {$y - $y1}]] [um [expr {$x - $x1}]] [um [expr {$y - $y1}]]
    magic::gencell $gencell [dict get $item name] {*}$params
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# ITEMS
# The kit gencell takes the width of one finger.
# A transistor has its gates contacted at the top only, so gate stubs leave upwards and source
# and drain stubs downwards. Even diffusion columns are sources.
proc mos {name type sizes gate drain source {label ""}} {
    set params [dict merge $sizes {guard 0 topc 1 botc 0}]
    return [dict create name $name gencell sky130::sky130_fd_pr__$type params $params kind mos \
        nets [list $gate $drain $source] label $label]
}

# A strip item lists each strip's nets, upper head first.
proc strips {name type width length nets labels} {
    set params [list w $width l $length nx [llength $nets] guard 1]
    return [dict create name $name gencell sky130::sky130_fd_pr__$type params $params kind res \
        nets $nets label $labels]
}

proc chain {first last count} {
    set nets {}
    set node $first
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $last : "n_${first}_$index"}]
        lappend nets [expr {$index % 2 ? [list $node $next] : [list $next $node]}]
        set node $next
    }
    return $nets
}

# Terminals of a placed item: net, x, y where the stub starts, direction, and the unit it
# belongs to.
proc terminals {item box} {
    lassign $box x1 y1 x2 y2
    set result {}
    set params [dict get $item params]
    if {[dict get $item kind] eq "mos"} {
        lassign [dict get $item nets] gate drain source
        set length [dict get $params l]
        set fingers [dict get $params nf]
        set pitch [expr {$length + 0.29}]
        set first [expr {$x1 + ($x2 - $x1 - $fingers * $pitch) / 2}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set net [expr {$column % 2 ? $drain : $source}]
            lappend result [list $net [expr {$first + $column * $pitch}] [expr {($y1 + $y2) / 2}] down]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend result [list $gate [expr {$first + ($finger + 0.5) * $pitch}] [expr {$y2 - 0.18}] up]
        }
    } else {
        set width [dict get $params w]
        set length [dict get $params l]
        set origin_x [expr {$x1 + 0.265}]
        set origin_y [expr {$y1 + 0.265}]
        set strip 0
        foreach pair [dict get $item nets] {
            lassign $pair upper lower
            set x [expr {$origin_x + 0.565 + $width / 2 + $strip * ($width + 0.48)}]
            lappend result [list $upper $x [expr {$origin_y + $length + 3.64}] up]
            lappend result [list $lower $x [expr {$origin_y + 1.65}] down]
            incr strip
        }
    }
    return $result
}

# Centres of the drawn units of an item, for the unit table
proc units {item box} {
    lassign $box x1 y1 x2 y2
    set params [dict get $item params]
    set result {}
    if {[dict get $item kind] eq "mos"} {
        set label [dict get $item label]
        if {$label eq ""} {return {}}
        set pitch [expr {[dict get $params l] + 0.29}]
        set fingers [dict get $params nf]
        set first [expr {$x1 + ($x2 - $x1 - $fingers * $pitch) / 2}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend result [list $label [dict get $item nets] \
                [expr {$first + ($finger + 0.5) * $pitch}] [expr {($y1 + $y2) / 2}]]
        }
    } else {
        set width [dict get $params w]
        set strip 0
        foreach label [dict get $item label] pair [dict get $item nets] {
            set x [expr {$x1 + 0.265 + 0.565 + $width / 2 + $strip * ($width + 0.48)}]
            if {$label ne ""} {lappend result [list $label [concat $pair -] $x [expr {($y1 + $y2) / 2}]]}
            incr strip
        }
    }
    return $result
}

# RESISTOR ROW
# The degeneration strips run P M M P P M M P between two dummies, so RP1 to RP4 and RM1 to RM4
# share one centroid. The sink-gate filter and the nulling resistor are series strips.
set strip_nets {{VSS VSS}}
set strip_labels {""}
set next [dict create P 1 M 1]
set nodes [dict create P {SP DP1 DP2 DP3 VSS} M {SM DM1 DM2 DM3 VSS}]
foreach side $strip_order {
    set index [dict get $next $side]
    set from [lindex [dict get $nodes $side] [expr {$index - 1}]]
    set to [lindex [dict get $nodes $side] $index]
    lappend strip_nets [expr {$index % 2 ? [list $from $to] : [list $to $from]}]
    lappend strip_labels R${side}$index
    dict incr next $side
}
lappend strip_nets {VSS VSS}
lappend strip_labels ""
set filter_nets [concat {{VSS VSS}} [chain VBN VBNF $filter_strips] {{VSS VSS}}]
set resistor_row [list \
    [strips degeneration res_high_po_5p73 5.73 $strip_length $strip_nets $strip_labels] \
    [strips filter res_high_po_0p35 0.35 $filter_length $filter_nets {}] \
    [strips nulling res_high_po_0p35 0.35 $nulling_length {{VSS VSS} {Z X} {VSS VSS}} {}]]

# FOLD MIRROR
set mirror_nets [dict create M4 {Y FP SP} M5 {Y FM SM}]
set mirror_row [list [mos mirror_d0 nfet_01v8 $mirror_unit VSS VSS VSS]]
set index 0
foreach device $mirror_order {
    lappend mirror_row [mos mirror_$index nfet_01v8 $mirror_unit {*}[dict get $mirror_nets $device] $device]
    incr index
}
lappend mirror_row [mos mirror_d1 nfet_01v8 $mirror_unit VSS VSS VSS]

# OTHER NMOS
set nmos_row [list \
    [mos M6 nfet_01v8 {w 8 l 8 nf 4} VCN X FP] \
    [mos M7 nfet_01v8 {w 8 l 8 nf 4} VCN Y FM] \
    [mos M13 nfet_01v8 {w 6.7 l 4 nf 1} VBNF OUT VSS] \
    [mos MF1 nfet_01v8 {w 10 l 20 nf 2} VBNF VSS VSS] \
    [mos M16 nfet_01v8 {w 1 l 0.5 nf 1} PDI Y VSS] \
    [mos MF2 nfet_01v8 {w 1 l 0.5 nf 1} BOOST VBNF VBN] \
    [mos MF4 nfet_01v8 {w 0.42 l 1 nf 1} BOOSTB BOOST VSS] \
    [mos MF5 nfet_01v8 {w 0.42 l 0.5 nf 1} PDI VBNF VSS]]

# INPUT PAIR
# A cross-quad: M2 takes the lower left and upper right quadrants, M3 the other two, so both
# centroids sit at the centre of the array. A dummy unit ends every row.
set pair_rows_list {}
for {set row 0} {$row < $pair_rows} {incr row} {
    set items [list [mos pair_${row}_l pfet_01v8_lvt $pair_unit TAIL TAIL TAIL]]
    for {set column 0} {$column < $pair_columns} {incr column} {
        set lower [expr {$row < $pair_rows / 2}]
        set left [expr {$column < $pair_columns / 2}]
        if {$lower == $left} {
            lappend items [mos pair_${row}_$column pfet_01v8_lvt $pair_unit INP FP TAIL M2]
        } else {
            lappend items [mos pair_${row}_$column pfet_01v8_lvt $pair_unit INM FM TAIL M3]
        }
    }
    lappend items [mos pair_${row}_r pfet_01v8_lvt $pair_unit TAIL TAIL TAIL]
    lappend pair_rows_list $items
}

# OTHER PMOS
set pmos_row [list \
    [mos M8a pfet_01v8 {w 36 l 20 nf 1} VBP SX1 VDD] \
    [mos M8b pfet_01v8 {w 36 l 20 nf 1} VBP SX2 SX1] \
    [mos M8c pfet_01v8 {w 36 l 20 nf 1} VBP PX SX2] \
    [mos M9a pfet_01v8 {w 36 l 20 nf 1} VBP SY1 VDD] \
    [mos M9b pfet_01v8 {w 36 l 20 nf 1} VBP SY2 SY1] \
    [mos M9c pfet_01v8 {w 36 l 20 nf 1} VBP PY SY2] \
    [mos M1 pfet_01v8 {w 9.6 l 4 nf 1} VBP TAIL VDD] \
    [mos M18 pfet_01v8 {w 4 l 4 nf 1} VBP PX SLEW] \
    [mos M10 pfet_01v8 {w 8 l 1 nf 1} VCP X PX] \
    [mos M11 pfet_01v8 {w 8 l 1 nf 1} VCP Y PY] \
    [mos M12 pfet_01v8 {w 12 l 0.5 nf 2} X OUT VDD] \
    [mos M14 pfet_01v8 {w 1 l 0.5 nf 1} PDB OUT VDD] \
    [mos M15 pfet_01v8 {w 1 l 0.5 nf 1} PDB X VDD] \
    [mos M17 pfet_01v8 {w 1 l 0.5 nf 1} BOOSTB SLEW VDD] \
    [mos MF3 pfet_01v8 {w 0.42 l 1 nf 1} BOOSTB BOOST VDD]]

# FLOORPLAN
# Groups from the bottom up: {name ring_type ring_net rows}. The Miller capacitor ends the
# resistor row.
set groups [list \
    [list resistors none "" [list $resistor_row]] \
    [list mirror p VSS [list $mirror_row]] \
    [list nmos p VSS [list $nmos_row]] \
    [list pair n TAIL $pair_rows_list] \
    [list pmos n VDD [list $pmos_row]]]

load maycurv_ota

# CHANNEL TRACKS
# Each row has a channel of metal2 tracks below it (sources and drains, lower heads) and one
# above it (gates, upper heads), one track a net. Two heads of one net on neighbouring strips
# of the same item are joined by a metal1 bridge instead.
set net_places [dict create]
set group_index 0
foreach group $groups {
    set row_index 0
    foreach row [lindex $group 3] {
        foreach item $row {
            if {[dict get $item kind] eq "mos"} {
                lassign [dict get $item nets] gate drain source
                dict lappend net_places $gate [list $group_index $row_index up]
                dict lappend net_places $drain [list $group_index $row_index down]
                dict lappend net_places $source [list $group_index $row_index down]
            } else {
                foreach pair [dict get $item nets] {
                    dict lappend net_places [lindex $pair 0] [list $group_index $row_index up]
                    dict lappend net_places [lindex $pair 1] [list $group_index $row_index down]
                }
            }
        }
        incr row_index
    }
    incr group_index
}
proc is_bridge {item strip side} {
    set nets [dict get $item nets]
    set net [lindex $nets $strip $side]
    if {$net eq "VSS"} {return 0}
    global net_places
    if {[llength [dict get $net_places $net]] != 2} {return 0}
    foreach other [list [expr {$strip - 1}] [expr {$strip + 1}]] {
        if {$other >= 0 && $other < [llength $nets] && [lindex $nets $other $side] eq $net} {return 1}
    }
    return 0
}
proc channel_nets {row direction} {
    set nets {}
    foreach item $row {
        if {[dict get $item kind] eq "mos"} {
            lassign [dict get $item nets] gate drain source
            set candidates [expr {$direction eq "up" ? [list $gate] : [list $drain $source]}]
        } else {
            set side [expr {$direction eq "up" ? 0 : 1}]
            set candidates {}
            for {set strip 0} {$strip < [llength [dict get $item nets]]} {incr strip} {
                if {![is_bridge $item $strip $side]} {lappend candidates [lindex [dict get $item nets] $strip $side]}
            }
        }
        foreach net $candidates {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# LANES
# A net that leaves its channel, or is a port, gets a metal3 lane at the left edge.
set lane_nets $ports
dict for {net places} $net_places {
    set channels [lsort -unique $places]
    if {[llength $channels] > 1 && $net ni $lane_nets} {lappend lane_nets $net}
}
# Z also reaches the capacitor, whose tracks are drawn apart from the channels
if {"Z" ni $lane_nets} {lappend lane_nets Z}
lassign [lane_columns $lane_nets $lane_pitch] lane_x x
set ring_x1 [expr {$x + 2.0}]
set rows_x [expr {$ring_x1 + $ring_width + $ring_margin + 0.5}]

set lane_spans [dict create]

proc track {net y xs} {
    global lane_x
    set xs [lsort -real $xs]
    if {[dict exists $lane_x $net]} {
        set lane [dict get $lane_x $net]
        rect metal2 $lane [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
        via via2 $lane $y 0.2
        span $net $y
    } else {
        rect metal2 [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
    }
}

# MILLER CAPACITOR
# Nine MIM parts in a 3 x 3 gencell, placed at the end of the resistor row. The gencell joins the
# parts of a column and not the columns, so metal3 fills the gaps between the bottom plates (OUT)
# and a metal4 bar above the array joins the top plates (Z).
proc miller_cap {x y} {
    set item [dict create name C1 gencell sky130::sky130_fd_pr__cap_mim_m3_1 \
        params {w 26.67 l 26.67 nx 3 ny 3} kind cap]
    set width [dict get [dict get $item params] w]
    set cap_w [lindex [size $item] 0]
    lassign [place $item [expr {$x + 3.0}] $y] cx1 cy1 cx2 cy2
    set column_pitch [expr {($cap_w + 1.2) / 3}]
    set plate_y1 [expr {$cy1 + 0.6}]
    set plate_y2 [expr {$cy2 - 0.6}]
    set row_pitch [expr {($plate_y2 - $plate_y1 + 1.2) / 3}]
    for {set gap 1} {$gap < 3} {incr gap} {
        set gx [expr {$cx1 + $gap * $column_pitch - 1.2}]
        rect metal3 $gx $plate_y1 [expr {$gx + 1.2}] $plate_y2
        set gy [expr {$plate_y1 + $gap * $row_pitch - 1.2}]
        rect metal3 $cx1 $gy $cx2 [expr {$gy + 1.2}]
    }
    set out_y [expr {$plate_y1 + $row_pitch - 0.6}]
    rect metal3 [expr {$cx1 - 3.0}] [expr {$out_y - 0.5}] [expr {$cx1 + 0.1}] [expr {$out_y + 0.5}]
    via via2 [expr {$cx1 - 2.5}] $out_y 0.2
    track OUT $out_y [list [expr {$cx1 - 2.5}]]

    set stub_xs {}
    for {set column 0} {$column < 3} {incr column} {
        set stub_x [expr {$cx1 + $column * $column_pitch + 0.2 + $width / 2}]
        rect metal4 [expr {$stub_x - 0.26}] [expr {$cy2 - 0.3}] [expr {$stub_x + 0.26}] [expr {$cy2 + 1.8}]
        lappend stub_xs $stub_x
    }
    set bar_y [expr {$cy2 + 1.3}]
    set via3_x [expr {[lindex $stub_xs 0] - 3.0}]
    rect metal4 [expr {$via3_x - 0.5}] [expr {$bar_y - 0.5}] [expr {[lindex $stub_xs end] + 0.26}] [expr {$bar_y + 0.5}]
    via via3 $via3_x $bar_y 0.25
    rect metal3 [expr {$via3_x - 1.8}] [expr {$bar_y - 0.4}] [expr {$via3_x + 0.4}] [expr {$bar_y + 0.4}]
    via via2 [expr {$via3_x - 1.4}] $bar_y 0.2
    track Z $bar_y [list [expr {$via3_x - 1.4}]]
    return [list $cx2 [expr {$bar_y + 0.5}]]
}

# GROUPS AND ROWS
set y 0.0
set unit_rows {}
set ring_boxes {}
set right_edge 0
foreach group $groups {
    lassign $group group_name ring_type ring_net rows
    set group_y1 $y
    if {$ring_type ne "none"} {set y [expr {$y + $ring_width + $ring_margin}]}
    set row_index 0
    set first_band ""
    foreach row $rows {
        set row_y1 $y
        set below [channel_nets $row down]
        set above [channel_nets $row up]
        set below_y [dict create]
        set track_y [expr {$y + 0.8}]
        foreach net $below {
            dict set below_y $net $track_y
            set track_y [expr {$track_y + $track_pitch}]
        }
        set band_y [expr {$track_y + 0.6}]
        set band_h 0
        foreach item $row {
            set band_h [expr {max($band_h, [lindex [size $item] 1])}]
        }
        set above_y [dict create]
        set track_y [expr {$band_y + $band_h + 0.8}]
        foreach net $above {
            dict set above_y $net $track_y
            set track_y [expr {$track_y + $track_pitch}]
        }
        if {$first_band eq ""} {set first_band [expr {$band_y + $band_h / 2}]}

        # Items and stubs
        set x $rows_x
        set channel_xs [dict create]
        set gap_xs {}
        foreach item $row {
            if {$x > $rows_x} {lappend gap_xs [expr {$x - $item_gap / 2}]}
            set placed [place $item $x $band_y]
            set x [expr {[lindex $placed 2] + $item_gap}]
            foreach unit [units $item $placed] {lappend unit_rows $unit}
            set head 0
            foreach terminal [terminals $item $placed] {
                lassign $terminal net tx ty direction
                if {[dict get $item kind] eq "res" && [is_bridge $item [expr {$head / 2}] [expr {$head % 2}]]} {
                    dict lappend bridges [list $net $direction $ty] $tx
                    incr head
                    continue
                }
                incr head
                set target [dict get [expr {$direction eq "up" ? $above_y : $below_y}] $net]
                rect metal1 [expr {$tx - 0.115}] [expr {min($ty, $target)}] [expr {$tx + 0.115}] [expr {max($ty, $target)}]
                via via1 $tx $target 0.16
                dict lappend channel_xs [list $net $target] $tx
            }
        }
        if {$group_name eq "resistors"} {
            lassign [miller_cap $x $band_y] cap_x2 cap_y2
            if {$cap_y2 > $band_y + $band_h} {error "the Miller capacitor is taller than the resistor row"}
            set x [expr {$cap_x2 + $item_gap}]
        }
        set right_edge [expr {max($right_edge, $x - $item_gap)}]
        dict for {key xs} $channel_xs {
            lassign $key net target
            track $net $target $xs
        }
        set row_y2 [expr {$track_y + 0.2}]

        # Well taps between the items, so that no p-diffusion lies 15 um or more from an n-tap
        if {$ring_type eq "n"} {
            set tap_y1 [expr {$row_index == 0 ? $row_y1 - $ring_margin - 0.5 : $row_y1}]
            set tap_y2 [expr {$row_index == [llength $rows] - 1 ? $row_y2 + $ring_margin + 0.5 : $row_y2}]
            foreach gap_x $gap_xs {
                rect nsd [expr {$gap_x - 0.25}] $tap_y1 [expr {$gap_x + 0.25}] $tap_y2
                rect locali [expr {$gap_x - 0.085}] $tap_y1 [expr {$gap_x + 0.085}] $tap_y2
                rect nsc [expr {$gap_x - 0.085}] [expr {$tap_y1 + 0.3}] [expr {$gap_x + 0.085}] [expr {$tap_y2 - 0.3}]
            }
        }
        set y $row_y2
        incr row_index
    }

    # Guard ring, taps on local interconnect; metal1 only on the left side, where it is tied
    if {$ring_type ne "none"} {
        set y [expr {$y + $ring_margin}]
        lappend ring_boxes [list $ring_type $ring_net $group_y1 [expr {$y + $ring_width}] $first_band]
        set y [expr {$y + $ring_width}]
    }
    set y [expr {$y + $group_gap}]
}
set top_y $y

# Metal1 bridges between neighbouring strip heads
if {[info exists bridges]} {
    dict for {key xs} $bridges {
        lassign $key net direction head_y
        set xs [lsort -real $xs]
        rect metal1 [lindex $xs 0] [expr {$head_y - 0.4}] [lindex $xs end] [expr {$head_y + 0.4}]
    }
}

# GUARD RINGS
set ring_x2 [expr {$right_edge + $ring_margin + 0.5 + $ring_width}]
foreach ring $ring_boxes {
    lassign $ring type net ry1 ry2 tie_y
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    if {$type eq "n"} {
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ry2 + 0.4}]
    }
    foreach {layer inset sides} [list $diffusion 0.0 all locali 0.1 all $contact 0.33 all viali 0.33 left metal1 0.1 left] {
        set x1 [expr {$ring_x1 + $inset}]
        set y1 [expr {$ry1 + $inset}]
        set x2 [expr {$ring_x2 - $inset}]
        set y2 [expr {$ry2 - $inset}]
        set width [expr {$ring_width - 2 * $inset}]
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        if {$sides eq "all"} {
            rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
            rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
            rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        }
    }
    set tie_x [expr {$ring_x1 + $ring_width / 2}]
    via via1 $tie_x $tie_y 0.16
    track $net $tie_y [list $tie_x]
}

# LANES AND PORTS
foreach net $lane_nets {
    set x [dict get $lane_x $net]
    lassign [dict get $lane_spans $net] low high
    if {$net in $ports} {set high $top_y}
    rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
}
set index 1
foreach port $ports {
    set x [dict get $lane_x $port]
    box [um [expr {$x - 0.3}]] [um [expr {$top_y - 0.7}]] [um [expr {$x + 0.3}]] [um [expr {$top_y + 0.3}]]
    label $port center metal3
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "maycurv_ota: [lmap value [box values] {format %.2f [magic::i2u $value]}] um"
puts "lanes: $lane_nets"
for {set row [expr {$pair_rows - 1}]} {$row >= 0} {incr row -1} {
    set codes {}
    foreach item [lindex $pair_rows_list $row] {
        lappend codes [string map {M2 2 M3 3} [expr {[dict get $item label] eq "" ? "d" : [dict get $item label]}]]
    }
    puts "pair row $row: [join $codes {}]"
}
puts "mirror row: [join [lmap item $mirror_row {expr {[dict get $item label] eq "" ? "d" : [dict get $item label]}}] { }]"
puts "degeneration strips: [join [lmap label $strip_labels {expr {$label eq "" ? "d" : $label}}] { }]"

# UNIT TABLE
# The centre of every drawn finger of the input pair and the fold mirror and of every
# degeneration strip, for the gradient testbench. A finger lists its gate, drain and source,
# a strip its upper and lower nets.
set table [open maycurv_ota_units.txt w]
puts $table "# unit centres of maycurv_ota in um, written by layout/maycurv_ota.tcl"
puts $table "label index first second third x y"
set counters [dict create]
foreach unit [lsort -index 0 $unit_rows] {
    lassign $unit label nets x y
    if {![dict exists $counters $label]} {dict set counters $label 0}
    puts $table [format "%s %d %s %s %s %.3f %.3f" $label [dict get $counters $label] {*}$nets $x $y]
    dict incr counters $label
}
close $table
dict for {label count} $counters {
    puts "$label units placed: $count"
}

gds write maycurv_ota.gds

quit -noprompt
