# ==============================================================================
#  if2_pre.tcl  --  Magic layout of the I and Q IF2 pre-amplifiers
# ==============================================================================

source layout/place.tcl

drc off
snap internal
file mkdir build/layout/if2_pre
cd build/layout/if2_pre
cellname rename "(UNNAMED)" if2_pre

# ---- net order -----------------------------------------------------------------

set inputs  {ip qp in qn}
set outputs {oip oqp oin oqn}
set gates   {gate_ip gate_qp gate_in gate_qn}
set sources {source_ip source_qp source_in source_qn}

# ---- devices from the schematic ------------------------------------------------
# input device: drain, gate, source

array set input_device {
    1 {oin gate_ip source_ip}   2 {oqn gate_qp source_qp}
    3 {oip gate_in source_in}   4 {oqp gate_qn source_qn}
}

# resistor: net at the upper end, net at the lower end
array set resistor {
    1 {gate_ip ngate}      2 {gate_qp ngate}      3 {gate_in ngate}      4 {gate_qn ngate}
    5 {vdda oin}           6 {vdda oqn}           7 {vdda oip}           8 {vdda oqp}
    9 {source_ip tail_i}   10 {source_qp tail_q}  11 {source_in tail_i}  12 {source_qn tail_q}
}

# capacitor: top plate, bottom plate
array set capacitor {
    1 {gate_ip ip}   2 {gate_qp qp}   3 {gate_in in}   4 {gate_qn qn}
}

# ---- unit cells from the PDK generators ----------------------------------------
# Gate contacts on the lower side only, so the sources of the tails can reach
# the tap strip above in met1.

set half_input  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 1 nf 20 guard 0 topc 0 botc 1 full_metal 1]
set input_dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 1 nf 2 guard 0 topc 0 botc 1 full_metal 1]
set tail_unit   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 3 nf 70 guard 0 topc 0 botc 1 full_metal 1]
set tail_dummy  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 3 nf 2 guard 0 topc 0 botc 1 full_metal 1]
set unit_load   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 62.27 nx 1 guard 0]
set unit_degen  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 7.19 nx 1 guard 0]
set unit_bias   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 175.27 nx 1 guard 0]
set unit_cap    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 30 nx 1 ny 1]

# ---- floorplan -----------------------------------------------------------------
# Rows are centred on x_mid. The left 19 um carry the vertical gate and input
# trunks, and a ground spine in met4 runs down the right edge.

set right   371.0
set spine   370.0
set x_mid   194.0
set load_y   51.0
set degen_y -33.2
set bias_y -182.2
set tail_ys {-54.05 -63.15 -72.25}

# transistor units, W 5 um with the gate contacts below: strip and pad heights
set strip_top     2.655
set gate_pad_low -2.735
set gate_pad_high -2.505
set tap_offset    4.55

# ---- bus tracks ----------------------------------------------------------------
# Every signal track in met3 has a grounded track on each side.

set output_track [shielded_tracks $outputs 7.5 1.0 0.0 $right $spine]
set lower_track  [shielded_tracks [concat $gates $sources] -7.5 -1.0 0.0 $right $spine]
set tail_track   [shielded_tracks {tail_i tail_q} -43.5 -1.0 0.0 $right $spine]
set nbias_track  [shielded_tracks {nbias} -79.5 -1.0 0.0 $right $spine]
set header_track [shielded_tracks $gates -83.5 -1.0 0.0 $right $spine]
set input_track  [shielded_tracks [concat $inputs ngate] -273.5 -1.0 0.0 $right $spine]

rect metal3 0.0 85.0 $right 87.0
set vdda_track [dict create vdda 86.0]

# ---- substrate taps ------------------------------------------------------------
# Each strip runs on to the spine, where a via stack ties it to vss.

proc tap_to_spine {left right y spine} {
    tap_strip $left $right $y
    via via1 $spine [expr {$y + 0.3}] 0.6
    via via2 $spine [expr {$y + 0.3}] 0.6
    via via3 $spine [expr {$y + 0.3}] 0.6
}

