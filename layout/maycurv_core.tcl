# UNIT COUNTS
set q1_units 12
set q2_units 288
set q3_units 12
set r0_units 18
set r1a_strings 3        ;# parallel strings of R1a, same for R2a
set r1a_units 42         ;# units a string
set r1b_units 120        ;# same for R2b
set r3_units 28          ;# same for R4

# FLOORPLAN
set array_columns 18     ;# active pnp columns, a dummy ring goes around them
set resistor_rows 8      ;# even, half of them above the pnp array and half below
set unit_length 18.2

# KIT GENCELL GEOMETRY
# Read from the kit's cells: the pnp unit is 6.7 um drawn at a 6.44 um pitch, so neighbours share
# their collector ring, and the 2.85 um strips sit 3.33 um apart with their head pads 2.02 um past
# the body.
set pnp_pitch 6.44
set strip_pitch 3.33
set head_outer [expr {$unit_length / 2 + 2.02}]
set cell_half_height [expr {$unit_length / 2 + 2.855}]

# WIRING PITCHES
set track_pitch 1.0
set lane_pitch 1.6
set lanes {A B C e2 TA TB VSS}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

load maycurv_core

# RESISTOR ROWS
# Every string is a chain of its own, wired in order as one segment {from to units}. The rows are
# point-symmetric about the centre of the pnp array, which sits between the two halves: the lower
# half repeats the upper half's rows in reverse order, and rows alternate direction, so each unit
# has a twin mirrored through the centre and every string keeps its centroid there. R1a carries
# about a tenth of R1's ohms, so centring R1 as a whole would not centre its ohms, and each segment is
# centred on its own.
set chains [dict create]
for {set string 1} {$string <= $r1a_strings} {incr string} {
    dict set chains R1A_S$string [list [list A TA $r1a_units]]
    dict set chains R2A_S$string [list [list B TB $r1a_units]]
}
dict set chains R1B [list [list TA VSS $r1b_units]]
dict set chains R2B [list [list TB VSS $r1b_units]]
dict set chains R0 [list [list B e2 $r0_units]]
dict set chains R3 [list [list A C $r3_units]]
dict set chains R4 [list [list B C $r3_units]]
set chain_units [dict map {label segments} $chains {
    tcl::mathop::+ {*}[lmap segment $segments {lindex $segment 2}]
}]

# The upper half holds half of every string, in groups that keep each string on few rows: the
# lower dividers, then R0, R3 and R4, then the upper dividers next to the array. A string of odd
# count leaves one unit over, and two such units take a cell and its mirror near the centre.
proc halves {labels} {
    global chain_units
    set counts {}
    foreach label $labels {lappend counts $label [expr {[dict get $chain_units $label] / 2}]}
    return $counts
}
set upper_dividers {}
for {set string 1} {$string <= $r1a_strings} {incr string} {lappend upper_dividers R1A_S$string R2A_S$string}
set half {}
foreach group [list {R1B R2B} {R0 R3 R4} $upper_dividers] {
    lappend half {*}[interleave [halves $group]]
}
set odd {}
dict for {label count} $chain_units {
    if {$count % 2} {lappend odd $label}
}
if {[llength $odd] % 2} {lappend odd dummy}
set total [expr {2 * [llength $half] + [llength $odd]}]
set row_length [expr {int(ceil(double($total) / $resistor_rows))}]
if {($row_length * $resistor_rows - $total) % 2} {incr row_length}
while {[llength $half] + [llength $odd] / 2 < $row_length * $resistor_rows / 2} {lappend half dummy}
set centre_pairs {}
set position [expr {($resistor_rows / 2 - 1) * $row_length + $row_length / 2}]
foreach {first second} $odd {
    set half [linsert $half $position $first]
    lappend centre_pairs [expr {$position % $row_length}] $second
}
set rows {}
for {set start 0} {$start < [llength $half]} {incr start $row_length} {
    lappend rows [lrange $half $start [expr {$start + $row_length - 1}]]
}
set middle_row [lindex $rows end]
foreach {position label} $centre_pairs {
    lset middle_row [expr {$position % $row_length}] $label
}
lappend rows $middle_row
for {set row [expr {$resistor_rows / 2 - 2}]} {$row >= 0} {incr row -1} {
    lappend rows [lindex $rows $row]
}

