# boa_mux multiplexer layout

# Floorplan, in um, y up, one column a channel:
#
#   12.6  +----------------------------------------------+
#         | n-tap strip (VDD)                            |
#         |  P switch  inverter P     (x4)   AIN line    |
#    4.4  +- n-well edge ---------------------------------+
#         |  N switch  inverter N     (x4)   AIN line    |
#         | p-tap strip (VSS)                            |
#      0  +----------------------------------------------+
#
# In each column the two switches stand one above the other with their
# stripes aligned, left stripe OUT and right stripe AIN, and the inverter's
# two devices stand beside them in the same way, sources left and drains
# right. The N devices face their gates up and
# the P devices down, so every gate meets the channel between the rows:
# SEL joins the N switch to the inverter in met1, and SELB joins the
# inverter's drains to the P switch in met2. Each column's OUT and SEL run
# down in met3 to the bottom edge, and the AIN lines cross every column in
# met2 and meet at the right edge.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set switch_n {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
set switch_p {w 6 l 0.15 nf 1 guard 0 topc 0 botc 1}
set inverter_n {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
set inverter_p {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}

# Columns
# A column's N devices start at its x + 1.0 and + 3.0, and the P devices
# 0.18 to the left, where their stripes line up with the N stripes.
set column_x0 0.5
set column_pitch 4.5
set cell_x1 19.0
set out_lane 0.3
set sel_lane 2.4
set switch_dx 1.0
set inverter_dx 3.0

# Rows
# The inverter N stands 1.58 up, level with the N switch's top, so that
# both gate contacts meet one SEL line.
set n_y 1.3
set inverter_n_y [expr {$n_y + 1.58}]
set p_y 4.6
set well_y0 4.4
set well_y1 12.6
set vdd_strip_y 11.8

# Lines
set ain_n_line [expr {$n_y + 0.5}]
set ain_p_line [expr {$p_y + 5.4}]
set out_n_via [expr {$n_y + 1.8}]
set out_p_via [expr {$p_y + 2.4}]
set sel_line [expr {$n_y + 2.405}]
set selb_line [expr {$p_y + 0.18}]
set selb_n_via [expr {$inverter_n_y + 0.34}]
set selb_p_via [expr {$p_y + 1.0}]
set ain_x [expr {$cell_x1 - 0.5}]

puts "boa_mux: placing devices"
load boa_mux_draw

for {set k 0} {$k < 4} {incr k} {
    set c [expr {$column_x0 + $k * $column_pitch}]
    device nfet_01v8 switch_n$k [expr {$c + $switch_dx}] $n_y {*}$switch_n
    device pfet_01v8 switch_p$k [expr {$c + $switch_dx - 0.18}] $p_y {*}$switch_p
    device nfet_01v8 inverter_n$k [expr {$c + $inverter_dx}] $inverter_n_y {*}$inverter_n
    device pfet_01v8 inverter_p$k [expr {$c + $inverter_dx - 0.18}] $p_y {*}$inverter_p
}

puts "boa_mux: drawing taps and wiring"

# Tie the substrate strip to VSS and the n-well strip to VDD
tap p 0.0 0.0 $cell_x1 0.5
tap n 0.0 $vdd_strip_y $cell_x1 [expr {$vdd_strip_y + 0.5}]
rect nwell -0.2 $well_y0 [expr {$cell_x1 + 0.2}] $well_y1

for {set k 0} {$k < 4} {incr k} {
    set c [expr {$column_x0 + $k * $column_pitch}]
    set switch_left [expr {$c + $switch_dx + 0.145}]
    set switch_right [expr {$c + $switch_dx + 0.585}]
    set inverter_left [expr {$c + $inverter_dx + 0.145}]
    set inverter_right [expr {$c + $inverter_dx + 0.585}]
    set gate_x [expr {$c + $inverter_dx + 0.365}]

    # Run the inverter's sources to the tap strips
    rect m1 [expr {$inverter_left - 0.115}] 0.3 [expr {$inverter_left + 0.115}] [expr {$inverter_n_y + 0.55}]
    rect m1 [expr {$inverter_left - 0.115}] [expr {$p_y + 1.5}] [expr {$inverter_left + 0.115}] [expr {$vdd_strip_y + 0.2}]

    # Join the N switch's gate and the inverter's gates into SEL
    rect m1 [expr {$c + $switch_dx + 0.22}] [expr {$n_y + 2.29}] [expr {$gate_x + 0.145}] [expr {$n_y + 2.52}]
    rect m1 [expr {$gate_x - 0.145}] [expr {$n_y + 2.29}] [expr {$gate_x + 0.145}] [expr {$p_y + 0.295}]

    # Join the inverter's drains and the P switch's gate into SELB
    via1 $inverter_right $selb_n_via
    via1 $inverter_right $selb_p_via
    via1 [expr {$c + $switch_dx + 0.365}] $selb_line
    rect m2 [expr {$inverter_right - 0.16}] [expr {$selb_n_via - 0.16}] [expr {$inverter_right + 0.16}] [expr {$selb_p_via + 0.16}]
    rect m2 [expr {$c + $switch_dx + 0.205}] [expr {$selb_line - 0.16}] [expr {$inverter_right + 0.16}] [expr {$selb_line + 0.16}]

    # Tie both switches' right stripes to the AIN lines
    via1 $switch_right $ain_n_line
    via1 $switch_right $ain_p_line

    # Take both switches' left stripes to the OUT lane
    set lane [expr {$c + $out_lane}]
    foreach y [list $out_n_via $out_p_via] {
        via1 $switch_left $y
        rect m2 [expr {$lane - 0.185}] [expr {$y - 0.16}] [expr {$switch_left + 0.16}] [expr {$y + 0.16}]
        via2 $lane $y
    }
    rect m3 [expr {$lane - 0.2}] 0.05 [expr {$lane + 0.2}] [expr {$out_p_via + 0.2}]

    # Take SEL down its lane
    set lane [expr {$c + $sel_lane}]
    via1 $lane $sel_line
    via2 $lane $sel_line
    rect m3 [expr {$lane - 0.2}] 0.05 [expr {$lane + 0.2}] [expr {$sel_line + 0.2}]
}

# Draw the AIN lines and join them at the right edge
rect m2 [expr {$column_x0 + $switch_dx + 0.425}] [expr {$ain_n_line - 0.16}] [expr {$ain_x + 0.16}] [expr {$ain_n_line + 0.16}]
rect m2 [expr {$column_x0 + $switch_dx + 0.425}] [expr {$ain_p_line - 0.16}] [expr {$ain_x + 0.16}] [expr {$ain_p_line + 0.16}]
rect m2 [expr {$ain_x - 0.16}] [expr {$ain_n_line - 0.16}] [expr {$ain_x + 0.16}] [expr {$ain_p_line + 0.16}]

puts "boa_mux: flattening and labelling"
select clear
flatten boa_mux
load boa_mux

# Label the ports in the schematic's order
port_label VDD 1 m1 [expr {$cell_x1 / 2}] [expr {$vdd_strip_y + 0.25}]
port_label VSS 2 m1 [expr {$cell_x1 / 2}] 0.25
for {set k 0} {$k < 4} {incr k} {
    set c [expr {$column_x0 + $k * $column_pitch}]
    port_label OUT$k [expr {3 + $k}] m3 [expr {$c + $out_lane}] 0.25
}
for {set k 0} {$k < 4} {incr k} {
    set c [expr {$column_x0 + $k * $column_pitch}]
    port_label SEL$k [expr {7 + $k}] m3 [expr {$c + $sel_lane}] 0.25
}
port_label AIN 11 m2 $ain_x [expr {($ain_n_line + $ain_p_line) / 2}]

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_mux: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_mux
gds write boa_mux
puts "boa_mux: wrote boa_mux.mag and boa_mux.gds"
quit -noprompt