set row_left [expr {$x_mid - 125.0}]
tap_to_spine [expr {$x_mid - 119.0}] [expr {$spine + 0.5}] $tap_offset $spine
tap_to_spine [expr {$x_mid - 119.0}] [expr {$spine + 0.5}] -$tap_offset $spine
foreach y $tail_ys {
    tap_to_spine $row_left [expr {$spine + 0.5}] [expr {$y + $tap_offset}] $spine
}
tap_to_spine $row_left [expr {$spine + 0.5}] [expr {[lindex $tail_ys end] - $tap_offset}] $spine

# ---- transistor unit wiring ----------------------------------------------------

proc strip_x {x nf pitch k} { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }
proc finger_x {x nf pitch k} { return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] }

# one via1 on a source or drain strip
proc strip_via {x y} {
    pad metal1 $x $y 0.32 0.56
    pad via1 $x $y 0.26 0.50
}

# gate bar over the lower gate contacts of fingers first to last
proc gate_bar {x nf pitch first last low high} {
    set half [expr {($pitch - 0.33) / 2.0}]
    rect metal1 [expr {[finger_x $x $nf $pitch $first] - $half}] $low \
                [expr {[finger_x $x $nf $pitch $last] + $half}] $high
}

# a met1 tab below the gate bar with a via1 to met2 at y_via
proc gate_tab {x high y_via} {
    rect metal1 [expr {$x - 0.3}] [expr {$y_via - 0.3}] [expr {$x + 0.3}] $high
    via via1 $x $y_via 0.6
}

# A stub carried on past its via to the far track of its group, so that every
# net of the group sees the same stub length and the same crossings.
proc reach {x y_via y_far} {
    rect metal2 [expr {$x - 0.3}] [expr {min($y_via, $y_far) - 0.3}] \
                [expr {$x + 0.3}] [expr {max($y_via, $y_far) + 0.3}]
}

# dummy: every strip up to the tap above, the gates down to the tap below
proc dummy_unit {x y nf pitch strip_top gate_low gate_high tap_offset} {
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $x $nf $pitch $k]
        rect metal1 [expr {$sx - 0.115}] [expr {$y + $strip_top - 0.1}] \
                    [expr {$sx + 0.115}] [expr {$y + $tap_offset + 0.3}]
    }
    gate_bar $x $nf $pitch 0 [expr {$nf - 1}] [expr {$y + $gate_low}] [expr {$y + $gate_high}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - $tap_offset + 0.3}] [expr {$x + 0.3}] [expr {$y + $gate_high}]
}

# ---- input row -----------------------------------------------------------------
# Each input device is split into two halves of 20 fingers, placed as
# M1 M2 M3 M4 M4 M3 M2 M1, so all four share the row centre as centroid. Drains
# go up to the output tracks, gates and sources down. The stubs of the right
# half mirror those of the left half.

set input_order {1 2 3 4 4 3 2 1}

proc input_half {x nets y_drain y_source y_gate far_drain far_source far_gate side gate_low gate_high} {
    lassign $nets drain gate source
    for {set k 0} {$k <= 20} {incr k} {
        set sx [strip_x $x 20 1.29 $k]
        if {$k % 2} {
            strip_via $sx 1.4
        } else {
            strip_via $sx -1.1
        }
    }
    rect metal2 [expr {[strip_x $x 20 1.29 1] - 0.2}] 0.9 [expr {[strip_x $x 20 1.29 19] + 0.2}] 1.9
    rect metal2 [expr {[strip_x $x 20 1.29 0] - 0.2}] -1.6 [expr {[strip_x $x 20 1.29 20] + 0.2}] -0.6
    gate_bar $x 20 1.29 0 19 $gate_low $gate_high

    # The source stub sits 7 um off the centre, midway between two stubs of the
    # degeneration row below, which reach the same tracks from underneath.
    set x_source [expr {$x + 7.0 * $side}]
    set x_gate   [expr {$x - 7.0 * $side}]
    stub $x 1.4 $y_drain 0.6 metal2
    stub $x_source -1.1 $y_source 0.6 metal2
    gate_tab $x_gate $gate_high -3.4
    stub $x_gate -3.4 $y_gate 0.6 metal2
    reach $x $y_drain $far_drain
    reach $x_source $y_source $far_source
    reach $x_gate $y_gate $far_gate
}