# UNIT ENDS
# Each unit is entered at one head and left at the other. A chain that changes rows enters the next
# row at its upper head, which faces the row above.
set requests [dict create]
set units [dict create]
set links 0
proc request {row end key column} {
    global requests
    dict lappend requests [list $row $end] [list $key $column]
}
set row_index 0
foreach row $rows {
    set strips [expr {[llength $row] + 2}]
    for {set position 0} {$position < [llength $row]} {incr position} {
        set label [lindex $row $position]
        set column [expr {$row_index % 2 == 0 ? $position + 1 : [llength $row] - $position}]
        if {$label eq "dummy"} {
            foreach end {upper lower} {request $row_index $end [list net VSS] $column}
            continue
        }
        set previous [expr {[dict exists $units $label] ? [lindex [dict get $units $label] end] : ""}]
        if {$previous eq "" || [lindex $previous 0] != $row_index} {
            set entry upper
        } else {
            set entry [lindex $previous 3]
        }
        set exit [expr {$entry eq "upper" ? "lower" : "upper"}]
        dict lappend units $label [list $row_index $column $entry $exit]
    }
    foreach end {upper lower} {
        request $row_index $end [list net VSS] 0
        request $row_index $end [list net VSS] [expr {$strips - 1}]
    }
    incr row_index
}
proc lookup {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : ""}]
}
set link_sides {}
dict for {label segments} $chains {
    set placed [dict get $units $label]
    set count [dict get $chain_units $label]
    set entry_nets [dict create]
    set exit_nets [dict create]
    set node 0
    foreach segment $segments {
        lassign $segment from to length
        dict set entry_nets $node $from
        incr node $length
        dict set exit_nets $node $to
    }
    for {set node 0} {$node <= $count} {incr node} {
        set ends {}
        if {$node > 0} {
            lassign [lindex $placed [expr {$node - 1}]] row column entry exit
            lappend ends [list $row $exit $column [lookup $exit_nets $node]]
        }
        if {$node < $count} {
            lassign [lindex $placed $node] row column entry exit
            lappend ends [list $row $entry $column [lookup $entry_nets $node]]
        }
        if {[dict exists $entry_nets $node] || [dict exists $exit_nets $node]} {
            foreach end $ends {
                lassign $end row side column net
                request $row $side [list net $net] $column
            }
        } elseif {[lindex $ends 0 0] == [lindex $ends 1 0]} {
            foreach end $ends {
                lassign $end row side column
                request $row $side [list jump $label] $column
            }
        } else {
            incr links
            lappend link_sides [expr {[lindex $ends 0 0] % 2 == 0 ? "right" : "left"}]
            foreach end $ends {
                lassign $end row side column
                request $row $side [list link $links] $column
            }
        }
    }
}

# TRACK ORDER
set tracks [dict create]
dict for {place list} $requests {
    set keys {}
    foreach item $list {
        if {[lindex $item 0] ni $keys} {lappend keys [lindex $item 0]}
    }
    dict set tracks $place $keys
}

# LANE POSITIONS
lassign [lane_columns $lanes $lane_pitch] lane_x x
set link_x [dict create]
set left_links 0
for {set link 1} {$link <= $links} {incr link} {
    if {[lindex $link_sides [expr {$link - 1}]] eq "left"} {
        dict set link_x $link [expr {$x + $lane_pitch * $left_links}]
        incr left_links
    }
}
set body_left [expr {$x + $lane_pitch * $left_links + 2.0}]

# PNP ARRAY SIZE
# A trial instance gives the array's extent and the offset of its first element from the box,
# so the array can be centred between the two halves of the resistor rows.
set active [expr {$q1_units + $q2_units + $q3_units}]
set array_rows [expr {int(ceil(double($active) / $array_columns))}]
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp \
    nx [expr {$array_columns + 2}] ny [expr {$array_rows + 2}]
