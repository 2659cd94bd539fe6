# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Substrate or well tap, 1 um wide, with metal1 on top
proc tap_bar {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {layer inset} [list $diffusion 0.0 locali 0.1 $contact 0.33 viali 0.33 metal1 0.1] {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap_bar $kind $x1 $y1 [expr {$x1 + 1.0}] $y2
    tap_bar $kind [expr {$x2 - 1.0}] $y1 $x2 $y2
    tap_bar $kind $x1 $y1 $x2 [expr {$y1 + 1.0}]
    tap_bar $kind $x1 [expr {$y2 - 1.0}] $x2 $y2
}

proc instance_box {name} {
    select cell $name
    return [lmap value [box values] {magic::i2u $value}]
}

# PLACEMENT ORDER
# Each label in turn where it lags most behind its share, so every label is spread evenly.
proc interleave {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set placed [dict map {label count} $counts {set count 0}]
    set sequence {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        foreach {label count} $counts {
            set lag [expr {double($count) * $step / $total - [dict get $placed $label]}]
            if {$best eq "" || $lag > $best_lag} {set best $label; set best_lag $lag}
        }
        dict incr placed $best
        lappend sequence $best
    }
    return $sequence
}

# WIRING LANES
# Metal3 lanes at the left edge, one a name from x = 1 um; returns the lanes' x and the next free x.
proc lane_columns {names pitch} {
    set columns [dict create]
    set x 1.0
    foreach name $names {
        dict set columns $name $x
        set x [expr {$x + $pitch}]
    }
    return [list $columns $x]
}

# Lowest and highest point that each lane must reach, kept in the caller's lane_spans.
proc span {net y} {
    global lane_spans
    if {[dict exists $lane_spans $net]} {
        lassign [dict get $lane_spans $net] low high
        dict set lane_spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set lane_spans $net [list $y $y]
    }
}
