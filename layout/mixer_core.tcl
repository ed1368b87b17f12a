# ==============================================================================
#  mixer_core.tcl  --  Magic layout of the passive mixer core
# ==============================================================================

source layout/place.tcl

drc off
snap internal
file mkdir build/layout/mixer_core
cd build/layout/mixer_core
cellname rename "(UNNAMED)" mixer_core

# ---- net order -----------------------------------------------------------------

set inputs  {i1p q1p i1n q1n}
set quads   {i1p_iquad q1p_iquad i1n_iquad q1n_iquad i1p_qquad q1p_qquad i1n_qquad q1n_qquad}
set phases  {lo_ip lo_qp lo_in lo_qn}
set mixers  {mixer_ip mixer_qp mixer_in mixer_qn}
set outputs {i2p q2p i2n q2n}

# ---- devices from the schematic ------------------------------------------------
# switch: drain (quad node), gate (LO phase), source (mixer node)

array set switch {
    1  {i1p_iquad lo_ip mixer_ip}   2  {i1n_iquad lo_in mixer_ip}
    3  {q1p_iquad lo_qp mixer_ip}   4  {q1n_iquad lo_qn mixer_ip}
    5  {i1n_iquad lo_ip mixer_in}   6  {i1p_iquad lo_in mixer_in}
    7  {q1n_iquad lo_qp mixer_in}   8  {q1p_iquad lo_qn mixer_in}
    9  {q1p_qquad lo_ip mixer_qp}   10 {q1n_qquad lo_in mixer_qp}
    11 {i1n_qquad lo_qp mixer_qp}   12 {i1p_qquad lo_qn mixer_qp}
    13 {q1n_qquad lo_ip mixer_qn}   14 {q1p_qquad lo_in mixer_qn}
    15 {i1p_qquad lo_qp mixer_qn}   16 {i1n_qquad lo_qn mixer_qn}
}

# resistor: net at the switch side, net at the far side
array set resistor {
    1  {i1p_iquad i1p}   2  {q1p_iquad q1p}   3  {i1n_iquad i1n}   4  {q1n_iquad q1n}
    5  {i1p_qquad i1p}   6  {q1p_qquad q1p}   7  {i1n_qquad i1n}   8  {q1n_qquad q1n}
    9  {mixer_ip i2p}    10 {mixer_qp q2p}    11 {mixer_in i2n}    12 {mixer_qn q2n}
}

# capacitor: top plate, bottom plate
array set capacitor {
    1 {mixer_qp i2p}   2 {mixer_in q2p}   3 {mixer_qn i2n}   4 {mixer_ip q2n}
    5 {mixer_ip vss}   6 {mixer_qp vss}   7 {mixer_in vss}   8 {mixer_qn vss}
}

# ---- unit cells from the PDK generators ----------------------------------------

set half_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 7.5 l 0.15 nf 10 guard 0 full_metal 1]
set unit_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 34.025 nx 1 guard 0]
set unit_filter [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 29.94 l 29.94 nx 1 ny 1]
set unit_hold [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 28.72 l 28.72 nx 1 ny 1]

# ---- floorplan -----------------------------------------------------------------

set left      0.0
set right   276.0
set spine   273.0
set iso_y    44.0
set filter_y -44.0

proc slot_x {slot} { return [expr {4.0 + 8.0 * $slot}] }

# ---- bus tracks ----------------------------------------------------------------
# Every signal track in met3 has a grounded track on each side. Unshielded, the
# neighbours in a group of four phases coupled by about 35 fF more than the two
# end tracks, which broke the symmetry of the polyphase network.

array set input_track  [shielded_tracks $inputs 64.5 1.0 0.0 $right $spine]
array set quad_track   [shielded_tracks $quads 7.5 1.0 0.0 $right $spine]
array set lower_track  [shielded_tracks [concat $phases $mixers] -7.5 -1.0 0.0 $right $spine]
array set output_track [shielded_tracks $outputs -64.5 -1.0 0.0 $right $spine]
array set header_track [shielded_tracks $mixers -74.0 -1.0 1.0 $right $spine]

# ---- substrate taps ------------------------------------------------------------

tap_strip $left $right -5.8
tap_strip $left $right 5.8

# ---- switch row ----------------------------------------------------------------
# Each switch is split into two halves of ten fingers, placed mirror-symmetric
# about the row centre, so every switch has its centroid at the centre.

set order {1 5 9 13 2 6 10 14 3 7 11 15 4 8 12 16}
set row_switches [concat dummy $order [lreverse $order] dummy]

