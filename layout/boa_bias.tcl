# boa_bias bias distribution layout

# Coordinates are in um. Floorplan, bottom to top:
#
#   substrate ring tap
#   IBIAS array, nine rows of four W4 L20 devices in series, rows 0 to 8
#   NCAS diodes, two W1 L20 devices in series
#   substrate ring tap
#   well: small PMOS column | four W100 L16 PBL diodes, tap strips between
#   well ring tap
#
# The IBIAS array rows pair up around a shared gate contact, with a
# substrate tap strip between pairs. Every stack runs from its drain on the
# left to VSS on the right. M3 columns over the left end of the rows carry
# the lines, in the schematic's port order, and M2 stubs join each row to
# its column. The ports leave at the foot of the columns.
#
# The small PMOS column holds the ISRV stack and the PBT diode on one
# diffusion, then the NCAS source and the PCAS diode. It is drawn as a row in
# its own frame (a, b) and placed turned a quarter clockwise, which maps
# (a, b) to (small_x + b, small_y - a), so that its sources face the ring.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set sink_lower {w 4 l 20 nf 1 guard 0 topc 1 botc 0}
set sink_upper {w 4 l 20 nf 1 guard 0 topc 0 botc 1}
set ncas_unit {w 1 l 20 nf 1 guard 0 topc 1 botc 0}
set pbl_unit {w 100 l 16 nf 1 guard 0 topc 1 botc 0}
set small_unit {w 8 l 4 nf 1 guard 0 topc 1 botc 0}
set pcas_unit {w 2 l 10 nf 1 guard 0 topc 1 botc 0}

# IBIAS array rows, each line's units placed about the array's centre
# Both reference units sit at the same distance from the centre row, and the
# four PBL units average to it. PCAS takes the centre row, PBT and PACT the
# rows next to the ends, and the PBL units, whose error the Y servo trims,
# the two end rows.
set order {pbl pbt ibias pbl pcas pbl ibias pact pbl}

# Array frame: stacks start at array_x, devices 20.29 apart with shared contacts
# Contact j of a stack has its M1 strip centred at array_x + 0.145 + 20.29 j.
# A lower row of a pair has its gate contact on top, and the upper row its
# gate contact below, on the same poly contact 4.24 higher.
set array_x 0.9
set pair_pitch 9.91
proc row_y {r} {
    global pair_pitch
    return [expr {0.8 + $pair_pitch * ($r / 2) + 4.24 * ($r % 2)}]
}
proc stack_contact {j} {
    global array_x
    return [expr {$array_x + 0.145 + 20.29 * $j}]
}
set ncas_y [expr {[row_y 8] + 4.87}]
set substrate_top [expr {$ncas_y + 2.37}]

# Well region: PBL units 17.94 apart between tap strips, right of the small column
set well_bottom [expr {$substrate_top + 1.0}]
set pbl_y [expr {$well_bottom + 0.6}]
set well_top [expr {$pbl_y + 101.71}]
set ring_x1 [expr {$array_x + 82.64}]
set pbl_pitch 17.94
set pbl_x0 [expr {$ring_x1 - 0.5 - 17.19 - 3 * $pbl_pitch}]

# Small column frame: ISRV stack and PBT diode sharing contacts, NCAS source, PCAS diode
# The chain's contacts are ISRV, four inner nodes, VDD and PBT, along a.
set source_a [expr {26.39 + 1.5}]
set pcas_a [expr {$source_a + 4.94 + 1.5}]
proc chain_contact {j} {
    return [expr {0.325 + 4.29 * $j}]
}
set small_x 0.6
set small_y [expr {$well_bottom + 47.0}]

# Columns
set lines {IBIAS PBT PBL NCAS PCAS ISRV PACT}
proc column {line} {
    global array_x lines
    return [expr {$array_x + 1.0 + 0.8 * [lsearch $lines $line]}]
}

puts "boa_bias: drawing the small PMOS column"
load boa_bias_small

# Place the chain, the NCAS source and the PCAS diode
for {set k 0} {$k < 6} {incr k} {
    device pfet_01v8 chain_$k [expr {4.29 * $k}] 0 {*}$small_unit
}
device pfet_01v8 ncas_source $source_a 0 {*}$small_unit
device pfet_01v8 pcas_diode $pcas_a 0 {*}$pcas_unit

# Run the sources out to the ring
foreach a [list [chain_contact 5] [expr {$source_a + 4.615}] [expr {$pcas_a + 10.615}]] {
    rect m1 [expr {$a - 0.115}] -0.5 [expr {$a + 0.115}] 0.4
}

