# boa_ls level shifter layout

# Floorplan, in um, y up:
#
#   101.8  +--------------------------------------------------+
#          | substrate tap strip                              |
#          | follower row: D P N N P P N N P D, W25 L8 lvt    |
#          |   INP, INN (met3) near the top, VDD, LSN, LSP    |
#          |   (met2) across the row                          |
#    75.0  | substrate tap strip                              |
#          | sink pairs from the bottom, each a tap strip and |
#          | two rows of four W4 L20 in series, gates facing: |
#          |   (D P) (N N) (P P) (N N) (P P) (N N) (P D)      |
#          | VSS strip and IBIAS (met2) left, LSP, LSN right  |
#      0   +--------------------------------------------------+
#
# P is the INP side (follower fp, sinks sp), N the INN side, D a dummy.
# Both orders are ABBA, so each side has its centroid at the centre of its
# array. Every sink row faces a tap strip on one side and its partner's gate
# line on the other, and the dummy rows and units give the outer ones the
# same surroundings as the inner ones.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set follower_unit {w 25 l 8 nf 1 guard 0 topc 1 botc 0}
set sink_lower {w 4 l 20 nf 1 guard 0 topc 1 botc 0}
set sink_upper {w 4 l 20 nf 1 guard 0 topc 0 botc 1}

# Sink frame
# A W4 L20 unit spans 20.58 by 4.57, and the stack's units share a contact
# 20.29 apart. The lower row of a pair has its gate contact on top and the
# upper row at its bottom, 0.3 above.
set step 20.29
set stack_end [expr {3 * $step + 20.58}]
set pair_pitch 10.64
set upper_offset 4.87
set pairs 7
set row_order {dummy p n n p p n n p p n n p dummy}
set vss_x -2.2
set ibias_x -1.0
set trunk_x(p) 82.3
set trunk_x(n) 83.0
set tap_end [expr {$stack_end + 0.35}]

# Follower frame
# A W25 L8 unit spans 8.58 by 25.57, with its source stripe on the left,
# its drain stripe on the right and its gate contact on top.
set follower_order {dummy p n n p p n n p dummy}
set follower_pitch 8.98
set follower_x $vss_x
set follower_y [expr {$pairs * $pair_pitch + 0.85}]
set follower_end [expr {$follower_x + 9 * $follower_pitch + 8.58}]
set line_ls(p) [expr {$follower_y + 2.5}]
set line_ls(n) [expr {$follower_y + 3.2}]
set line_vdd [expr {$follower_y + 12.5}]
set line_in(p) [expr {$follower_y + 23.5}]
set line_in(n) [expr {$follower_y + 24.3}]
set top_tap [expr {$follower_y + 25.92}]

# Count the sink stacks of each side, as the schematic names them
set stacks(p) 0
set stacks(n) 0

puts "boa_ls: drawing the sink pairs"
load boa_ls_tree

# Place and wire the sink rows, the lower row of each pair first
for {set row 0} {$row < 2 * $pairs} {incr row} {
    set pair [expr {$row / 2}]
    set unit [lindex $row_order $row]
    set lower [expr {$row % 2 == 0}]
    set y [expr {$pair * $pair_pitch + 0.85 + ($lower ? 0 : $upper_offset)}]
    set shape [expr {$lower ? $sink_lower : $sink_upper}]

    # Place the four units of the stack, foot on the left
    if {$unit eq "dummy"} {
        set names [list sink_dummy${row}_1 sink_dummy${row}_2 sink_dummy${row}_3 sink_dummy${row}_4]
    } else {
        set stack [incr stacks($unit)]
        set names [list s${unit}${stack}_1 s${unit}${stack}_2 s${unit}${stack}_3 s${unit}${stack}_4]
    }
    for {set k 0} {$k < 4} {incr k} {
        device nfet_01v8 [lindex $names $k] [expr {$k * $step}] $y {*}$shape
    }

    # Find the row's gate line and the tap strip beside it
    if {$lower} {
        set gate_y0 [expr {$y + 4.29}]
        set stripe_y0 [expr {$y - 0.5}]
        set stripe_y1 [expr {$y + 0.2}]
    } else {
        set gate_y0 [expr {$y + 0.05}]
        set stripe_y0 [expr {$y + 4.4}]
        set stripe_y1 [expr {$y + 5.1}]
    }
    set gate_y1 [expr {$gate_y0 + 0.23}]

    if {$unit eq "dummy"} {
        # Tie every stripe into the tap strip and the gate line to the VSS strip
        for {set k 0} {$k < 5} {incr k} {
            set x [expr {$k * $step}]
            rect m1 [expr {$x + 0.03}] $stripe_y0 [expr {$x + 0.26}] $stripe_y1
        }
        rect m1 [expr {$vss_x + 0.25}] $gate_y0 [expr {$stack_end - 0.31}] $gate_y1
        continue
    }

    # Run the gate line to IBIAS and tie the foot to the tap strip
    rect m1 [expr {$ibias_x - 0.16}] $gate_y0 [expr {$stack_end - 0.31}] $gate_y1
    via1 $ibias_x [expr {($gate_y0 + $gate_y1) / 2}]
    rect m1 0.03 $stripe_y0 0.26 $stripe_y1

    # Run the stack top to its side's trunk
    set stub_y [expr {$y + ($lower ? 2.13 : 2.44)}]
    rect m1 [expr {$stack_end - 0.26}] [expr {$stub_y - 0.15}] [expr {$trunk_x($unit) + 0.16}] [expr {$stub_y + 0.15}]
    via1 $trunk_x($unit) $stub_y
}