proc half_switch_straps {x} {
    # gate bars top and bottom, joined on the right
    rect metal1 [expr {$x - 2.40}] 3.91 [expr {$x + 3.28}] 4.14
    rect metal1 [expr {$x - 2.40}] -4.14 [expr {$x + 3.28}] -3.91
    rect metal1 [expr {$x + 2.82}] -4.60 [expr {$x + 3.28}] 4.14

    # drain strips to the upper met2 strap, source strips to the lower one
    rect metal2 [expr {$x - 2.55}] 1.30 [expr {$x + 2.55}] 2.30
    rect metal2 [expr {$x - 2.55}] -2.30 [expr {$x + 2.55}] -1.30
    for {set k 0} {$k <= 10} {incr k} {
        set sx [expr {$x - 2.40 + 0.48 * $k}]
        if {$k % 2} {
            set sy 1.8
        } else {
            set sy -1.8
        }
        pad metal1 $sx $sy 0.32 0.56
        pad via1 $sx $sy 0.26 0.50
    }
}

set slot 0
foreach device $row_switches {
    set x [slot_x $slot]
    place $half_switch $x 0
    half_switch_straps $x
    if {$device eq "dummy"} {
        # dummy: drain, source and gate tied to the substrate
        rect metal2 [expr {$x - 1.0}] -2.3 [expr {$x - 0.6}] 6.3
        via via1 [expr {$x - 0.8}] 6.1 0.4
        via via1 [expr {$x - 0.8}] -5.5 0.4
        stub [expr {$x - 0.8}] -1.8 $lower_track(vss) 0.46 metal2
        stub [expr {$x + 3.05}] -4.4 $lower_track(vss) 0.46
    } else {
        lassign $switch($device) drain gate source
        stub [expr {$x + 0.8}] 1.8 $quad_track($drain) 0.46 metal2
        stub [expr {$x - 0.8}] -1.8 $lower_track($source) 0.46 metal2
        stub [expr {$x + 3.05}] -4.4 $lower_track($gate) 0.46
    }
    incr slot
}

# ---- resistor rows -------------------------------------------------------------
# Units are interdigitated as ABC..CBA twice, so each resistor's four units share
# one centroid. A shorted dummy unit closes each end.

set isolation {1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1}
set filter {9 10 11 12 12 11 10 9}

resistor_row $unit_resistor [concat dummy $isolation $isolation dummy] [slot_x 0] 8.0 \
    [expr {$iso_y - 18.0}] [expr {$iso_y + 18.0}] [array get resistor] \
    [array get quad_track] [array get input_track]
resistor_row $unit_resistor [concat dummy $filter $filter dummy] [slot_x 8] 8.0 \
    [expr {$filter_y + 18.0}] [expr {$filter_y - 18.0}] [array get resistor] \
    [array get lower_track] [array get output_track]

# ---- capacitor arrays ----------------------------------------------------------
# Filter capacitors C1 to C4 (index 0 to 3) have nine units each, so one of the
# four centre units goes to each and their centroids sit 1/18 of a pitch off the
# centre. Hold capacitors C5 to C8 pair every unit with its mirror image.

set filter_grid {
    {1 0 3 2 1 2}
    {2 3 0 1 3 0}
    {3 0 2 0 2 1}
    {1 2 1 3 0 3}
    {0 3 1 0 3 2}
    {2 1 2 3 0 1}
}
set hold_grid {
    {0 2 1 3 0 2}
    {1 3 0 2 1 3}
    {3 1 2 0 3 1}
    {2 0 3 1 2 0}
}

# Track and bus order, one line per column or row. Adjacent met5 tracks and
# adjacent met2 buses couple by about 100 fF, so every pair of phases must be
# neighbours equally often and every phase must sit at an edge equally often.
# A fixed order gave 340 fF between neighbours against 233 fF for the end pair.
set track_order {
    {0 1 2 3} {0 1 3 2} {1 2 0 3} {1 3 0 2} {2 0 3 1} {3 2 1 0}
}

proc unit_x {column} { return [expr {51.0 + 34.0 * $column}] }
proc unit_y {row}    { return [expr {-100.0 - 38.0 * $row}] }
proc output_trunk {m} { return [expr {250.0 + 4.0 * $m}] }
set last_row 9