# Join the chain's and the NCAS source's gates into PBT, with the PBT diode's drain
rect m1 0.49 8.515 [expr {$source_a + 4.45}] 8.745
rect m1 [expr {[chain_contact 6] - 0.115}] 8.2 [expr {[chain_contact 6] + 0.115}] 8.63

# Tie the PCAS diode's drain to its gate
rect m1 [expr {$pcas_a + 0.21}] 2.2 [expr {$pcas_a + 0.6}] 2.745
rect m1 [expr {$pcas_a + 0.49}] 2.515 [expr {$pcas_a + 10.45}] 2.745

# Drop a via on each line's contact, in frame (a, b)
set small_via(ISRV) [list [chain_contact 0] 2.0]
set small_via(NCAS) [list [expr {$source_a + 0.325}] 4.0]
set small_via(PCAS) [list [expr {$pcas_a + 0.325}] 1.3]
set small_via(PBT) [list 13.0 8.63]
foreach line {ISRV NCAS PCAS PBT} {
    via1 {*}$small_via($line)
}
select top cell
set small_box [box values]

puts "boa_bias: placing devices"
load boa_bias_draw

# Place the IBIAS array, one stack a row
for {set r 0} {$r < 9} {incr r} {
    set unit [expr {$r % 2 ? $sink_upper : $sink_lower}]
    for {set k 0} {$k < 4} {incr k} {
        device nfet_01v8 sink_${r}_$k [expr {$array_x + 20.29 * $k}] [row_y $r] {*}$unit
    }
}

# Place the NCAS diodes
device nfet_01v8 ncas_1 $array_x $ncas_y {*}$ncas_unit
device nfet_01v8 ncas_2 [expr {$array_x + 20.29}] $ncas_y {*}$ncas_unit

# Place the PBL diodes
for {set k 0} {$k < 4} {incr k} {
    device pfet_01v8 pbl_$k [expr {$pbl_x0 + $pbl_pitch * $k}] $pbl_y {*}$pbl_unit
}

# Place the small column turned, with the frame's lowest b at small_x and highest a at small_y
box values [expr {round($small_x * $grid) + [lindex $small_box 1]}] [expr {round($small_y * $grid) - [lindex $small_box 2]}] \
    [expr {round($small_x * $grid) + [lindex $small_box 1]}] [expr {round($small_y * $grid) - [lindex $small_box 2]}]
getcell boa_bias_small 90

puts "boa_bias: drawing taps and wiring"

# Tie the substrate ring and the strips between pairs to VSS
tap_ring p 0 0 $ring_x1 $substrate_top
for {set p 0} {$p < 4} {incr p} {
    set y [expr {[row_y [expr {2 * $p}]] + 9.11}]
    tap p 0 $y $ring_x1 [expr {$y + 0.5}]
}

# Tie the well ring and the strips beside each PBL unit to VDD
tap_ring n 0 $well_bottom $ring_x1 $well_top
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$pbl_x0 + $pbl_pitch * $k - 0.75}]
    tap n $x $well_bottom [expr {$x + 0.5}] $well_top
}
rect nwell -0.4 [expr {$well_bottom - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$well_top + 0.4}]

# Wire each array row: drain to its column, foot to the nearest strip
for {set r 0} {$r < 9} {incr r} {
    set y [row_y $r]
    set line [string toupper [lindex $order $r]]
    set foot [stack_contact 4]
    if {$r % 2} {
        set middle [expr {$y + 2.44}]
        rect m1 [expr {$foot - 0.115}] [expr {$y + 4.0}] [expr {$foot + 0.115}] [expr {$y + 4.97}]
    } else {
        set middle [expr {$y + 2.13}]
        rect m1 [expr {$foot - 0.115}] [expr {$y - 0.4}] [expr {$foot + 0.115}] [expr {$y + 0.5}]
    }
    if {$line eq "IBIAS"} {
        # Tie the reference unit's drain to its own gate contact
        rect m1 [expr {$array_x + 0.03}] [expr {$y + 4.0}] [expr {$array_x + 0.4}] [expr {$y + 4.52}]
        continue
    }
    via1 [stack_contact 0] $middle
    rect m2 [expr {[stack_contact 0] - 0.16}] [expr {$middle - 0.16}] [expr {[column $line] + 0.185}] [expr {$middle + 0.16}]
    via2 [column $line] $middle
}