# Draw a substrate strip under each pair and over the last, and the VSS strip that joins them
for {set pair 0} {$pair <= $pairs} {incr pair} {
    set y [expr {$pair * $pair_pitch}]
    set x1 [expr {$pair == $pairs ? $follower_end : $tap_end}]
    tap p $vss_x $y $x1 [expr {$y + 0.5}]
}
tap p $vss_x 0 [expr {$vss_x + 0.5}] [expr {$pairs * $pair_pitch + 0.5}]

# Draw the IBIAS trunk and the two stack-top trunks up to their follower lines
rect m2 [expr {$ibias_x - 0.16}] 0.5 [expr {$ibias_x + 0.16}] [expr {($pairs - 1) * $pair_pitch + 6.5}]
foreach side {p n} {
    rect m2 [expr {$trunk_x($side) - 0.16}] 1.5 [expr {$trunk_x($side) + 0.16}] [expr {$line_ls($side) + 0.16}]
}

puts "boa_ls: drawing the follower row"

# Place the followers, and wire each source to its side's line, each drain to
# VDD and each gate up to its side's input line
set units(p) 0
set units(n) 0
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$follower_x + $j * $follower_pitch}]
    set unit [lindex $follower_order $j]
    if {$unit eq "dummy"} {
        device nfet_01v8_lvt follower_dummy$j $x $follower_y {*}$follower_unit

        # Tie both stripes into the lower strip and the gate into the upper
        rect m1 [expr {$x + 0.03}] [expr {$follower_y - 0.5}] [expr {$x + 0.26}] [expr {$follower_y + 0.2}]
        rect m1 [expr {$x + 8.32}] [expr {$follower_y - 0.5}] [expr {$x + 8.55}] [expr {$follower_y + 0.2}]
        rect m1 [expr {$x + 3.5}] [expr {$follower_y + 25.29}] [expr {$x + 5.08}] [expr {$top_tap + 0.25}]
        continue
    }
    device nfet_01v8_lvt f${unit}[incr units($unit)] $x $follower_y {*}$follower_unit
    via1 [expr {$x + 0.145}] $line_ls($unit)
    via1 [expr {$x + 8.435}] $line_vdd
    set gate_x [expr {$x + 4.29}]
    via1 $gate_x [expr {$follower_y + 25.405}]
    rect m2 [expr {$gate_x - 0.16}] [expr {$line_in($unit) - 0.185}] [expr {$gate_x + 0.16}] [expr {$follower_y + 25.565}]
    via2 $gate_x $line_in($unit)
}

# Draw the follower lines and the upper substrate strip
foreach side {p n} {
    rect m2 $follower_x [expr {$line_ls($side) - 0.16}] [expr {$trunk_x($side) + 0.16}] [expr {$line_ls($side) + 0.16}]
    rect m3 $follower_x [expr {$line_in($side) - 0.2}] $follower_end [expr {$line_in($side) + 0.2}]
}
rect m2 $follower_x [expr {$line_vdd - 0.16}] $follower_end [expr {$line_vdd + 0.16}]
tap p $follower_x $top_tap $follower_end [expr {$top_tap + 0.5}]

puts "boa_ls: flattening and labelling"
select top cell
flatten boa_ls
load boa_ls

# Label the ports in the schematic's order
port_label VDD 1 m2 [expr {$follower_x + 1.0}] $line_vdd
port_label VSS 2 m1 [expr {$vss_x + 0.25}] 20.0
port_label INP 3 m3 [expr {$follower_x + 1.0}] $line_in(p)
port_label INN 4 m3 [expr {$follower_x + 1.0}] $line_in(n)
port_label LSP 5 m2 [expr {$follower_x + 1.0}] $line_ls(p)
port_label LSN 6 m2 [expr {$follower_x + 1.0}] $line_ls(n)
port_label IBIAS 7 m2 $ibias_x 1.0

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_ls: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_ls
gds write boa_ls
puts "boa_ls: wrote boa_ls.mag and boa_ls.gds"
quit -noprompt
