# ==============================================================================
#  ppf_if2.tcl  --  Magic layout of IF2 polyphase stages 2 to 5
# ==============================================================================

source layout/place.tcl

drc off
snap internal
file mkdir build/layout/ppf_if2
cd build/layout/ppf_if2
cellname rename "(UNNAMED)" ppf_if2

# ---- nets and stages -----------------------------------------------------------
# Each stage takes the nets of one line to the next. Resistor p joins phase p of
# both lines, and capacitor p has its top plate on input phase p + 1 and its
# bottom plate on output phase p, as in ppf_rc.

set lines {
    {ip   qp   in   qn}
    {b_ip b_qp b_in b_qn}
    {c_ip c_qp c_in c_qn}
    {d_ip d_qp d_in d_qn}
    {oip  oqp  oin  oqn}
}

# Resistor rows hold each resistor's units by phase index, mirrored about the
# row centre, so every resistor has its centroid there. A dummy closes each end.

# stage: resistor unit length, resistor row, capacitor unit side
set stages {
    {48.15  {0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 0} 26.85}
    {34.025 {0 1 2 3 3 2 1 0}                 27.78}
    {48.15  {0 1 2 3 3 2 1 0}                 29.20}
    {69.335 {0 1 2 3 3 2 1 0}                 29.79}
}

# ---- unit cells from the PDK generators ----------------------------------------

foreach length {48.15 34.025 69.335} {
    set unit_resistor($length) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        w 5.73 l $length nx 1 guard 0]
}

# The top plate is contacted along its west edge only (ccov +4). Magic counts
# metal4 over metal3 as wiring capacitance even where the MiM plate lies
# between them, which at full coverage put 64 to 79 fF more across every unit
# (4.4%) and moved the sequence rejection at 9 MHz by 5 dB.
foreach side {26.85 27.78 29.20 29.79} {
    set unit_capacitor($side) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $side l $side nx 1 ny 1 ccov +4]
}

# ---- floorplan -----------------------------------------------------------------

set right     308.0
set spine     306.0
set x_pitch    33.0
set y_pitch    37.5
set columns     8
set rows        6
set row_x0     24.0

proc unit_x {column} { return [expr {36.0 + 33.0 * $column}] }
proc left_trunk_x {index} { return [expr {1.0 + 2.0 * $index}] }
proc right_trunk_x {index} { return [expr {286.0 + 2.0 * $index}] }

# ---- capacitor arrays ----------------------------------------------------------
# Capacitor index p of the stage at every unit. Every unit is paired with its
# mirror image through the array centre, and every row holds two units of each
# capacitor. Every pair of capacitors of neighbouring phases sits side by side
# equally often, and so does every pair of opposite phases, which keeps the
# plate-to-plate coupling symmetric among the four phases.

set grid {
    {0 2 2 3 3 1 1 0}
    {1 3 1 0 3 2 0 2}
    {0 2 1 3 1 2 0 3}
    {3 0 2 1 3 1 2 0}
    {2 0 2 3 0 1 3 1}
    {0 1 1 3 3 2 2 0}
}

# Top-plate tracks over each column and bottom-plate buses under each row are
# not in one order. Over the eight columns each pair of phases is adjacent
# exactly four times and each phase lies at an edge four times. Over the six
# rows each does so three times.
set column_order {
    {0 1 2 3} {0 1 3 2} {0 2 1 3} {0 2 3 1} {1 0 3 2} {1 2 0 3} {1 3 0 2} {2 1 0 3}
}
set row_order {
    {0 1 2 3} {0 1 3 2} {1 2 0 3} {1 3 0 2} {2 0 3 1} {3 2 1 0}
}

# ---- shielded buses ------------------------------------------------------------
# Tracks are met3 across the cell, trunks met4 down its sides, and every signal
# has a grounded neighbour on each side. Unshielded, the inner pairs of a group
# of four couple more than the outer pair, which breaks the polyphase symmetry.

proc bus {nets y0} {
    return [shielded_tracks $nets $y0 -1.0 0.0 $::right $::spine]
}

proc ground_heights {y0} {
    return [lmap index {0 1 2 3 4} { expr {$y0 - 2.0 * $index} }]
}

# Nine met4 trunks, ground first and last, from y_top to y_bottom. A signal
# trunk drops by via3 onto its own track of each bus in tracks, and a ground
# trunk onto every ground track in grounds.
proc trunks {nets x_of y_top y_bottom tracks grounds} {
    set index 0
    foreach net [concat vss {*}[lmap net $nets {list $net vss}]] {
        set x [$x_of $index]
        rect metal4 [expr {$x - 0.5}] $y_bottom [expr {$x + 0.5}] $y_top
        if {$net eq "vss"} {
            foreach y $grounds { via via3 $x $y 0.6 }
        } else {
            foreach heights $tracks { via via3 $x [dict get $heights $net] 0.6 }
        }
        incr index
    }
}

# ---- one capacitor unit --------------------------------------------------------
# Top plate: met4 tab from its contact strip down to a bar above the buses, and
# via4 to its met5 column track. Bottom plate: met3 tab down past the last bus,
# and via2 to its own. Every bar runs under all four tracks and every tab over
# all four buses, so each crossing couples all phases alike.