set slot 0
foreach device $input_order {
    set x [expr {$x_mid + 28.0 * ($slot - 3.5)}]
    place $half_input $x 0
    lassign $input_device($device) drain gate source
    set side [expr {$slot < 4 ? 1 : -1}]
    input_half $x $input_device($device) [dict get $output_track $drain] \
        [dict get $lower_track $source] [dict get $lower_track $gate] \
        [dict get $output_track oqn] [dict get $lower_track source_qn] [dict get $lower_track gate_qn] \
        $side $gate_pad_low $gate_pad_high
    incr slot
}
foreach side {-1 1} {
    set x [expr {$x_mid + $side * 116.0}]
    place $input_dummy $x 0
    dummy_unit $x 0 2 1.29 $strip_top $gate_pad_low $gate_pad_high $tap_offset
}

# ---- tail rows -----------------------------------------------------------------
# Both tails share gate and source, so each row is one 70-finger cell whose
# drain strips alternate between tail_i and tail_q. The end strips carry one
# finger each and the rest two. Rows start with tail_i, tail_q and tail_i, so
# each tail has 35 fingers in every row, and the two centroids lie 0.03 um apart
# about the row centre. Sources reach the tap strip above in met1.

set tail_pitch 3.29
set tail_trunk  [dict create tail_i 128.0 tail_q 131.0 nbias 134.0]

# The upper drain strap sits nearer the nbias strap than the lower one does, so
# the middle row swaps them.
set row 0
foreach y $tail_ys {
    place $tail_unit $x_mid $y
    if {$row % 2} {
        set names {tail_q tail_i}
        set strap_y [dict create tail_i -1.1 tail_q 1.4 nbias -3.4]
    } else {
        set names {tail_i tail_q}
        set strap_y [dict create tail_i 1.4 tail_q -1.1 nbias -3.4]
    }
    for {set k 0} {$k <= 70} {incr k} {
        set sx [strip_x $x_mid 70 $tail_pitch $k]
        if {$k % 2} {
            rect metal1 [expr {$sx - 0.115}] [expr {$y + $strip_top - 0.1}] \
                        [expr {$sx + 0.115}] [expr {$y + $tap_offset + 0.3}]
        } else {
            set net [lindex $names [expr {($k / 2) % 2}]]
            strip_via $sx [expr {$y + [dict get $strap_y $net]}]
        }
    }
    gate_bar $x_mid 70 $tail_pitch 0 69 [expr {$y + $gate_pad_low}] [expr {$y + $gate_pad_high}]
    for {set k 2} {$k < 70} {incr k 5} {
        gate_tab [finger_x $x_mid 70 $tail_pitch $k] [expr {$y + $gate_pad_high}] [expr {$y - 3.4}]
    }

    # straps out to the trunks on both sides
    dict for {net offset} $tail_trunk {
        set strap [expr {$y + [dict get $strap_y $net]}]
        set half_height [expr {$net eq "nbias" ? 0.3 : 0.5}]
        rect metal2 [expr {$x_mid - $offset - 0.3}] [expr {$strap - $half_height}] \
                    [expr {$x_mid + $offset + 0.3}] [expr {$strap + $half_height}]
        foreach side {-1 1} {
            via via2 [expr {$x_mid + $side * $offset}] $strap 0.6
            via via3 [expr {$x_mid + $side * $offset}] $strap 0.6
        }
    }

    foreach side {-1 1} {
        set x [expr {$x_mid + $side * 119.75}]
        place $tail_dummy $x $y
        dummy_unit $x $y 2 $tail_pitch $strip_top $gate_pad_low $gate_pad_high $tap_offset
    }
    incr row
}

# trunks in met4: tails up to their tracks, nbias down to its track, each
# from the last strap of the last row
set first_row [lindex $tail_ys 0]
set last_row  [lindex $tail_ys end]
foreach side {-1 1} {
    foreach net {tail_i tail_q} {
        set x [expr {$x_mid + $side * [dict get $tail_trunk $net]}]
        set top [dict get $tail_track $net]
        rect metal4 [expr {$x - 0.5}] [expr {$last_row + [dict get $strap_y $net] - 0.3}] \
                    [expr {$x + 0.5}] [expr {$top + 0.3}]
        via via3 $x $top 0.6
    }
    set x [expr {$x_mid + $side * [dict get $tail_trunk nbias]}]
    set bottom [dict get $nbias_track nbias]
    rect metal4 [expr {$x - 0.5}] [expr {$bottom - 0.3}] \
                [expr {$x + 0.5}] [expr {$first_row + [dict get $strap_y nbias] + 0.3}]
    via via3 $x $bottom 0.6
}

