# boa_core matched core layout

# Coordinates are in um. The mirror bank is drawn in its own frame (a, b),
# where a unit's stack runs along a, and is then placed turned a quarter
# clockwise, so that every unit stands as a column with its cascode on top.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set mirror_unit {w 12 l 20 nf 1 guard 0 topc 1 botc 0}
set cascode_unit {w 4 l 2 nf 1 guard 0 topc 0 botc 1}
set pair_top {w 50 l 5 nf 1 guard 0 topc 1 botc 0}
set pair_bottom {w 50 l 5 nf 1 guard 0 topc 0 botc 1}

# Mirror frame: column pitch along b, stack positions along a
# A W12 L20 unit spans 20.58 by 12.57, and two in series share a contact
# 20.29 apart. Its gate contact runs along its long side at high b. The
# pitch leaves room for a substrate tap strip between every two columns,
# which keeps each diffusion within the 15 um latch-up distance of a tap.
set pitch 13.9
set stack_a 3.18
set stack_a_end [expr {$stack_a + 40.87}]
set track0 [expr {$stack_a_end + 0.9}]
proc track {i} {global track0; return [expr {$track0 + 0.7 * $i}]}
set stack_b [expr {[track 15] + 0.9}]
set stack_b_end [expr {$stack_b + 40.87}]
set bus_ncas -0.9
set bus_outa -1.6
set bus_outb -2.3
set join_inb -2.0
set join_ina -3.0
set columns 14
set last [expr {$columns - 1}]

# Unit order by column, a dummy at each end
# Each column holds the upper half (cascode and two stack devices) of the
# unit named here and the lower half of the unit named in the mirrored
# column, so every unit's four series devices average to the bank's centre.
set order {dummy oa1 ob1 oa2 ob2 oa3 ia ib ob3 oa4 ob4 oa5 ob5 dummy}
proc side {unit} {
    if {[string match *a* $unit]} {return a}
    return b
}

puts "boa_core: drawing the mirror bank"
load boa_core_mirror

# Place mirror devices
for {set k 0} {$k < $columns} {incr k} {
    set b [expr {$k * $pitch}]
    device nfet_01v8 casc_$k 0 $b {*}$cascode_unit
    device nfet_01v8 upper4_$k $stack_a $b {*}$mirror_unit
    device nfet_01v8 upper3_$k [expr {$stack_a + 20.29}] $b {*}$mirror_unit
    device nfet_01v8 lower2_$k $stack_b $b {*}$mirror_unit
    device nfet_01v8 lower1_$k [expr {$stack_b + 20.29}] $b {*}$mirror_unit
}

# Tie the bank's substrate ring
set ring_a0 -3.65
set ring_a1 [expr {$stack_b_end + 1.15}]
set ring_b0 -1.15
set ring_b1 [expr {$last * $pitch + 13.55}]
tap_ring p $ring_a0 $ring_b0 $ring_a1 $ring_b1
for {set k 0} {$k < $last} {incr k} {
    tap p $ring_a0 [expr {$k * $pitch + 13.05}] $ring_a1 [expr {$k * $pitch + 13.55}]
}