# Join each gate contact line to IBIAS
foreach r {0 2 4 6 8} {
    set y [expr {[row_y $r] + 4.405}]
    rect m1 [expr {$array_x + 0.31}] [expr {$y - 0.115}] [expr {$array_x + 81.14}] [expr {$y + 0.115}]
    via1 [expr {[column IBIAS] + 0.7}] $y
    rect m2 [expr {[column IBIAS] - 0.185}] [expr {$y - 0.16}] [expr {[column IBIAS] + 0.86}] [expr {$y + 0.16}]
    via2 [column IBIAS] $y
}

# Wire the NCAS diodes: drain to the gates, gates to NCAS, foot up to the ring
set y [expr {$ncas_y + 1.405}]
rect m1 [expr {$array_x + 0.31}] [expr {$y - 0.115}] [expr {$array_x + 40.56}] [expr {$y + 0.115}]
rect m1 [expr {$array_x + 0.03}] [expr {$ncas_y + 1.0}] [expr {$array_x + 0.4}] [expr {$ncas_y + 1.52}]
via1 [expr {[column NCAS] + 0.7}] $y
rect m2 [expr {[column NCAS] - 0.185}] [expr {$y - 0.16}] [expr {[column NCAS] + 0.86}] [expr {$y + 0.16}]
via2 [column NCAS] $y
set foot [expr {$array_x + 40.725}]
rect m1 [expr {$foot - 0.115}] [expr {$ncas_y + 0.13}] [expr {$foot + 0.875}] [expr {$ncas_y + 0.6}]
rect m1 [expr {$foot + 0.375}] [expr {$ncas_y + 0.13}] [expr {$foot + 0.875}] [expr {$substrate_top - 0.4}]

# Join the small column's lines to their columns
foreach line {ISRV NCAS PCAS PBT} {
    lassign $small_via($line) a b
    set x [expr {$small_x + $b}]
    set y [expr {$small_y - $a}]
    set x0 [expr {min($x - 0.16, [column $line] - 0.185)}]
    set x1 [expr {max($x + 0.16, [column $line] + 0.185)}]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    via2 [column $line] $y
}

# Wire the PBL diodes: sources to the strip on their right, drains to the gates
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$pbl_x0 + $pbl_pitch * $k}]
    rect m1 [expr {$x + 16.5}] [expr {$pbl_y + 0.31}] [expr {$x + 17.3}] [expr {$pbl_y + 100.31}]
    rect m1 [expr {$x + 0.21}] [expr {$pbl_y + 100.2}] [expr {$x + 0.6}] [expr {$pbl_y + 100.745}]
    via1 [expr {$x + 8.47}] [expr {$pbl_y + 100.63}]
}

# Join the PBL gates over the strips in M2
set y [expr {$pbl_y + 100.63}]
rect m2 [expr {[column PBL] - 0.185}] [expr {$y - 0.16}] [expr {$pbl_x0 + 3 * $pbl_pitch + 8.63}] [expr {$y + 0.16}]
via2 [column PBL] $y

# Draw the columns from the foot of the cell to their last row
set top(IBIAS) [expr {[row_y 8] + 4.405}]
set top(PACT) [expr {[row_y 7] + 2.44}]
set top(NCAS) [expr {$small_y - [lindex $small_via(NCAS) 0]}]
set top(PCAS) [expr {$small_y - [lindex $small_via(PCAS) 0]}]
set top(ISRV) [expr {$small_y - [lindex $small_via(ISRV) 0]}]
set top(PBT) [expr {$small_y - [lindex $small_via(PBT) 0]}]
set top(PBL) [expr {$pbl_y + 100.63}]
foreach line $lines {
    rect m3 [expr {[column $line] - 0.2}] 0.05 [expr {[column $line] + 0.2}] [expr {$top($line) + 0.2}]
}

puts "boa_bias: flattening and labelling"
select clear
flatten boa_bias
load boa_bias

# Label the ports in the schematic's order
port_label VDD 1 m1 [expr {$ring_x1 / 2}] [expr {$well_top - 0.25}]
port_label VSS 2 m1 [expr {$ring_x1 / 2}] 0.25
set number 3
foreach line {IBIAS PBT PBL NCAS PCAS ISRV PACT} {
    port_label $line $number m3 [column $line] 0.25
    incr number
}

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_bias: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_bias
gds write boa_bias
puts "boa_bias: wrote boa_bias.mag and boa_bias.gds"
quit -noprompt