# The selection box of an arrayed instance is its first element only
lassign [instance_box pnp] trial_x1 trial_y1 unit_x2 unit_y2
set array_width [expr {$unit_x2 - $trial_x1 + ($array_columns + 1) * $pnp_pitch}]
set array_height [expr {$unit_y2 - $trial_y1 + ($array_rows + 1) * $pnp_pitch}]
select cell pnp
delete

# DRAW ROWS
# A row and its mirror get the same track space on both sides, so they sit at the same distance
# from the array.
set margins {}
for {set row_index 0} {$row_index < [llength $rows]} {incr row_index} {
    set margin 0
    foreach row [list $row_index [expr {[llength $rows] - 1 - $row_index}]] {
        foreach end {upper lower} {
            set margin [expr {max($margin, [llength [dict get $tracks [list $row $end]]] * $track_pitch + 1.0)}]
        }
    }
    lappend margins $margin
}
set y 0.0
set row_centres {}
set widest 0
for {set row_index 0} {$row_index < [llength $rows]} {incr row_index} {
    if {$row_index == $resistor_rows / 2} {
        set ring_top [expr {$y - 1.0}]
        set array_y1 [expr {$ring_top - 2.0 - $array_height}]
        set y [expr {$array_y1 - 2.0 - 1.0}]
    }
    set margin [lindex $margins $row_index]
    set top [expr {$y - $margin - $cell_half_height}]
    set strips [expr {[llength [lindex $rows $row_index]] + 2}]
    box [format %.3fum $body_left] [format %.3fum [expr {$top - $cell_half_height}]] \
        [format %.3fum $body_left] [format %.3fum [expr {$top - $cell_half_height}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 row$row_index \
        w 2.85 l $unit_length nx $strips guard 1
    lassign [instance_box row$row_index] x1 y1 x2 y2
    lappend row_centres [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $strips]
    set widest [expr {max($widest, $x2)}]
    set y [expr {$y1 - $margin - 2.0}]
}
set right_links 0
for {set link 1} {$link <= $links} {incr link} {
    if {[lindex $link_sides [expr {$link - 1}]] eq "right"} {
        dict set link_x $link [expr {$widest + 2.0 + $lane_pitch * $right_links}]
        incr right_links
    }
}

# ROW WIRING
# Every head has a metal1 stub out to its own track. Named nets run on metal2 to the lanes at the
# left, links run to their own lane, and a jump track joins two units of one chain in the row.
set lane_spans [dict create]
dict for {place list} $requests {
    lassign $place row_index end
    lassign [lindex $row_centres $row_index] centre_x centre_y strips
    set sign [expr {$end eq "upper" ? 1 : -1}]
    set keys [dict get $tracks $place]
    set jumps [dict create]
    set track_ys [dict create]
    foreach item $list {
        lassign $item key column
        set track [lsearch -exact $keys $key]
        set strip_x [expr {$centre_x + ($column - ($strips - 1) / 2.0) * $strip_pitch}]
        set track_y [expr {$centre_y + $sign * ($cell_half_height + 1.0 + $track * $track_pitch)}]
        set pad_y [expr {$centre_y + $sign * ($head_outer - 1.0)}]
        rect metal1 [expr {$strip_x - 0.3}] [expr {min($pad_y, $track_y - 0.25)}] \
            [expr {$strip_x + 0.3}] [expr {max($pad_y, $track_y + 0.25)}]
        via via1 $strip_x $track_y 0.25
        dict lappend jumps $key $strip_x
        dict set track_ys $key $track_y
    }
    dict for {key xs} $jumps {
        set track_y [dict get $track_ys $key]
        lassign $key kind name
        if {$kind eq "jump"} {
            set xs [lsort -real $xs]
            foreach {from to} $xs {rect metal2 $from [expr {$track_y - 0.25}] $to [expr {$track_y + 0.25}]}
            continue
        }
        set lane [expr {$kind eq "net" ? [dict get $lane_x $name] : [dict get $link_x $name]}]
        set xs [lsort -real [concat $xs $lane]]
        rect metal2 [lindex $xs 0] [expr {$track_y - 0.25}] [lindex $xs end] [expr {$track_y + 0.25}]
        via via2 $lane $track_y 0.3
        span $key $track_y
    }
}

# PNP ARRAY
# Q1 and Q3 take point-symmetric pairs of cells nearest the centre, Q1 on one colour of a
# checkerboard and Q3 on the other, so both share the centroid of Q2 around them.
set cells {}
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set distance [expr {hypot($column - ($array_columns - 1) / 2.0, $row - ($array_rows - 1) / 2.0)}]
        lappend cells [list $distance $row $column]
    }
}
set owner [dict create]
set needed [dict create Q1 $q1_units Q3 $q3_units Q2 $q2_units]
foreach cell [lsort -real -index 0 $cells] {
    lassign $cell distance row column
    if {[dict exists $owner [list $row $column]]} continue
    set mirror [list [expr {$array_rows - 1 - $row}] [expr {$array_columns - 1 - $column}]]
    set pair [expr {$mirror eq [list $row $column] ? 1 : 2}]
    set device [expr {($row + $column) % 2 == 0 ? "Q1" : "Q3"}]
    if {[dict get $needed $device] < $pair} {set device Q2}
    if {[dict get $needed $device] < $pair} {set device dummy}
    if {$device ne "dummy"} {dict incr needed $device -$pair}
    dict set owner [list $row $column] $device
    dict set owner $mirror $device
}

