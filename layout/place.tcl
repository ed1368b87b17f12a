# ==============================================================================
#  place.tcl  --  placement procedures shared by the drawn blocks
# ==============================================================================
# Sourced by layout/*.tcl before they change folder. Coordinates are in um, and
# Magic's internal grid is 5 nm. No procedure reads a global of its caller.

# ---- boxes ---------------------------------------------------------------------

proc at {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
               [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# ---- vias ----------------------------------------------------------------------
# A via is painted as its contact inside metal pads on both layers, because the
# kit's rules want metal past the contact area as well as past the cut.

namespace eval place {
    array set via_layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    array set via_margin {via1 0.1 via2 0.1 via3 0.1 via4 0.15}
    array set via_least  {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
}

proc via {type x y size} {
    foreach layer $place::via_layers($type) { pad $layer $x $y $size $size }
    set contact [expr {max($place::via_least($type), $size - 2 * $place::via_margin($type))}]
    pad $type $x $y $contact $contact
}

# A vertical met2 stub from a met1 terminal (via1) or a met2 one to a met3
# track (via2).
proc stub {x y1 y2 width {from metal1}} {
    rect metal2 [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
    if {$from eq "metal1"} { via via1 $x $y1 $width }
    via via2 $x $y2 $width
}

# ---- cells and ports -----------------------------------------------------------

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- substrate tap strip -------------------------------------------------------
# p+ tap under local interconnect and met1, from left to right at height y

proc tap_strip {left right y} {
    rect psd    $left [expr {$y - 0.8}] $right [expr {$y + 0.8}]
    rect locali $left [expr {$y - 0.6}] $right [expr {$y + 0.6}]
    rect psc    [expr {$left + 0.3}] [expr {$y - 0.47}] [expr {$right - 0.3}] [expr {$y - 0.13}]
    rect mcon   [expr {$left + 0.3}] [expr {$y + 0.13}] [expr {$right - 0.3}] [expr {$y + 0.47}]
    rect metal1 $left [expr {$y + 0.03}] $right [expr {$y + 0.57}]
}

# ---- bus of shielded met3 tracks -----------------------------------------------
# Every signal track has a grounded track on each side, tied by via3 at x_tie to
# a met4 ground spine. Returns a dict of net -> track height, with the last
# ground track under the key vss.

proc shielded_tracks {nets y0 step x1 x2 x_tie} {
    set y $y0
    set heights {}
    foreach net [concat vss {*}[lmap net $nets {list $net vss}]] {
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        if {$net eq "vss"} { via via3 $x_tie $y 0.6 }
        dict set heights $net $y
        set y [expr {$y + $step}]
    }
    return $heights
}

# ---- rows and arrays of unit cells ---------------------------------------------
# A row places one cell at every entry of units, pitch apart from x0, and calls
# the wiring command with the entry and its centre; an array does the same over
# a grid of rows (a list of lists), with the row and column indices too. The
# caller's entries name the device (or "dummy") that owns each unit.

proc unit_row {cell units x0 pitch y wiring} {
    set x $x0
    foreach unit $units {
        place $cell $x $y
        {*}$wiring $unit $x $y
        set x [expr {$x + $pitch}]
    }
}

proc unit_array {cell grid x0 y0 x_pitch y_pitch wiring} {
    set row 0
    foreach units $grid {
        set column 0
        foreach unit $units {
            set x [expr {$x0 + $x_pitch * $column}]
            set y [expr {$y0 + $y_pitch * $row}]
            place $cell $x $y
            {*}$wiring $unit $x $y $row $column
            incr column
        }
        incr row
    }
}

# A row of unit resistors whose ends sit at heights y_a and y_b. Each unit's
# ends reach their met3 tracks by met2 stubs; nets maps the unit's entry to its
# two nets, and tracks_a and tracks_b map nets to track heights. A dummy unit is
# shorted end to end and tied to the ground track on the y_b side.

proc resistor_row {cell units x0 pitch y_a y_b nets tracks_a tracks_b} {
    unit_row $cell $units $x0 $pitch [expr {($y_a + $y_b) / 2.0}] \
        [list resistor_unit $y_a $y_b $nets $tracks_a $tracks_b]
}

proc resistor_unit {y_a y_b nets tracks_a tracks_b unit x y} {
    if {$unit eq "dummy"} {
        rect metal2 [expr {$x - 0.3}] [expr {min($y_a, $y_b)}] \
                    [expr {$x + 0.3}] [expr {max($y_a, $y_b)}]
        via via1 $x $y_a 0.6
        stub $x $y_b [dict get $tracks_b vss] 0.6
    } else {
        lassign [dict get $nets $unit] net_a net_b
        stub $x $y_a [dict get $tracks_a $net_a] 0.6
        stub $x $y_b [dict get $tracks_b $net_b] 0.6
    }
}

# ---- unit counts ---------------------------------------------------------------
# Mirror a half row, A B C -> A B C C B A, which gives every device of the half
# one centroid at the row centre.

proc mirrored {half} {
    return [concat $half [lreverse $half]]
}
