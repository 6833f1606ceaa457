# boa_channel recording channel macro

# Floorplan, in um, y up:
#
#   218.7 +------------+---+------------------+---+-----+-----+------------+
#         | boa_cs     | g | boa_servo        |   | buf |     | boa_bias   |
#         | mirrored   | a |                  |   | 270 |     |            |
#         |            | p |                  |   |     |     |            |
#   115.8 +------------+---+------------------+---+-----+     |            |
#         channel: VSS and VDD rails, X, Y and PBL runs       |            |
#   112.8 +--------+------------------------------------+     +------------+ 67.2
#         | boa_ls | boa_core: pair | mirror bank       |      feet channel
#         |mirrored|                                    |     +------------+ 56.4
#         |        |                                    |     | boa_fold   |
#       0 +--------+------------------------------------+     | turned 90  |
#         0       89.7                                339.7   +------------+
#                                                          344.5        428.9
#
# The level shifters are mirrored to face the core's input pair, so LSP and
# LSN cross a 1.5 um gap. The second stage is mirrored, so that X, Y and
# XREF face the servo's X, XSENSE and XREF across the gap between them. The
# servo's other lines (OUT, VREF, ISRV, PACT, PBL) leave at its right edge
# over the buffer, and the bias stands at the right with its lines at its
# foot, next to the fold and the end of the core's buses.
#
# Long runs are met4 over the core, level shifters, bias, fold, buffer and
# the second stage's PMOS block, and met3 where nothing else crosses. No
# wire runs in met3 or met4 over the servo or the MIM units of boa_cs.
source [file join [file dirname [info script]] paint.tcl]

# Place one leaf by its origin
# Orientations are Magic's: h mirrors x, 90 turns (x, y) into (y, -x) and
# 270 into (-y, x).
proc leaf {cell orient x y} {
    global grid placement
    set placement($cell) [list $orient $x $y]
    box values 0 0 0 0
    set arguments [list child 0 0 parent [expr {round($x * $grid)}] [expr {round($y * $grid)}]]
    if {$orient ne "0"} {lappend arguments $orient}
    getcell $cell {*}$arguments
}

# Map a leaf's own coordinates into the macro
proc at {cell x y} {
    global placement
    lassign $placement($cell) orient ox oy
    switch $orient {
        0 {return [list [expr {$ox + $x}] [expr {$oy + $y}]]}
        h {return [list [expr {$ox - $x}] [expr {$oy + $y}]]}
        90 {return [list [expr {$ox + $y}] [expr {$oy - $x}]]}
        270 {return [list [expr {$ox - $y}] [expr {$oy + $x}]]}
    }
}