# Centred on the resistor rows, in the gap left between their halves
set rows_centre_x [lindex $row_centres 0 0]
set array_x1 [expr {$rows_centre_x - $array_width / 2}]
box [format %.3fum [expr {$array_x1 - $trial_x1}]] [format %.3fum [expr {$array_y1 - $trial_y1}]] \
    [format %.3fum [expr {$array_x1 - $trial_x1}]] [format %.3fum [expr {$array_y1 - $trial_y1}]]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp \
    nx [expr {$array_columns + 2}] ny [expr {$array_rows + 2}]
lassign [instance_box pnp] array_x1 array_y1 unit_x2 unit_y2
set array_x2 [expr {$unit_x2 + ($array_columns + 1) * $pnp_pitch}]
set array_y2 [expr {$unit_y2 + ($array_rows + 1) * $pnp_pitch}]

# Base to collector in every unit, emitter to base in every dummy, all on local interconnect
set emitter_track [dict create Q1 {A 2.275} Q3 {C 3.35} Q2 {e2 4.425}]   ;# inside the 3.05 um emitter pad
for {set row -1} {$row <= $array_rows} {incr row} {
    set row_nets [dict create]
    for {set column -1} {$column <= $array_columns} {incr column} {
        set x [expr {$array_x1 + ($column + 1) * $pnp_pitch}]
        set y [expr {$array_y1 + ($row + 1) * $pnp_pitch}]
        rect locali [expr {$x + 3.0}] [expr {$y + 5.45}] [expr {$x + 3.7}] [expr {$y + 6.25}]
        set device [expr {[dict exists $owner [list $row $column]] ? [dict get $owner [list $row $column]] : "dummy"}]
        if {$device eq "dummy"} {
            rect locali [expr {$x + 3.0}] [expr {$y + 1.1}] [expr {$x + 3.7}] [expr {$y + 1.8}]
            continue
        }
        lassign [dict get $emitter_track $device] net offset
        via via1 [expr {$x + 3.35}] [expr {$y + $offset}] 0.25
        dict lappend row_nets $net [expr {$x + 3.35}] [expr {$y + $offset}]
    }
    dict for {net points} $row_nets {
        set track_y [lindex $points 1]
        set last [tcl::mathfunc::max {*}[lmap {px py} $points {set px}]]
        set lane [dict get $lane_x $net]
        rect metal2 $lane [expr {$track_y - 0.25}] $last [expr {$track_y + 0.25}]
        via via2 $lane $track_y 0.3
        span [list net $net] $track_y
    }
}