# Wire each column
for {set k 0} {$k < $columns} {incr k} {
    set b [expr {$k * $pitch}]
    set upper [lindex $order $k]
    set lower [lindex $order [expr {$last - $k}]]

    # Join cascode source to the stack, and the stack foot to VSS
    rect m1 2.32 [expr {$b + 1.0}] [expr {$stack_a + 0.26}] [expr {$b + 4.0}]
    rect m1 [expr {$stack_b_end - 0.26}] [expr {$b + 5.0}] [expr {$ring_a1 - 0.25}] [expr {$b + 7.0}]

    if {$upper eq "dummy"} {
        # Tie every dummy terminal to the ring
        rect m1 [expr {$ring_a0 + 0.25}] [expr {$b + 12.0}] [expr {$stack_a_end - 0.03}] [expr {$b + 12.7}]
        rect m1 [expr {$stack_b + 0.03}] [expr {$b + 12.0}] [expr {$ring_a1 - 0.25}] [expr {$b + 12.7}]
        rect m1 0.03 [expr {$b + 4.3}] 0.26 [expr {$b + 12.1}]
        rect m1 [expr {$ring_a0 + 0.25}] [expr {$b + 0.05}] 0.31 [expr {$b + 0.28}]
        continue
    }

    # Connect the cascode gate to NCAS
    rect m1 [expr {$bus_ncas - 0.16}] [expr {$b + 0.05}] 0.31 [expr {$b + 0.28}]
    via1 $bus_ncas [expr {$b + 0.165}]

    # Connect the cascode drain: outputs to their bus, inputs to their own gate line
    set gate_start [expr {$stack_a + 0.31}]
    if {[string match i* $upper]} {
        rect m1 0.03 [expr {$b + 4.3}] 0.26 [expr {$b + 12.4}]
        set gate_start 0.03
    } else {
        set bus [expr {[side $upper] eq "a" ? $bus_outa : $bus_outb}]
        rect m1 [expr {$bus - 0.16}] [expr {$b + 2.0}] 0.26 [expr {$b + 2.32}]
        via1 $bus [expr {$b + 2.16}]
    }

    # Run the upper gate line to its track
    set gate_track [track [expr {[side $upper] eq "a" ? 0 : 1}]]
    rect m1 $gate_start [expr {$b + 12.29}] [expr {$gate_track + 0.16}] [expr {$b + 12.7}]
    via1 $gate_track [expr {$b + 12.495}]

    # Run the lower gate line to its track
    set gate_track [track [expr {[side $lower] eq "a" ? 15 : 14}]]
    rect m1 [expr {$gate_track - 0.16}] [expr {$b + 12.29}] [expr {$stack_b_end - 0.31}] [expr {$b + 12.7}]
    via1 $gate_track [expr {$b + 12.495}]

    # Cross from this column's upper half to the mirrored column's lower half
    set cross [track [expr {1 + $k}]]
    rect m1 [expr {$stack_a_end - 0.26}] [expr {$b + 8.0}] [expr {$cross + 0.16}] [expr {$b + 8.3}]
    via1 $cross [expr {$b + 8.15}]
    set partner_b [expr {($last - $k) * $pitch}]
    rect m2 [expr {$cross - 0.16}] [expr {min($b + 8.15, $partner_b + 3.15) - 0.16}] \
        [expr {$cross + 0.16}] [expr {max($b + 8.15, $partner_b + 3.15) + 0.16}]
    set cross [track [expr {1 + $last - $k}]]
    rect m1 [expr {$cross - 0.16}] [expr {$b + 3.0}] [expr {$stack_b + 0.26}] [expr {$b + 3.3}]
    via1 $cross [expr {$b + 3.15}]
}

# Draw the gate tracks and join each side's two tracks left of the bank
# INA and INB leave the bank here, on the tracks' ends at the joins.
set gate_top [expr {($last - 1) * $pitch + 12.7}]
foreach {i join} [list 0 $join_ina 1 $join_inb 14 $join_inb 15 $join_ina] {
    rect m2 [expr {[track $i] - 0.16}] [expr {$join - 0.185}] [expr {[track $i] + 0.16}] $gate_top
    via2 [track $i] $join
}
rect m3 [expr {[track 0] - 0.2}] [expr {$join_ina - 0.2}] [expr {[track 15] + 0.2}] [expr {$join_ina + 0.2}]
rect m3 [expr {[track 1] - 0.2}] [expr {$join_inb - 0.2}] [expr {[track 14] + 0.2}] [expr {$join_inb + 0.2}]

# Draw the output and cascode buses
set bus_b0 [expr {$pitch - 0.2}]
set bus_b1 [expr {($last - 1) * $pitch + 2.5}]
foreach bus [list $bus_ncas $bus_outa $bus_outb] {
    rect m2 [expr {$bus - 0.16}] $bus_b0 [expr {$bus + 0.16}] $bus_b1
}

puts "boa_core: drawing the input pair"
load boa_core_tree

# Place the mirror bank turned, which maps (a, b) to (mirror_x + b, mirror_y - a)
set mirror_x 50.0
set mirror_y 100.0
box values [expr {round(($mirror_x + $join_ina - 0.2) * $grid)}] [expr {round(($mirror_y - $ring_a1) * $grid)}] \
    [expr {round(($mirror_x + $join_ina - 0.2) * $grid)}] [expr {round(($mirror_y - $ring_a1) * $grid)}]
