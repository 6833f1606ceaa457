# boa_cs second stage layout

# Floorplan, coordinates in um:
#
#   y 103 +--------+-------------------------------------------+
#         |        | n-well, an n-tap strip between columns    |
#         | NMOS   |                                           |
#         | column |   L1     L2     REF     L3     L4         |
#         | under  |                                           |
#         | two    |                                           |
#         | MIM    |                 TRIM                      |
#       0 +--------+-------------------------------------------+
#         x 0      25                                        117
#
# The NMOS column holds MN_L (a), M2 (b) and the X reference diode (r) as one
# line of W7 L20 units with a dummy at each end. Its tracks run on its left in
# met2, and its sources meet the substrate strip on its right. The n-well holds
# one W100 L16 column for each load with the W72 L16 reference source in the
# middle column, and the trim's two W21 L7 units side by side under it. Each
# PMOS is one finger of its schematic width, because the kit's models are
# binned by finger width and W20 fingers of a load cost 0.23 dB of gain. The
# two MIM units at Y lie over the lower half of the NMOS column.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set nmos_unit {w 7 l 20 nf 1 guard 0 topc 1 botc 0}
set load_unit {w 100 l 16 nf 1 guard 0 topc 1 botc 0}
set reference_unit {w 72 l 16 nf 1 guard 0 topc 1 botc 0}
set trim_unit {w 21 l 7 nf 1 guard 0 topc 1 botc 0}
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

# PMOS block: five columns, the reference source's gate level with the loads'
set pmos_x 26.55
set pmos_y 1.05
set column_pitch 18.14
set column_kind {load load reference load load}
set reference_y [expr {$pmos_y + 28.0}]
set gate_y [expr {$pmos_y + 100.63}]
set trim_gate_y [expr {$pmos_y + 21.63}]
set limit_dx 8.54
set pmos_ring_x0 [expr {$pmos_x - 0.85}]
set pmos_ring_x1 [expr {$pmos_x + 4 * $column_pitch + 17.79}]
set pmos_ring_y0 [expr {$pmos_y - 0.85}]
set pmos_ring_y1 [expr {$pmos_y + 101.665}]
set join_y 77.5
set join_xref 50.0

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
# via and rises to its met3 join, XREF rises to its own join.
set last_gate [expr {$nmos_y + 9 * $nmos_pitch + 7.405}]
rect m2 [expr {$track_x - 0.16}] 0.05 [expr {$track_x + 0.16}] [expr {$last_gate + 0.16}]
rect m2 [expr {$track_y - 0.16}] [expr {[lindex $mim_y 0] + 10.5}] [expr {$track_y + 0.16}] [expr {$join_y + 0.16}]
rect m2 [expr {$track_xref - 0.16}] [expr {$nmos_y + 5 * $nmos_pitch + 3.47}] [expr {$track_xref + 0.16}] [expr {$join_xref + 0.16}]

puts "boa_cs: drawing the PMOS block"

# Place PMOS columns
proc column_x {k} {
    global pmos_x column_pitch
    return [expr {$pmos_x + $k * $column_pitch}]
}
foreach kind $column_kind name {load1 load2 reference load3 load4} k {0 1 2 3 4} {
    set y [expr {$kind eq "reference" ? $reference_y : $pmos_y}]
    device pfet_01v8 $name [column_x $k] $y {*}[set ${kind}_unit]
}
device pfet_01v8 trim [column_x 2] $pmos_y {*}$trim_unit
device pfet_01v8 trim_limit [expr {[column_x 2] + $limit_dx}] $pmos_y {*}$trim_unit

# Tie the n-well's ring and the strips between columns to VDD
tap_ring n $pmos_ring_x0 $pmos_ring_y0 $pmos_ring_x1 $pmos_ring_y1
for {set k 0} {$k < 4} {incr k} {
    set x [expr {[column_x $k] + 17.29}]
    tap n $x $pmos_ring_y0 [expr {$x + 0.5}] $pmos_ring_y1
}
rect nwell [expr {$pmos_ring_x0 - 0.2}] [expr {$pmos_ring_y0 - 0.2}] [expr {$pmos_ring_x1 + 0.2}] [expr {$pmos_ring_y1 + 0.2}]