# GUARD RING AROUND THE ARRAY
set ring_x1 [expr {$array_x1 - 2.0}]
set ring_y1 [expr {$array_y1 - 2.0}]
set ring_x2 [expr {$array_x2 + 2.0}]
set ring_y2 [expr {$array_y2 + 2.0}]
tap_ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
set tie_y [expr {$ring_y1 + 0.5}]
rect metal2 [dict get $lane_x VSS] [expr {$tie_y - 0.25}] [expr {$ring_x1 + 0.5}] [expr {$tie_y + 0.25}]
via via1 [expr {$ring_x1 + 0.5}] $tie_y 0.25
via via2 [dict get $lane_x VSS] $tie_y 0.3
span [list net VSS] $tie_y

# LANES AND PORTS
set top 2.0
foreach lane $lanes {
    set x [dict get $lane_x $lane]
    lassign [dict get $lane_spans [list net $lane]] low high
    rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] $top
}
dict for {link x} $link_x {
    lassign [dict get $lane_spans [list link $link]] low high
    rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
}
set index 1
foreach port {A B C TA TB VSS} {
    set x [dict get $lane_x $port]
    box [format %.3fum [expr {$x - 0.3}]] [format %.3fum [expr {$top - 1.0}]] \
        [format %.3fum [expr {$x + 0.3}]] [format %.3fum $top]
    label $port center metal3
    port make $index
    incr index
}

# Q2's emitter node is labelled too, so a bench can probe it in the extracted netlist
set x [dict get $lane_x e2]
box [format %.3fum [expr {$x - 0.3}]] [format %.3fum [expr {$top - 1.0}]] \
    [format %.3fum [expr {$x + 0.3}]] [format %.3fum $top]
label e2 center metal3

# OUTPUT
select top cell
puts "maycurv_core: [lmap value [box values] {format %.2f [magic::i2u $value]}] um"
dict for {label placed} $units {
    puts "$label units placed: [llength $placed]"
}
for {set row [expr {$array_rows - 1}]} {$row >= 0} {incr row -1} {
    puts "pnp row $row: [join [lmap column [lsort -integer [lmap key [dict keys $owner] {
        expr {[lindex $key 0] == $row ? [lindex $key 1] : [continue]}}]] {
        string map {Q1 1 Q2 2 Q3 3 dummy d} [dict get $owner [list $row $column]]}] {}]"
}
set row_index 0
foreach row $rows {
    set codes [lmap label $row {
        string map {R1A_S a R2A_S b R1B 1 R2B 2 R0 0 R3 3 R4 4 dummy d} [regsub {_S[0-9]+$} $label _S]
    }]
    puts "resistor row $row_index, wiring order: [join [lmap code $codes {string index $code 0}] {}]"
    incr row_index
}

# UNIT TABLE
# The centre of every drawn unit, for the gradient testbench. Resistor units are listed along
# their string from its first net, pnp units by device with their emitter net.
set table [open maycurv_core_units.txt w]
puts $table "# unit centres of maycurv_core in um, written by layout/maycurv_core.tcl"
puts $table "label index first last x y"
dict for {label placed} $units {
    lassign [lindex [dict get $chains $label] 0] from to
    set index 0
    foreach unit $placed {
        lassign $unit row_index column
        lassign [lindex $row_centres $row_index] centre_x centre_y strips
        set x [expr {$centre_x + ($column - ($strips - 1) / 2.0) * $strip_pitch}]
        puts $table [format "%s %d %s %s %.3f %.3f" $label $index $from $to $x $centre_y]
        incr index
    }
}
set unit_half [expr {($unit_x2 - $array_x1) / 2}]
set counters [dict create Q1 0 Q2 0 Q3 0]
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set device [dict get $owner [list $row $column]]
        if {$device eq "dummy"} continue
        set x [expr {$array_x1 + ($column + 1) * $pnp_pitch + $unit_half}]
        set y [expr {$array_y1 + ($row + 1) * $pnp_pitch + $unit_half}]
        set emitter [lindex [dict get $emitter_track $device] 0]
        puts $table [format "%s %d %s - %.3f %.3f" $device [dict get $counters $device] $emitter $x $y]
        dict incr counters $device
    }
}
close $table

gds write maycurv_core.gds

quit -noprompt