proc capacitor_unit {side unit x y row column} {
    set top    [expr {($unit + 1) % 4}]
    set slot   [lsearch [lindex $::column_order $column] $top]
    set track  [expr {$x - 11.0 + 6.0 * $slot}]
    set strip  [expr {$x - $side / 2.0 - 0.53}]
    rect metal4 [expr {$strip + 0.13}] [expr {$y - 16.5}] \
                [expr {$strip + 0.93}] [expr {$y - $side / 2.0 + 1.0}]
    rect metal4 [expr {min($strip + 0.13, $x - 11.8)}] [expr {$y - 16.5}] \
                [expr {$x + 7.8}] [expr {$y - 15.5}]
    via via4 $track [expr {$y - 16.0}] 1.6

    set bus_y [expr {$y - 17.0 - 1.2 * [lsearch [lindex $::row_order $row] $unit]}]
    set tab   [expr {$x + $side / 2.0 - 3.9}]
    rect metal3 [expr {$tab - 0.4}] [expr {$y - 20.9}] [expr {$tab + 0.4}] [expr {$y - $side / 2.0}]
    via via2 $tab $bus_y 0.6
}

# ---- stages, top to bottom -----------------------------------------------------

set input_y 0.0
set inputs  [bus [lindex $lines 0] $input_y]
set first   $inputs

foreach stage $stages inputs_nets [lrange $lines 0 3] outputs_nets [lrange $lines 1 4] {
    lassign $stage length row side

    # resistor row with a substrate tap below it
    set y_a [expr {$input_y - 10.5}]
    set y_b [expr {$y_a - $length - 2.0}]
    set order [concat dummy $row dummy]
    set row_end [expr {$row_x0 + 8.0 * [llength $order]}]
    set output_y [expr {$y_b - 5.5}]
    set outputs [bus $outputs_nets $output_y]
    set nets {}
    foreach p {0 1 2 3} { dict set nets $p [list [lindex $inputs_nets $p] [lindex $outputs_nets $p]] }
    resistor_row $unit_resistor($length) $order $row_x0 8.0 $y_a $y_b $nets $inputs $outputs

    # every stub run across the whole of its bus
    for {set index 0} {$index < [llength $order]} {incr index} {
        set x [expr {$row_x0 + 8.0 * $index}]
        rect metal2 [expr {$x - 0.3}] $y_a [expr {$x + 0.3}] [expr {$input_y + 0.3}]
        rect metal2 [expr {$x - 0.3}] [expr {$output_y - 8.3}] [expr {$x + 0.3}] $y_b
    }

    set tap_y [expr {$y_b - 3.2}]
    tap_strip [expr {$row_x0 - 4.0}] $row_end $tap_y
    stub [expr {$row_end - 2.0}] [expr {$tap_y + 0.3}] $output_y 0.6

    # header tracks for the top plates, then the array
    set header_y [expr {$output_y - 9.0}]
    set headers [bus $inputs_nets $header_y]
    set top_row_y [expr {$header_y - 8.0 - 17.5}]
    set row_y [lmap row {0 1 2 3 4 5} { expr {$top_row_y - $y_pitch * $row} }]
    unit_array $unit_capacitor($side) $grid [unit_x 0] $top_row_y $x_pitch [expr {-$y_pitch}] \
        [list capacitor_unit $side]

    # met5 top-plate tracks over each column, up to the header tracks
    set bottom_y [expr {[lindex $row_y end] - 19.8}]
    for {set column 0} {$column < $columns} {incr column} {
        foreach h {0 1 2 3} {
            set slot [lsearch [lindex $column_order $column] $h]
            set track [expr {[unit_x $column] - 11.0 + 6.0 * $slot}]
            set net_y [dict get $headers [lindex $inputs_nets $h]]
            rect metal5 [expr {$track - 0.8}] $bottom_y [expr {$track + 0.8}] [expr {$header_y + 0.8}]
            via via4 $track $net_y 1.6
            via via3 $track $net_y 0.6
        }
    }

    # bottom-plate buses, every one run past the last right trunk
    for {set row 0} {$row < $rows} {incr row} {
        foreach p {0 1 2 3} {
            set bus_y [expr {[lindex $row_y $row] - 17.0 - 1.2 * [lsearch [lindex $row_order $row] $p]}]
            set trunk [right_trunk_x [expr {2 * $p + 1}]]
            rect metal2 [expr {[unit_x 0] - 16.5}] [expr {$bus_y - 0.3}] \
                        [expr {[right_trunk_x 8] + 0.5}] [expr {$bus_y + 0.3}]
            via via2 $trunk $bus_y 0.6
            via via3 $trunk $bus_y 0.6
        }
    }

    # next line of tracks under the array
    set next_y [expr {[lindex $row_y end] - 23.0}]
    set next [bus $outputs_nets $next_y]

    # input trunks on the left, output trunks on the right, each over the
    # whole of the buses it joins, so that every trunk crosses every track
    trunks $inputs_nets left_trunk_x [expr {$input_y + 0.5}] [expr {$header_y - 8.5}] \
        [list $inputs $headers] \
        [concat [ground_heights $input_y] [ground_heights $output_y] [ground_heights $header_y]]
    trunks $outputs_nets right_trunk_x [expr {$output_y + 0.5}] [expr {$next_y - 8.5}] \
        [list $outputs $next] \
        [concat [ground_heights $output_y] [ground_heights $header_y] [ground_heights $next_y]]

    set inputs $next
    set input_y $next_y
}

# ---- ground spine --------------------------------------------------------------

rect metal4 [expr {$spine - 1.0}] [expr {$input_y - 8.5}] [expr {$spine + 1.0}] 0.5

# ---- ports ---------------------------------------------------------------------

proc port_on {net y} { pin $net metal3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}] }

foreach net [lindex $lines 0] { port_on $net [dict get $first $net] }
foreach net [lindex $lines 4] { port_on $net [dict get $inputs $net] }
port_on vss 0.0

# ---- write ---------------------------------------------------------------------

select top cell
writeall force
gds write ../ppf_if2.gds
quit -noprompt