# one unit: top plate tab and via4 to its met5 column track, bottom plate tab
# and via2 to its met2 channel bus
proc capacitor_unit {width order tops bottoms nets unit x y row column} {
    lassign [dict get $nets $unit] top bottom
    set slot [lsearch [lindex $order $column] [lsearch $tops $top]]
    set track [expr {$x - 11.0 + 6.0 * $slot}]
    rect metal4 [expr {$track - 1.0}] [expr {$y - 19.0}] \
                [expr {$track + 1.0}] [expr {$y - $width / 2.0 + 1.0}]
    via via4 $track [expr {$y - 18.0}] 1.6

    if {$bottom eq "vss"} {
        set bus 0
    } else {
        set bus [lsearch [lindex $order $row] [lsearch $bottoms $bottom]]
    }
    set bus_y [expr {$y - 17.0 - 1.2 * $bus}]
    rect metal3 [expr {$x + 10.6}] [expr {$bus_y - 0.3}] \
                [expr {$x + 11.4}] [expr {$y - $width / 2.0}]
    via via2 [expr {$x + 11.0}] $bus_y 0.6
}

set filter_nets [dict create 0 $capacitor(1) 1 $capacitor(2) 2 $capacitor(3) 3 $capacitor(4)]
set hold_nets   [dict create 0 $capacitor(5) 1 $capacitor(6) 2 $capacitor(7) 3 $capacitor(8)]
unit_array $unit_filter $filter_grid [unit_x 0] [unit_y 0] 34.0 -38.0 \
    [list capacitor_unit 29.94 $track_order $mixers $outputs $filter_nets]
unit_array $unit_hold $hold_grid [unit_x 0] [unit_y 6] 34.0 -38.0 \
    [list capacitor_unit 28.72 $track_order $mixers $outputs $hold_nets]

# ---- capacitor channel buses ---------------------------------------------------
# met2 buses under each unit row, joined by met4 trunks on the right

for {set row 0} {$row <= $last_row} {incr row} {
    set y [unit_y $row]
    if {$row < 6} {
        foreach m {0 1 2 3} {
            set bus_y [expr {$y - 17.0 - 1.2 * [lsearch [lindex $track_order $row] $m]}]
            set trunk [output_trunk $m]
            rect metal2 33.0 [expr {$bus_y - 0.3}] [expr {$trunk + 0.3}] [expr {$bus_y + 0.3}]
            via via2 $trunk $bus_y 0.6
            via via3 $trunk $bus_y 0.6
        }
    } else {
        set bus_y [expr {$y - 17.0}]
        rect metal2 33.0 [expr {$bus_y - 0.3}] [expr {$spine + 0.3}] [expr {$bus_y + 0.3}]
        via via2 $spine $bus_y 0.6
        via via3 $spine $bus_y 0.6
    }
}

foreach net $outputs m {0 1 2 3} {
    set trunk [output_trunk $m]
    rect metal4 [expr {$trunk - 0.5}] [expr {[unit_y 5] - 17.0 - 1.2 * 3 - 0.5}] \
                [expr {$trunk + 0.5}] [expr {$output_track($net) + 0.5}]
    via via3 $trunk $output_track($net) 0.6
}

# ---- top plate tracks ----------------------------------------------------------
# met5 over each column, one track per mixer node, tied to the met3 headers

set bottom_y [expr {[unit_y $last_row] - 19.0}]
for {set column 0} {$column < 6} {incr column} {
    foreach net $mixers h {0 1 2 3} {
        set slot [lsearch [lindex $track_order $column] $h]
        set track [expr {[unit_x $column] - 11.0 + 6.0 * $slot}]
        set top_y $header_track($net)
        rect metal5 [expr {$track - 0.8}] $bottom_y [expr {$track + 0.8}] [expr {$top_y + 0.8}]
        via via4 $track $top_y 1.6
        via via3 $track $top_y 0.6
    }
}

# mixer nodes down the left side to the headers
foreach net $mixers h {0 1 2 3} {
    set x [expr {2.0 + 3.0 * $h}]
    rect metal4 [expr {$x - 0.5}] [expr {$header_track($net) - 0.5}] \
                [expr {$x + 0.5}] [expr {$lower_track($net) + 0.5}]
    via via3 $x $header_track($net) 0.6
    via via3 $x $lower_track($net) 0.6
}

# ---- ground spine --------------------------------------------------------------

rect metal4 [expr {$spine - 1.0}] [expr {[unit_y $last_row] - 18.0}] \
            [expr {$spine + 1.0}] [expr {$input_track(vss) + 1.0}]

# ---- ports ---------------------------------------------------------------------

proc port_on {net y} { pin $net metal3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}] }

foreach net $inputs  { port_on $net $input_track($net) }
foreach net $phases  { port_on $net $lower_track($net) }
foreach net $outputs { port_on $net $output_track($net) }
port_on vss $input_track(vss)

# ---- write ---------------------------------------------------------------------

select top cell
writeall force
gds write ../mixer_core.gds
quit -noprompt
