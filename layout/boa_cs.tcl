# boa_cs second stage layout

# Floorplan, coordinates in um:
#
#   y 111 +--------+----------------------------------------------+
#         |        | n-well, an n-tap strip between every two rows |
#         |        |   L4  load, W100 L16 in five W20 fingers      |
#         | NMOS   |   L3                                          |
#         | column |   REF (W84 L16, four fingers)   TRIM (W10)    |
#         | under  |   L2                                          |
#         | two    |   L1                                          |
#         | MIM    |                                               |
#       0 +--------+----------------------------------------------+
#         x 0      25                                           111
#
# The NMOS column holds MN_L (a), M2 (b) and the X reference diode (r) as one
# line of W7 L20 units with a dummy at each end. Its tracks run on its left in
# met2, and its sources meet the substrate strip on its right. The reference
# source sits in the middle row of the n-well, with two load rows above it and
# two below. The two MIM units at Y lie over the lower half of the NMOS column.
# Y, PBL and TRIM leave at the top on met3 spines, X at the bottom on met2 and
# XREF on the left on met3.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set nmos_unit {w 7 l 20 nf 1 guard 0 topc 1 botc 0}
set load_unit {w 20 l 16 nf 5 guard 0 topc 1 botc 0}
set reference_unit {w 21 l 16 nf 4 guard 0 topc 1 botc 0}
set trim_unit {w 10 l 16 nf 1 guard 0 topc 1 botc 0}
set lowpass_unit {w 20 l 20}

# NMOS column: units bottom to top, tracks left of the units
# Every a unit stands beside b units, and both sides have their centroid at
# the reference diode in the middle, so a linear gradient leaves the 1:1
# copy and the 4:1 reference ratio alone.
set order {dummy a b a b r b a b a dummy}
set nmos_x 3.6
set nmos_y 1.2
set nmos_pitch 8.0
set track_x 2.7
set track_xref 2.0
set track_y 1.3
set nmos_ring_x1 25.08
set nmos_ring_y1 89.7

# PMOS block: rows bottom to top, finger pitch 16.29
set pmos_x 26.55
set finger 16.29
set row_y {1.05 22.865 44.68 67.495 89.31}
set row_kind {load load reference load load}
set pmos_ring_x0 25.8
set pmos_ring_x1 110.55
set pmos_ring_y1 110.875
set spine_y [expr {$pmos_x + 30.0}]
set spine_pbl [expr {$pmos_x + 40.0}]
set trim_x [expr {$pmos_x + 66.31}]
set spine_trim [expr {$trim_x + 8.47}]
set top_edge 111.0

# Lowpass MIM units over the NMOS column
set mim_x 3.0
set mim_y {1.0 22.6}

# Track, drain stub and gate stub of each NMOS unit kind
proc drain_track {unit} {
    global track_x track_y track_xref
    return [dict get [list a $track_x b $track_y r $track_xref] $unit]
}
proc gate_track {unit} {
    global track_x track_xref
    return [dict get [list a $track_x b $track_x r $track_xref] $unit]
}

puts "boa_cs: drawing the NMOS column"
load boa_cs_tree

# Place NMOS units
for {set k 0} {$k < [llength $order]} {incr k} {
    device nfet_01v8 nmos_$k $nmos_x [expr {$nmos_y + $k * $nmos_pitch}] {*}$nmos_unit
}

# Tie the column's substrate ring
tap_ring p 0.3 0.3 $nmos_ring_x1 $nmos_ring_y1

