# boa_buf source-follower buffer layout

# Floorplan, in um, y up:
#
#    18.5  +--------------------------------------------------+
#          | n-well ring with its n-tap ring (VDD)            |
#          |  +--------------------------------------------+  |
#          |  | isolated p-well (OUT), 90 by 16, over the  |  |
#          |  | deep n-well, with 16 follower units, each  |  |
#          |  | between two p-tap strips, under the Y, VDD |  |
#          |  | and OUT lines (met2)                       |  |
#          |  +--------------------------------------------+  |
#      0   +--------------------------------------------------+
#          substrate tap strip (VSS)
#    -6.4  sink: four W4 L20 in series, IBIAS gate line at the bottom
#
# The p-well is drawn at 90 by 16 um, the area (1440 um2) and perimeter
# (212 um) of the schematic's junction diode dpw, and the deep n-well 1.03 um
# larger on each side, as the n-well ring's overlap asks.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
# Each W40 unit is four fingers of W10, so that it stands within the p-well.
set follower_unit {w 10 l 0.5 nf 4 guard 0 topc 1 botc 0}
set sink_unit {w 4 l 20 nf 1 guard 0 topc 0 botc 1}

# Deep n-well frame
set well_width 90.0
set well_height 16.0
set ring 1.03
set deep_x1 [expr {$well_width + 2 * $ring}]
set deep_y1 [expr {$well_height + 2 * $ring}]

# Follower frame
# A unit spans 3.45 by 10.57, its five stripes 0.79 apart, sources at both
# ends and in the middle. A p-tap strip stands on each side of every unit.
set tap_pitch 5.53
set tap_x0 [expr {$ring + 0.75}]
set unit_y [expr {$ring + 2.7}]
set line_out [expr {$unit_y + 3.0}]
set line_vdd [expr {$unit_y + 7.0}]
set line_y [expr {$unit_y + 10.69}]
set tap_y0 [expr {$ring + 0.47}]
set tap_y1 [expr {$ring + $well_height - 0.47}]

# Sink frame
set step 20.29
set sink_x [expr {($deep_x1 - 3 * $step - 20.58) / 2}]
set sink_end [expr {$sink_x + 3 * $step + 20.58}]
set sink_y -6.42
set vss_y -1.5

puts "boa_buf: drawing the deep n-well"
load boa_buf_tree

# Paint the deep n-well, its n-well ring and the n-tap ring
rect dnwell 0 0 $deep_x1 $deep_y1
set outer -0.4
rect nwell $outer $outer [expr {$deep_x1 - $outer}] $ring
rect nwell $outer [expr {$deep_y1 - $ring}] [expr {$deep_x1 - $outer}] [expr {$deep_y1 - $outer}]
rect nwell $outer $outer $ring [expr {$deep_y1 - $outer}]
rect nwell [expr {$deep_x1 - $ring}] $outer [expr {$deep_x1 - $outer}] [expr {$deep_y1 - $outer}]
tap_ring n 0.065 0.065 [expr {$deep_x1 - 0.065}] [expr {$deep_y1 - 0.065}]

puts "boa_buf: drawing the followers"

# Place each unit between two p-tap strips and wire it
# Sources go to OUT, drains to VDD, and the four gate contacts join above the
# stripes, where the via to Y clears them.
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$tap_x0 + $k * $tap_pitch + $tap_pitch / 2 - 1.725}]
    device nfet_01v8_lvt fol[expr {$k + 1}] $x $unit_y {*}$follower_unit
    foreach stripe {0 2 4} {
        via1 [expr {$x + 0.145 + 0.79 * $stripe}] $line_out
    }
    foreach stripe {1 3} {
        via1 [expr {$x + 0.145 + 0.79 * $stripe}] $line_vdd
    }
    rect m1 [expr {$x + 0.31}] [expr {$unit_y + 10.29}] [expr {$x + 3.14}] [expr {$line_y + 0.16}]
    via1 [expr {$x + 1.725}] $line_y
}

# Tie the p-tap strips to OUT
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$tap_x0 + $k * $tap_pitch}]
    tap p [expr {$x - 0.25}] $tap_y0 [expr {$x + 0.25}] $tap_y1
    via1 $x $line_out
}

# Draw the follower lines, and tie VDD to the n-tap ring on both sides
set first [expr {$tap_x0 - 0.25}]
set last [expr {$tap_x0 + 16 * $tap_pitch + 0.25}]
rect m2 $first [expr {$line_out - 0.16}] $last [expr {$line_out + 0.16}]
rect m2 $first [expr {$line_y - 0.16}] $last [expr {$line_y + 0.16}]
rect m2 0.155 [expr {$line_vdd - 0.16}] [expr {$deep_x1 - 0.155}] [expr {$line_vdd + 0.16}]
via1 0.315 $line_vdd
via1 [expr {$deep_x1 - 0.315}] $line_vdd

puts "boa_buf: drawing the sink"

# Place the sink stack, foot on the left, and join its gate contacts
set names {sk_1 sk_2 sk_3 sk_4}
for {set k 0} {$k < 4} {incr k} {
    device nfet_01v8 [lindex $names $k] [expr {$sink_x + $k * $step}] $sink_y {*}$sink_unit
}
rect m1 [expr {$sink_x + 0.31}] [expr {$sink_y + 0.05}] [expr {$sink_end - 0.31}] [expr {$sink_y + 0.28}]

# Tie the foot to the substrate strip, and run the stack top up to OUT
tap p [expr {$sink_x - 0.3}] $vss_y [expr {$sink_end + 0.3}] [expr {$vss_y + 0.5}]
rect m1 [expr {$sink_x + 0.03}] [expr {$sink_y + 4.3}] [expr {$sink_x + 0.26}] [expr {$vss_y + 0.3}]
set top_x [expr {$sink_end - 0.145}]
via1 $top_x [expr {$sink_y + 2.44}]
rect m2 [expr {$top_x - 0.16}] [expr {$sink_y + 2.44}] [expr {$top_x + 0.16}] $line_out

puts "boa_buf: flattening and labelling"
select top cell
flatten boa_buf
load boa_buf

# Label the ports in the schematic's order
port_label VDD 1 m2 1.0 $line_vdd
port_label VSS 2 m1 [expr {$sink_x + 1.0}] [expr {$vss_y + 0.25}]
port_label Y 3 m2 [expr {$first + 0.5}] $line_y
port_label OUT 4 m2 [expr {$first + 0.5}] $line_out
port_label IBIAS 5 m1 [expr {$sink_x + 1.0}] [expr {$sink_y + 0.165}]

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_buf: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_buf
gds write boa_buf
puts "boa_buf: wrote boa_buf.mag and boa_buf.gds"
quit -noprompt