# Join each source to the tap strip on its right
foreach {k y w} [list 0 $pmos_y 100 1 $pmos_y 100 2 $reference_y 72 3 $pmos_y 100 4 $pmos_y 100] {
    set x [column_x $k]
    rect m1 [expr {$x + 16.5}] [expr {$y + 0.31}] [expr {$x + 17.79}] [expr {$y + $w + 0.31}]
}

# Join the trim's series node, the limit's source to the strip and its gate up to PBL
# The gate line runs in met1 over the reference source to that source's gate contact.
set x [expr {[column_x 2] + $limit_dx}]
rect m1 [expr {$x - 1.14}] [expr {$pmos_y + 0.31}] [expr {$x + 0.65}] [expr {$pmos_y + 21.31}]
rect m1 [expr {$x + 7.29}] [expr {$pmos_y + 0.31}] [expr {[column_x 2] + 17.79}] [expr {$pmos_y + 21.31}]
rect m1 [expr {$x + 3.81}] [expr {$pmos_y + 21.4}] [expr {$x + 4.13}] [expr {$gate_y + 0.16}]

# Wire the loads' drains to Y and every gate but the trim's to PBL
foreach k {0 1 3 4} {
    via1 [expr {[column_x $k] + 0.325}] $join_y
}
rect m2 [expr {$pmos_ring_x0 + 0.065}] [expr {$join_y - 0.16}] [expr {[column_x 4] + 0.485}] [expr {$join_y + 0.16}]
for {set k 0} {$k < 5} {incr k} {
    via1 [expr {[column_x $k] + 8.47}] $gate_y
}
rect m2 [expr {[column_x 0] + 8.31}] [expr {$gate_y - 0.16}] [expr {[column_x 4] + 8.63}] [expr {$gate_y + 0.16}]

# Wire both drains of the reference column to XREF, and the trim's gate out to the right
set x [expr {[column_x 2] + 0.325}]
via1 $x [expr {$pmos_y + 5.3}]
via1 $x [expr {$reference_y + 2.3}]
rect m2 [expr {$x - 0.16}] [expr {$pmos_y + 5.14}] [expr {$x + 0.16}] [expr {$reference_y + 2.46}]
via1 $x $join_xref
rect m2 [expr {$pmos_ring_x0 + 0.065}] [expr {$join_xref - 0.16}] [expr {$x + 0.16}] [expr {$join_xref + 0.16}]
via1 [expr {[column_x 2] + 3.97}] $trim_gate_y
rect m2 [expr {[column_x 2] + 3.81}] [expr {$trim_gate_y - 0.16}] [expr {$pmos_ring_x1 + 0.2}] [expr {$trim_gate_y + 0.16}]

# Join Y and XREF to the NMOS column's tracks on met3
via2 $track_y $join_y
via2 [expr {$pmos_ring_x0 + 0.25}] $join_y
rect m3 [expr {$track_y - 0.2}] [expr {$join_y - 0.2}] [expr {$pmos_ring_x0 + 0.45}] [expr {$join_y + 0.2}]
via2 $track_xref $join_xref
via2 [expr {$pmos_ring_x0 + 0.25}] $join_xref
rect m3 [expr {$track_xref - 0.2}] [expr {$join_xref - 0.2}] [expr {$pmos_ring_x0 + 0.45}] [expr {$join_xref + 0.2}]

puts "boa_cs: drawing the lowpass capacitors"

# Place the MIM units and join their bottom plates on VSS
foreach y $mim_y name {lowpass1 lowpass2} {
    device cap_mim_m3_1 $name $mim_x $y {*}$lowpass_unit
}
rect m3 $mim_x [expr {[lindex $mim_y 0] + 20.4}] [expr {$mim_x + 21.86}] [lindex $mim_y 1]

# Drop the bottom plates onto unit 2's sources between the two MIM units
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
port_label VDD 1 m1 [expr {[column_x 1] + 8.0}] [expr {$pmos_ring_y1 - 0.25}]
port_label VSS 2 m1 12.0 0.55
port_label X 3 m2 $track_x 0.3
port_label Y 4 m3 $track_y $join_y
port_label PBL 5 m2 [expr {[column_x 2] + 8.47}] $gate_y
port_label XREF 6 m3 $track_xref $join_xref
port_label TRIM 7 m2 $pmos_ring_x1 $trim_gate_y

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