# ---- resistor rows -------------------------------------------------------------
# Loads and degeneration are interdigitated and mirrored about the row centre,
# so every resistor's units share one centroid. The gate-bias resistors have one
# unit each and sit as R2 R1 R3 R4, so each half's pair is centred on the row.
# A shorted dummy closes each end of every row.

set loads  {5 6 7 8 8 7 6 5}
set degen  [mirrored [concat {*}[lrepeat 6 {9 10 11 12}]]]
set biases {2 1 3 4}

resistor_row $unit_load [concat dummy $loads dummy] [expr {$x_mid - 36.0}] 8.0 \
    [expr {$load_y + 32.135}] [expr {$load_y - 32.135}] [array get resistor] \
    $vdda_track $output_track
resistor_row $unit_degen [concat dummy $degen dummy] [expr {$x_mid - 171.5}] 7.0 \
    [expr {$degen_y + 4.595}] [expr {$degen_y - 4.595}] [array get resistor] \
    $lower_track $tail_track
resistor_row $unit_bias [concat dummy $biases dummy] 300.0 8.0 \
    [expr {$bias_y + 88.635}] [expr {$bias_y - 88.635}] [array get resistor] \
    $header_track $input_track

# Each stub is carried on to the far track of its group, as in the input row.
proc reach_row {units x0 pitch end nets tracks far} {
    set x $x0
    foreach unit $units {
        if {$unit ne "dummy"} {
            reach $x [dict get $tracks [lindex [dict get $nets $unit] $end]] [dict get $tracks $far]
        }
        set x [expr {$x + $pitch}]
    }
}

reach_row $loads [expr {$x_mid - 28.0}] 8.0 1 [array get resistor] $output_track oip
reach_row $degen [expr {$x_mid - 164.5}] 7.0 0 [array get resistor] $lower_track source_ip
reach_row $biases 308.0 8.0 0 [array get resistor] $header_track gate_ip

# ---- capacitor array -----------------------------------------------------------
# C1 to C4 (index 1 to 4) have eight units each, in four mirrored pairs about
# the array centre. Each unit's bottom plate has a met4 strip on its right edge,
# so left and right neighbours count apart. Every neighbouring pair of phases
# sits side by side twice in each order and every opposite pair three times,
# and every pair sits one above the other four times, so the plates load the
# four inputs and gates alike. C1 and C4 have six units on the edge, C2 and C3
# four.

set cap_grid {
    {2 1 4 1 3 2 4 3}
    {4 2 3 4 2 1 3 1}
    {1 3 1 2 4 3 2 4}
    {3 4 2 3 1 4 1 2}
}

# Top-plate tracks over each column and bottom-plate buses under each row take
# one order per column or row, so that every pair of phases is adjacent equally
# often and every phase lies at an edge equally often.
set column_order {
    {0 1 2 3} {0 1 3 2} {0 2 1 3} {0 2 3 1} {1 0 3 2} {1 2 0 3} {1 3 0 2} {2 1 0 3}
}
set row_order {{0 1 2 3} {0 1 3 2} {1 2 0 3} {1 3 0 2}}

proc cap_x {column} { return [expr {37.0 + 34.0 * $column}] }
proc cap_y {row}    { return [expr {-108.5 - 45.0 * $row}] }
proc input_trunk {m} { return [expr {3.0 + 4.0 * $m}] }

# one unit: top plate tab and via4 to its met5 column track, bottom plate tab
# and via2 to its met2 channel bus
proc capacitor_unit {columns rows tops bottoms nets unit x y row column} {
    lassign [dict get $nets $unit] top bottom
    set slot [lsearch [lindex $columns $column] [lsearch $tops $top]]
    set track [expr {$x - 11.0 + 6.0 * $slot}]
    rect metal4 [expr {$track - 1.0}] [expr {$y - 19.0}] [expr {$track + 1.0}] [expr {$y - 14.0}]
    via via4 $track [expr {$y - 18.0}] 1.6

    set bus [lsearch [lindex $rows $row] [lsearch $bottoms $bottom]]
    set bus_y [expr {$y - 17.0 - 1.2 * $bus}]
    rect metal3 [expr {$x + 10.6}] [expr {$bus_y - 0.3}] [expr {$x + 11.4}] [expr {$y - 15.0}]
    via via2 [expr {$x + 11.0}] $bus_y 0.6
}