getcell boa_core_mirror 90

# Pair rows: ABBA above, BAAB below, a dummy at each end
# Every unit has the same orientation, so both sides see the same
# source and drain direction.
set pair_x 0.0
set pair_pitch 6.94
set top_order {dummy a b b a dummy}
set bottom_order {dummy b a a b dummy}
set line_ina [expr {$mirror_y - [track 0]}]
set line_inb [expr {$mirror_y - [track 1]}]
set line_tail [expr {$line_inb - 0.9}]
set line_inb2 [expr {$line_tail - 0.9}]
set line_ina2 [expr {$line_inb2 - 0.7}]
set top_y [expr {$line_ina + 1.0}]
set bottom_y [expr {$line_ina2 - 51.5}]
set top_lsp [expr {$top_y + 51.6}]
set top_lsn [expr {$top_y + 52.4}]
set bottom_lsp [expr {$bottom_y - 0.9}]
set bottom_lsn [expr {$bottom_y - 1.7}]
set pair_x_end [expr {$pair_x + 5 * $pair_pitch + 5.94}]
set join_lsp [expr {$pair_x - 3.0}]
set join_lsn [expr {$pair_x - 4.0}]

# Place pair devices
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$pair_x + $j * $pair_pitch}]
    device pfet_01v8 top_$j $x $top_y {*}$pair_top
    device pfet_01v8 bottom_$j $x $bottom_y {*}$pair_bottom
}

# Wire the upper row: gates up, drains and sources down
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$pair_x + $j * $pair_pitch}]
    set unit [lindex $top_order $j]
    set drain_line [expr {$unit eq "a" ? $line_ina : ($unit eq "b" ? $line_inb : $line_tail)}]
    rect m1 [expr {$x + 0.21}] [expr {$drain_line - 0.16}] [expr {$x + 0.44}] [expr {$top_y + 0.5}]
    via1 [expr {$x + 0.325}] $drain_line
    rect m1 [expr {$x + 5.5}] [expr {$line_tail - 0.16}] [expr {$x + 5.73}] [expr {$top_y + 0.5}]
    via1 [expr {$x + 5.615}] $line_tail
    if {$unit eq "dummy"} {
        rect m1 [expr {$x + 0.21}] [expr {$top_y + 50.2}] [expr {$x + 5.73}] [expr {$top_y + 50.745}]
        continue
    }
    set gate_line [expr {$unit eq "a" ? $top_lsp : $top_lsn}]
    rect m1 [expr {$x + 2.82}] [expr {$top_y + 50.6}] [expr {$x + 3.12}] [expr {$gate_line + 0.16}]
    via1 [expr {$x + 2.97}] $gate_line
}

# Wire the lower row: gates down, drains and sources up
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$pair_x + $j * $pair_pitch}]
    set unit [lindex $bottom_order $j]
    set drain_line [expr {$unit eq "a" ? $line_ina2 : ($unit eq "b" ? $line_inb2 : $line_tail)}]
    rect m1 [expr {$x + 0.21}] [expr {$bottom_y + 50.3}] [expr {$x + 0.44}] [expr {$drain_line + 0.16}]
    via1 [expr {$x + 0.325}] $drain_line
    rect m1 [expr {$x + 5.5}] [expr {$bottom_y + 50.3}] [expr {$x + 5.73}] [expr {$line_tail + 0.16}]
    via1 [expr {$x + 5.615}] $line_tail
    if {$unit eq "dummy"} {
        rect m1 [expr {$x + 0.21}] [expr {$bottom_y + 0.065}] [expr {$x + 5.73}] [expr {$bottom_y + 0.6}]
        continue
    }
    set gate_line [expr {$unit eq "a" ? $bottom_lsp : $bottom_lsn}]
    rect m1 [expr {$x + 2.82}] [expr {$gate_line - 0.16}] [expr {$x + 3.12}] [expr {$bottom_y + 0.2}]
    via1 [expr {$x + 2.97}] $gate_line
}