# Draw a straight segment between two points, square ends half its width past them
proc segment {layer width from to} {
    lassign $from x0 y0
    lassign $to x1 y1
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Draw a route of segments through a list of points
proc route {layer width args} {
    for {set k 1} {$k < [llength $args]} {incr k} {
        segment $layer $width [lindex $args [expr {$k - 1}]] [lindex $args $k]
    }
}

# Stack vias at a point from one metal to another
proc stack {point from to} {
    lassign $point x y
    set levels {m1 m2 m3 m4}
    set bottom [lsearch $levels $from]
    set top [lsearch $levels $to]
    for {set k $bottom} {$k < $top} {incr k} {
        via[expr {$k + 1}] $x $y
    }

    # Widen a met3 pad that only passes the stack, which is under met3's minimum area
    if {$bottom < 2 && $top > 2} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

puts "boa_channel: placing the leaves"
load boa_channel

leaf boa_ls h 87.325 0.125
leaf boa_core 0 95.35 2.85
leaf boa_fold 90 353.8 55.95
leaf boa_bias 0 344.945 67.33
leaf boa_cs h 117.1 115.8
leaf boa_servo 0 120.785 115.525
leaf boa_buf 270 333.605 116.2

# Order the lines of the gap between the second stage and the servo
# Y runs in met4 at the second stage's side, and VDD, doubled in met4, runs
# between Y and the servo.
set gap_y 116.6
set gap_x 117.6
set gap_vdd 118.6
set gap_xref 119.8

puts "boa_channel: drawing the supply rails"

# Run the rails along the channel between the rows
set vss_rail 113.4
set vdd_rail 114.95
rect m1 0 [expr {$vss_rail - 0.5}] 345.2 [expr {$vss_rail + 0.5}]
rect m2 0 [expr {$vdd_rail - 0.45}] 345.2 [expr {$vdd_rail + 0.45}]

# Tie each leaf's VSS to its rail
route m1 0.17 [list [lindex [at boa_ls -2.115 0] 0] $vss_rail] [at boa_ls -2.115 100.0]
route m1 0.3 [list 105.0 $vss_rail] [list 105.0 [lindex [at boa_cs 0 0.6] 1]]
foreach x {200.0 300.0} {
    route m1 0.3 [list $x $vss_rail] [list $x [lindex [at boa_core 0 103.4] 1]]
    route m1 0.3 [list $x $vss_rail] [list $x [lindex [at boa_servo 0 0.65] 1]]
}
route m1 0.3 [list [lindex [at boa_buf 0 -1.38] 0] $vss_rail] [at boa_buf 6.0 -1.38]

# Tie each leaf's VDD to its rail
# The servo's VDD enters from the gap on its left, the fold's down the gap
# between the core and the bias.
set point [at boa_ls 77.325 87.83]
stack $point m2 m4
route m4 0.4 $point [list [lindex $point 0] $vdd_rail]
stack [list [lindex $point 0] $vdd_rail] m2 m4
set point [at boa_cs 67.1 0.3]
route m2 0.32 [list [lindex $point 0] $vdd_rail] $point
via1 {*}$point
set point [at boa_buf 0.155 10.73]
route m2 0.32 [list [lindex $point 0] $vdd_rail] $point
set point [at boa_bias 0.1 49.28]
route m2 0.32 [list [lindex $point 0] $vdd_rail] $point
via1 {*}$point
foreach y {39.6 59.1 78.6} {
    set point [at boa_servo 4.0 $y]
    route m2 0.32 [list $gap_vdd [lindex $point 1]] $point
    via1 {*}$point
    via2 $gap_vdd [lindex $point 1]
}
set top_vdd [lindex [at boa_servo 0 78.6] 1]
route m3 0.3 [list $gap_vdd $vdd_rail] [list $gap_vdd $top_vdd]
via2 $gap_vdd $vdd_rail

# Double the gap's VDD line in met4, between Y and the servo's integrator gate
route m4 0.3 [list $gap_vdd [expr {$vdd_rail + 1.0}]] [list $gap_vdd $top_vdd]
foreach y [list [expr {$vdd_rail + 1.0}] 150.0 $top_vdd] {
    via3 $gap_vdd $y
}
set fold_vdd [lindex [at boa_fold 27.775 0] 1]
route m2 0.32 [list 342.0 $vdd_rail] [list 342.0 $fold_vdd] [list 352.0 $fold_vdd]
via1 352.0 $fold_vdd
route m1 0.32 [list 352.0 $fold_vdd] [at boa_fold 27.775 0.1]

puts "boa_channel: wiring the signal path"

# Join the level shifters' outputs to the input pair's gate columns
foreach {line column} {77.83 -3.0 78.53 -4.0} {
    set output [at boa_ls -2.2 $line]
    set gate [list [lindex [at boa_core $column 0] 0] [lindex $output 1]]
    route m2 0.32 $output $gate
    via2 {*}$gate
}

# Run the pair's tail to the fold's tail source
set tail [at boa_core 20.0 53.45]
set fold_tail [at boa_fold 27.95 32.4]
stack $tail m2 m4
route m4 0.3 $tail [list [lindex $fold_tail 0] [lindex $tail 1]] $fold_tail
stack $fold_tail m2 m4

# Run OUTA from the mirror bus to the fold's diode column
set point [at boa_core 216.65 101.6]
via2 {*}$point
route m3 0.3 $point [list [lindex $point 0] 55.5] [at boa_fold 0.45 0.78]

# Run X from the mirror bus to the fold's cascode drain
set point [at boa_core 214.65 102.3]
set fold_x [at boa_fold 51.95 34.4]
via2 {*}$point
route m3 0.3 $point [list [lindex $point 0] [lindex $fold_x 1]]
stack [list [lindex $point 0] [lindex $fold_x 1]] m3 m4
route m4 0.3 [list [lindex $point 0] [lindex $fold_x 1]] $fold_x
stack $fold_x m2 m4

# Run X from the mirror bus up the gap to the servo and the second stage
# The second stage's X track is joined above its MIM units, which keep
# unrelated met3 1.34 um away.
set bus [at boa_core 64.65 102.3]
set channel_x 114.0
set cs_x [at boa_cs 2.7 60.0]
via2 {*}$bus
route m3 0.3 $bus [list [lindex $bus 0] $channel_x] [list $gap_x $channel_x] [list $gap_x [lindex $cs_x 1]] $cs_x
via2 {*}$cs_x
set sense [at boa_servo 0.14 18.3]
set strip [at boa_servo 2.1 44.475]
route m2 0.32 [list $gap_x [lindex $sense 1]] $sense
via2 $gap_x [lindex $sense 1]
route m2 0.32 [list $gap_x [lindex $strip 1]] $strip
via2 $gap_x [lindex $strip 1]
via1 {*}$strip

# Cross the gap with XREF in met2 from the second stage to the servo
# Its first via keeps met2 clear of the second stage's VSS track at the edge.
set line [at boa_cs 1.8 50.0]
set port [at boa_servo 0.14 19.0]
route m3 0.3 $line [list $gap_y [lindex $line 1]]
via2 $gap_y [lindex $line 1]
route m2 0.32 [list $gap_y [lindex $line 1]] [list $gap_xref [lindex $line 1]]
via2 $gap_xref [lindex $line 1]
route m3 0.3 [list $gap_xref [lindex $line 1]] [list $gap_xref [lindex $port 1]]
via2 $gap_xref [lindex $port 1]
route m2 0.32 [list $gap_xref [lindex $port 1]] $port

# Run Y down the gap and along the channel to the buffer
set line [at boa_cs 1.1 77.5]
set channel_y 110.0
set buffer_y [at boa_buf 2.0 14.42]
route m3 0.3 $line [list $gap_y [lindex $line 1]]
stack [list $gap_y [lindex $line 1]] m3 m4
route m4 0.3 [list $gap_y [lindex $line 1]] [list $gap_y $channel_y] [list [lindex $buffer_y 0] $channel_y]
stack [list [lindex $buffer_y 0] $channel_y] m3 m4
route m3 0.3 [list [lindex $buffer_y 0] $channel_y] $buffer_y
via2 {*}$buffer_y

# Shield Y's run from the servo's integrator bus with VSS in met4
# The servo's X integrator gate runs in met4 along its foot, and 3 fF from Y
# to it raised the 1 kHz gain by 0.06 dB. A VSS strip over the VSS rail takes
# that coupling.
set shield_y [expr {$vss_rail - 0.1}]
rect m4 120.0 [expr {$shield_y - 0.35}] 313.0 [expr {$shield_y + 0.35}]
foreach x {170.0 230.0 290.0} {
    stack [list $x $shield_y] m1 m4
}

# Run TRIM from the second stage's trim gate to the servo's top bus
set gate [at boa_cs 77.1 22.68]
set bus [at boa_servo 1.6 97.35]
stack $gate m2 m4
route m4 0.3 $gate [list [lindex $gate 0] [lindex $bus 1]]
segment m4 0.6 [list [lindex $gate 0] [lindex $bus 1]] $bus

# Join OUT from the buffer to the servo and to the top edge
set servo_out [at boa_servo 191.46 29.9]
set buffer_out [at boa_buf 1.53 6.73]
set out_via [list 315.6 [lindex $servo_out 1]]
route m2 0.32 $servo_out $out_via
via2 {*}$out_via
route m3 0.3 $out_via [list [lindex $buffer_out 0] [lindex $servo_out 1]]
via2 [lindex $buffer_out 0] [lindex $servo_out 1]
route m2 0.32 [at boa_buf 90.51 6.73] [list [lindex $buffer_out 0] 218.56]

# Bring VREF from the servo to the top edge
set servo_vref [at boa_servo 191.46 29.2]
set vref_via [list 314.3 [lindex $servo_vref 1]]
route m2 0.32 $servo_vref $vref_via
stack $vref_via m2 m4
route m4 0.3 $vref_via [list 314.3 218.57]

puts "boa_channel: wiring the bias lines"

# Find the bias's foot columns, in its own x
set foot_x [dict create IBIAS 1.9 PBT 2.7 PBL 3.5 NCAS 4.3 PCAS 5.1 ISRV 5.9 PACT 6.7]
proc foot {line y} {
    global foot_x
    return [list [lindex [at boa_bias [dict get $foot_x $line] 0] 0] $y]
}
set foot_y [lindex [at boa_bias 0 0.05] 1]

# Run IBIAS down the feet channel and along the core to the level shifters
set point [at boa_ls -1.0 61.875]
route m3 0.4 [foot IBIAS $foot_y] [foot IBIAS [lindex $point 1]]
stack [foot IBIAS [lindex $point 1]] m3 m4
route m4 0.3 [foot IBIAS [lindex $point 1]] $point
stack $point m2 m4
route m2 0.32 [at boa_ls -1.0 0.5] [list [lindex $point 0] 0.16]

# Run IBIAS up the gap to the buffer's sink gate
set gate [at boa_buf 8.8 -6.255]
set gap_ibias 343.2
via1 {*}$gate
route m2 0.32 $gate [list $gap_ibias [lindex $gate 1]]
via2 $gap_ibias [lindex $gate 1]
route m3 0.3 [list $gap_ibias [lindex $gate 1]] [list $gap_ibias 108.5]
stack [list $gap_ibias 108.5] m3 m4
route m4 0.3 [list $gap_ibias 108.5] [foot IBIAS 108.5]
via3 {*}[foot IBIAS 108.5]

# Drop PBT and PCAS to the fold's gate lines
foreach {line y local} {PBT 58.0 {17.95 36.03} PCAS 60.0 {10.95 38.03}} {
    set gate [at boa_fold {*}$local]
    route m3 0.4 [foot $line $foot_y] [foot $line $y]
    stack [foot $line $y] m3 m4
    route m4 0.3 [foot $line $y] [list [lindex $gate 0] $y] $gate
}
stack [at boa_fold 17.95 36.03] m1 m4
stack [at boa_fold 10.95 38.03] m2 m4

# Run NCAS to the mirror's cascode bus
set point [at boa_core 218.65 100.9]
stack $point m2 m4
route m4 0.3 $point [foot NCAS [lindex $point 1]]
via3 {*}[foot NCAS [lindex $point 1]]

# Run PBL to the servo's plate under its TRIM units and, over the core, to
# the second stage's loads
set plate [at boa_servo 192.86 80.275]
set servo_pbl [list 315.6 [lindex $plate 1]]
route m3 0.3 $plate $servo_pbl
via3 {*}$servo_pbl
route m4 0.3 $servo_pbl [foot PBL [lindex $plate 1]]
via3 {*}[foot PBL [lindex $plate 1]]
set gate [at boa_cs 97.1 101.68]
set channel_pbl 106.5
via3 {*}[foot PBL $channel_pbl]
route m4 0.3 [foot PBL $channel_pbl] [list [lindex $gate 0] $channel_pbl] $gate
stack $gate m2 m4

# Run ISRV to the servo's bias mirror
set port [at boa_servo 191.46 13.4]
set point [list 314.4 [lindex $port 1]]
route m2 0.32 $port $point
stack $point m2 m4
route m4 0.3 $point [foot ISRV [lindex $point 1]]
via3 {*}[foot ISRV [lindex $point 1]]

# Run PACT from the servo's plate under its gate units down the gap
set plate [at boa_servo 192.86 5.475]
set gap_pact 341.2
set channel_pact 100.0
route m3 0.3 $plate [list $gap_pact [lindex $plate 1]] [list $gap_pact $channel_pact]
stack [list $gap_pact $channel_pact] m3 m4
route m4 0.3 [list $gap_pact $channel_pact] [foot PACT $channel_pact]
via3 {*}[foot PACT $channel_pact]

puts "boa_channel: labelling"

# Name the nets between the leaves as the schematic does, so that the
# extracted macro keeps them for probes such as xdut.x
proc net_label {name layer point} {
    lassign $point x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
net_label LSP m2 [at boa_ls -2.2 77.83]
net_label LSN m2 [at boa_ls -2.2 78.53]
net_label TAIL m4 $tail
net_label OUTA m3 [list [lindex [at boa_core 216.65 0] 0] 80.0]
net_label X m3 [list $gap_x 150.0]
net_label Y m4 [list $gap_y 150.0]
net_label XREF m3 [list $gap_xref 150.0]
net_label TRIM m4 [list [lindex [at boa_cs 77.1 0] 0] 170.0]
net_label PBT m4 [list 370.0 58.0]
net_label PCAS m4 [list 370.0 60.0]
net_label NCAS m4 [list 330.0 [lindex [at boa_core 0 100.9] 1]]
net_label PBL m4 [list 200.0 $channel_pbl]
net_label ISRV m4 [list 330.0 [lindex [at boa_servo 0 13.4] 1]]
net_label PACT m4 [list 346.0 $channel_pact]

# Label the ports in the schematic's order
port_label VDD 1 m2 0.5 $vdd_rail
port_label VSS 2 m1 0.5 $vss_rail
port_label INP 3 m3 {*}[at boa_ls 86.925 98.83]
port_label INN 4 m3 {*}[at boa_ls 86.925 99.63]
port_label OUT 5 m2 [lindex $buffer_out 0] 218.5
port_label VREF 6 m4 314.3 218.5
port_label IBIAS 7 m2 [lindex [at boa_ls -1.0 0] 0] 0.2

# Save the macro and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_channel: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_channel
gds write boa_channel
puts "boa_channel: wrote boa_channel.mag and boa_channel.gds"
quit -noprompt