# Wire each unit: source right to the ring, drain and gate left to their tracks
set track_top [dict create]
for {set k 0} {$k < [llength $order]} {incr k} {
    set y [expr {$nmos_y + $k * $nmos_pitch}]
    set unit [lindex $order $k]
    rect m1 [expr {$nmos_x + 20.32}] [expr {$y + 0.13}] [expr {$nmos_ring_x1 - 0.25}] [expr {$y + 7.13}]

    if {$unit eq "dummy"} {
        # Tie the dummy's drain and gate to the ring
        rect m1 0.55 [expr {$y + 3.47}] [expr {$nmos_x + 0.26}] [expr {$y + 3.79}]
        rect m1 0.55 [expr {$y + 7.29}] [expr {$nmos_x + 0.31}] [expr {$y + 7.52}]
        continue
    }

    set track [drain_track $unit]
    rect m1 [expr {$track - 0.16}] [expr {$y + 3.47}] [expr {$nmos_x + 0.26}] [expr {$y + 3.79}]
    via1 $track [expr {$y + 3.63}]
    set track [gate_track $unit]
    rect m1 [expr {$track - 0.16}] [expr {$y + 7.29}] [expr {$nmos_x + 0.31}] [expr {$y + 7.52}]
    via1 $track [expr {$y + 7.405}]
}

# Draw the column's tracks
# X runs down to the cell's edge for its port. Y starts at the lower MIM's
# via and rises to its met3 join in row 4, XREF rises to its join in row 3.
set join_y [expr {[lindex $row_y 3] + 10.0}]
set join_xref [expr {[lindex $row_y 2] + 5.3}]
set last_gate [expr {$nmos_y + 9 * $nmos_pitch + 7.405}]
rect m2 [expr {$track_x - 0.16}] 0.05 [expr {$track_x + 0.16}] [expr {$last_gate + 0.16}]
rect m2 [expr {$track_y - 0.16}] [expr {[lindex $mim_y 0] + 10.5}] [expr {$track_y + 0.16}] [expr {$join_y + 0.16}]
rect m2 [expr {$track_xref - 0.16}] [expr {$nmos_y + 5 * $nmos_pitch + 3.47}] [expr {$track_xref + 0.16}] [expr {$join_xref + 0.16}]

puts "boa_cs: drawing the PMOS block"

# Place PMOS rows
foreach kind $row_kind y $row_y name {load1 load2 reference load3 load4} {
    device pfet_01v8 $name $pmos_x $y {*}[set ${kind}_unit]
}
device pfet_01v8 trim $trim_x [lindex $row_y 2] {*}$trim_unit

# Tie the n-well's ring and the strips between rows to VDD
tap_ring n $pmos_ring_x0 0.3 $pmos_ring_x1 $pmos_ring_y1
foreach y [lrange $row_y 1 end] {
    tap n $pmos_ring_x0 [expr {$y - 0.75}] $pmos_ring_x1 [expr {$y - 0.25}]
}
rect nwell [expr {$pmos_ring_x0 - 0.2}] 0.1 [expr {$pmos_ring_x1 + 0.2}] [expr {$pmos_ring_y1 + 0.2}]

# Wire a row of fingers: gate bar on top, sources down to the strip below,
# drains onto a met2 track at the given height
proc wire_row {x y w fingers drain_y} {
    global finger
    rect m1 [expr {$x + 0.49}] [expr {$y + $w + 0.515}] \
        [expr {$x + 16.45 + ($fingers - 1) * $finger}] [expr {$y + $w + 0.745}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$x + 0.325 + $k * $finger}]
        if {$k % 2} {
            rect m1 [expr {$strip - 0.115}] [expr {$y - 0.5}] [expr {$strip + 0.115}] [expr {$y + 0.31}]
        } else {
            via1 $strip [expr {$y + $drain_y}]
        }
    }
}