# Tie the n-well ring and the strips between units to TAIL
set ring_x0 [expr {$pair_x - 1.45}]
set ring_x1 [expr {$pair_x_end + 2.2}]
set ring_y0 [expr {$bottom_lsn - 1.1}]
set ring_y1 [expr {$top_lsn + 1.1}]
tap_ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$pair_x + $j * $pair_pitch + 6.44}]
    tap n [expr {$x - 0.25}] $ring_y0 [expr {$x + 0.25}] $ring_y1
}
rect nwell [expr {$ring_x0 - 0.4}] [expr {$ring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$ring_y1 + 0.4}]
via1 [expr {$ring_x0 + 0.25}] $line_tail
via1 [expr {$ring_x1 - 0.25}] $line_tail

# Draw the pair lines and join each side's two drain lines right of the pair
# The rows' drains meet in the same columns with opposite sides, so each row
# has its own pair of drain lines.
foreach {upper lower x} [list $line_ina $line_ina2 0.6 $line_inb $line_inb2 1.3] {
    set x [expr {$pair_x_end + $x}]
    rect m1 [expr {$x - 0.115}] $lower [expr {$x + 0.115}] $upper
    via1 $x $upper
    via1 $x $lower
    rect m2 $pair_x [expr {$lower - 0.16}] $x [expr {$lower + 0.16}]
}

# Draw the other pair lines and join the gate lines left of the ring
rect m2 [expr {$ring_x0 + 0.09}] [expr {$line_tail - 0.16}] [expr {$ring_x1 - 0.09}] [expr {$line_tail + 0.16}]
rect m2 $pair_x [expr {$line_ina - 0.16}] [expr {$mirror_x + $join_ina}] [expr {$line_ina + 0.16}]
rect m2 $pair_x [expr {$line_inb - 0.16}] [expr {$mirror_x + $join_inb}] [expr {$line_inb + 0.16}]
foreach {line join} [list $top_lsp $join_lsp $bottom_lsp $join_lsp $top_lsn $join_lsn $bottom_lsn $join_lsn] {
    rect m2 [expr {$join - 0.185}] [expr {$line - 0.16}] [expr {$pair_x_end - 2.8}] [expr {$line + 0.16}]
    via2 $join $line
}
rect m3 [expr {$join_lsp - 0.2}] [expr {$bottom_lsp - 0.2}] [expr {$join_lsp + 0.2}] [expr {$top_lsp + 0.2}]
rect m3 [expr {$join_lsn - 0.2}] [expr {$bottom_lsn - 0.2}] [expr {$join_lsn + 0.2}] [expr {$top_lsn + 0.2}]

puts "boa_core: flattening and labelling"
select clear
flatten boa_core
load boa_core

# Label the ports in the schematic's order
port_label TAIL 1 m2 [expr {$pair_x + 2.0}] $line_tail
port_label LSP 2 m2 [expr {$pair_x + 1.0}] $top_lsp
port_label LSN 3 m2 [expr {$pair_x + 1.0}] $top_lsn
port_label OUTA 4 m2 [expr {$mirror_x + $bus_b0 + 0.5}] [expr {$mirror_y - $bus_outa}]
port_label OUTB 5 m2 [expr {$mirror_x + $bus_b0 + 0.5}] [expr {$mirror_y - $bus_outb}]
port_label NCAS 6 m2 [expr {$mirror_x + $bus_b0 + 0.5}] [expr {$mirror_y - $bus_ncas}]
port_label VSS 7 m1 [expr {$mirror_x + 20.0}] [expr {$mirror_y - $ring_a0 - 0.25}]

# Name each unit's stack top as in the schematic
# The five output units of a side are interchangeable to LVS, so without
# these labels a probe such as xcore.oa1_t finds no net in the extracted core.
for {set k 1} {$k < $last} {incr k} {
    set x [expr {$mirror_x + $k * $pitch + 2.5}]
    set y [expr {$mirror_y - 2.88}]
    rect m1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label [lindex $order $k]_t c m1
}

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_core: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_core
gds write boa_core
puts "boa_core: wrote boa_core.mag and boa_core.gds"
quit -noprompt