unit_array $unit_cap $cap_grid [cap_x 0] [cap_y 0] 34.0 -45.0 \
    [list capacitor_unit $column_order $row_order $gates $inputs [array get capacitor]]

# Channel buses out to the input trunks on the left. Every bus starts at the
# first trunk and every trunk spans the same height, so each input carries the
# same length of both.
for {set row 0} {$row < 4} {incr row} {
    foreach m {0 1 2 3} {
        set bus_y [expr {[cap_y $row] - 17.0 - 1.2 * [lsearch [lindex $row_order $row] $m]}]
        set trunk [input_trunk $m]
        rect metal2 [expr {[input_trunk 0] - 0.3}] [expr {$bus_y - 0.3}] \
                    [expr {[cap_x 7] + 11.3}] [expr {$bus_y + 0.3}]
        via via2 $trunk $bus_y 0.6
        via via3 $trunk $bus_y 0.6
    }
}
set trunk_high [expr {[cap_y 0] - 17.0 + 0.5}]
set trunk_low  [expr {[dict get $input_track qn] - 0.5}]
foreach net $inputs m {0 1 2 3} {
    set trunk [input_trunk $m]
    rect metal4 [expr {$trunk - 0.5}] $trunk_low [expr {$trunk + 0.5}] $trunk_high
    via via3 $trunk [dict get $input_track $net] 0.6
}

# met5 over each column, one track per gate net, tied to the header. Every
# track runs up to the first header track, so the four gate nets carry equal
# lengths of met5.
set bottom_y [expr {[cap_y 3] - 19.0}]
for {set column 0} {$column < 8} {incr column} {
    foreach net $gates h {0 1 2 3} {
        set slot [lsearch [lindex $column_order $column] $h]
        set track [expr {[cap_x $column] - 11.0 + 6.0 * $slot}]
        set top_y [dict get $header_track $net]
        rect metal5 [expr {$track - 0.8}] $bottom_y [expr {$track + 0.8}] \
                    [expr {[dict get $header_track gate_ip] + 0.8}]
        via via4 $track $top_y 1.6
        via via3 $track $top_y 0.6
    }
}

# ---- gate trunks ---------------------------------------------------------------
# The gate nets come down the left edge in met4 from the tracks under the input
# row to the header over the capacitors, in the same columns as the input
# trunks below them. Grounded lines run between the columns over the full
# height.

foreach net [concat vss {*}[lmap net $gates {list $net vss}]] i {0 1 2 3 4 5 6 7 8} {
    set x [expr {1.0 + 2.0 * $i}]
    if {$net eq "vss"} {
        rect metal4 [expr {$x - 0.5}] [expr {[dict get $input_track vss] - 0.5}] [expr {$x + 0.5}] -7.0
        foreach group [list $lower_track $tail_track $nbias_track $header_track $input_track] {
            via via3 $x [dict get $group vss] 0.6
        }
    } else {
        set upper [dict get $lower_track $net]
        set lower [dict get $header_track $net]
        rect metal4 [expr {$x - 0.5}] [expr {$lower - 0.5}] [expr {$x + 0.5}] [expr {$upper + 0.5}]
        via via3 $x $upper 0.6
        via via3 $x $lower 0.6
    }
}

# ---- ground spine --------------------------------------------------------------

rect metal4 [expr {$spine - 0.5}] [expr {[dict get $input_track vss] - 0.5}] \
            [expr {$spine + 0.5}] [expr {[dict get $output_track vss] + 0.5}]

# ---- ports ---------------------------------------------------------------------

proc port_left {net y} { pin $net metal3 0.0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}] }
proc port_right {net y right} { pin $net metal3 [expr {$right - 1.0}] [expr {$y - 0.25}] $right [expr {$y + 0.25}] }

foreach net $inputs { port_left $net [dict get $input_track $net] }
foreach net $outputs { port_right $net [dict get $output_track $net] $right }
port_left ngate [dict get $input_track ngate]
port_left nbias [dict get $nbias_track nbias]
port_left vss 7.5
pin vdda metal3 0.0 85.0 1.0 87.0

# ---- write ---------------------------------------------------------------------

select top cell
writeall force
gds write ../if2_pre.gds
quit -noprompt