# Join a gate bar to a met3 spine through a short met2 step
proc gate_to_spine {x y} {
    via1 $x $y
    via2 $x [expr {$y - 0.6}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.785}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Wire the load rows to the Y and PBL spines
foreach y $row_y kind $row_kind {
    if {$kind ne "load"} continue
    wire_row $pmos_x $y 20 5 10.0
    rect m2 [expr {$pmos_x + 0.165}] [expr {$y + 9.84}] [expr {$pmos_x + 0.485 + 4 * $finger}] [expr {$y + 10.16}]
    via2 $spine_y [expr {$y + 10.0}]
    gate_to_spine $spine_pbl [expr {$y + 20.63}]
}

# Wire the reference row: both drains onto the XREF track
set y [lindex $row_y 2]
wire_row $pmos_x $y 21 4 5.3
wire_row $trim_x $y 10 1 5.3
rect m2 [expr {$pmos_ring_x0 + 0.065}] [expr {$join_xref - 0.16}] [expr {$trim_x + 0.485}] [expr {$join_xref + 0.16}]
gate_to_spine $spine_pbl [expr {$y + 21.63}]
via1 $spine_trim [expr {$y + 10.63}]
via2 $spine_trim [expr {$y + 11.23}]
rect m2 [expr {$spine_trim - 0.16}] [expr {$y + 10.47}] [expr {$spine_trim + 0.16}] [expr {$y + 11.415}]

# Draw the met3 spines and joins
set first_track [expr {[lindex $row_y 0] + 10.0}]
set first_gate [expr {[lindex $row_y 0] + 20.03}]
rect m3 [expr {$spine_y - 0.2}] [expr {$first_track - 0.2}] [expr {$spine_y + 0.2}] $top_edge
rect m3 [expr {$spine_pbl - 0.2}] [expr {$first_gate - 0.2}] [expr {$spine_pbl + 0.2}] $top_edge
rect m3 [expr {$spine_trim - 0.2}] [expr {$y + 11.03}] [expr {$spine_trim + 0.2}] $top_edge
via2 $track_y $join_y
rect m3 [expr {$track_y - 0.2}] [expr {$join_y - 0.2}] [expr {$spine_y + 0.2}] [expr {$join_y + 0.2}]
via2 $track_xref $join_xref
via2 [expr {$pmos_ring_x0 + 0.25}] $join_xref
rect m3 [expr {$track_xref - 0.2}] [expr {$join_xref - 0.2}] [expr {$pmos_ring_x0 + 0.45}] [expr {$join_xref + 0.2}]

puts "boa_cs: drawing the lowpass capacitors"

# Place the MIM units and join their bottom plates on VSS
foreach y $mim_y name {lowpass1 lowpass2} {
    device cap_mim_m3_1 $name $mim_x $y {*}$lowpass_unit
}
rect m3 $mim_x [expr {[lindex $mim_y 0] + 20.4}] [expr {$mim_x + 21.86}] [lindex $mim_y 1]

# Drop the bottom plates onto the sources of unit 2 between the units
via2 24.2 22.0
via1 24.2 22.7
rect m2 24.04 21.815 24.36 22.86

# Drop each top plate onto the Y track
foreach y $mim_y {
    rect m4 [expr {$track_y - 0.2}] [expr {$y + 9.8}] [expr {$mim_x + 1.0}] [expr {$y + 10.2}]
    via3 $track_y [expr {$y + 10.0}]
    via2 $track_y [expr {$y + 10.7}]
    rect m3 [expr {$track_y - 0.2}] [expr {$y + 9.8}] [expr {$track_y + 0.2}] [expr {$y + 10.9}]
}

puts "boa_cs: flattening and labelling"
select clear
flatten boa_cs
load boa_cs

# Label the ports in the schematic's order
proc port_label {name number layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $number
    port use [expr {$name eq "VSS" ? "ground" : "signal"}]
}
port_label VDD 1 m1 [expr {$pmos_x + 20.0}] [expr {$pmos_ring_y1 - 0.25}]
port_label VSS 2 m1 12.0 0.55
port_label X 3 m2 $track_x 0.3
port_label Y 4 m3 $spine_y [expr {$top_edge - 0.3}]
port_label PBL 5 m3 $spine_pbl [expr {$top_edge - 0.3}]
port_label XREF 6 m3 $track_xref $join_xref
port_label TRIM 7 m3 $spine_trim [expr {$top_edge - 0.3}]

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_cs: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_cs
gds write boa_cs
puts "boa_cs: wrote boa_cs.mag and boa_cs.gds"
quit -noprompt
