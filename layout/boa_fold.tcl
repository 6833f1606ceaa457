# boa_fold tail and fold mirror layout

# Coordinates are in um. Floorplan, bottom to top, all in one n-well on VDD:
#
#   ring tap
#   lower mirror row    D  B  A  A  B  D    gates below, OUTA
#   tap strip
#   middle row          CA  D T T T T T T D  CB    gates above, PBT and PCAS
#   tap strip
#   upper mirror row    D  A  B  B  A  D    gates above, OUTA
#   ring tap
#
# A and B are the fold's diode side (drain FA) and output side (drain FB),
# each unit two fingers of W25 L5. T is a W8 L4 tail unit, CA and CB the
# cascodes, D a dummy. M2 lines run across the rows, and M3 columns at the
# sides join them: OUTA and FA on the left, FB on the right.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set fold_upper {w 25 l 5 nf 2 guard 0 topc 1 botc 0}
set fold_lower {w 25 l 5 nf 2 guard 0 topc 0 botc 1}
set dummy_upper {w 25 l 5 nf 1 guard 0 topc 1 botc 0}
set dummy_lower {w 25 l 5 nf 1 guard 0 topc 0 botc 1}
set tail_unit {w 8 l 4 nf 1 guard 0 topc 1 botc 0}
set cascode_unit {w 10 l 1 nf 4 guard 0 topc 1 botc 0}

# Mirror rows: fingers 5.29 apart, neighbours sharing their outer contact
# Contact j of a row has its M1 strip centred at mirror_x + 0.325 + 5.29 j.
# The unit in place k has its drain on contact 2 k + 2, and every other
# contact is a source on VDD.
set mirror_x 1.0
set finger 5.29
set mirror_width 53.55
set centre [expr {$mirror_x + $mirror_width / 2.0}]
set upper_order {a b b a}
set lower_order {b a a b}
proc mirror_contact {j} {
    global mirror_x finger
    return [expr {$mirror_x + 0.325 + $finger * $j}]
}

# Middle row: tail fingers 4.29 apart, sharing contacts, and a cascode at each end
set tail_pitch 4.29
set tail_x [expr {$centre - 17.485}]
set cascode_a_x [expr {$tail_x - 7.45}]
set cascode_b_x [expr {2 * $centre - $cascode_a_x - 5.81}]
proc tail_contact {j} {
    global tail_x tail_pitch
    return [expr {$tail_x + 0.325 + $tail_pitch * $j}]
}
proc cascode_contact {x j} {
    return [expr {$x + 0.325 + 1.29 * $j}]
}

# Rows and tap strips
set ring_x0 0.0
set ring_x1 [expr {$mirror_x + $mirror_width + 1.0}]
set ring_y0 0.0
set lower_y 0.8
set strip_lower [expr {$lower_y + 26.0}]
set middle_y [expr {$lower_y + 26.6}]
set strip_upper [expr {$middle_y + 11.2}]
set upper_y [expr {$middle_y + 11.8}]
set ring_y1 [expr {$upper_y + 26.6}]

# Lines along the rows (M2) and columns at the sides (M3)
set fa_lower [expr {$lower_y + 11.0}]
set fb_lower [expr {$lower_y + 14.5}]
set fa_upper [expr {$upper_y + 11.0}]
set fb_upper [expr {$upper_y + 14.5}]
set outa_lower [expr {$lower_y + 0.18}]
set outa_upper [expr {$upper_y + 25.63}]
set cascode_source [expr {$middle_y + 3.0}]
set tail_line [expr {$middle_y + 5.0}]
set cascode_drain [expr {$middle_y + 7.0}]
set pcas_line [expr {$middle_y + 10.63}]
set pbt_line [expr {$middle_y + 8.63}]
set column_outa 0.45
set column_fa 1.25
set column_fb [expr {$ring_x1 - 1.25}]

puts "boa_fold: placing devices"
load boa_fold_draw

# Place the mirror rows, a one-finger dummy at each end
device pfet_01v8 lower_dummy_0 $mirror_x $lower_y {*}$dummy_lower
device pfet_01v8 upper_dummy_0 $mirror_x $upper_y {*}$dummy_upper
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$mirror_x + $finger + 2 * $finger * $k}]
    device pfet_01v8 lower_$k $x $lower_y {*}$fold_lower
    device pfet_01v8 upper_$k $x $upper_y {*}$fold_upper
}
set x [expr {$mirror_x + 9 * $finger}]
device pfet_01v8 lower_dummy_1 $x $lower_y {*}$dummy_lower
device pfet_01v8 upper_dummy_1 $x $upper_y {*}$dummy_upper

# Place the tail units between two dummies, and the cascodes
for {set k 0} {$k < 8} {incr k} {
    device pfet_01v8 tail_$k [expr {$tail_x + $tail_pitch * $k}] $middle_y {*}$tail_unit
}
device pfet_01v8 cascode_a $cascode_a_x $middle_y {*}$cascode_unit
device pfet_01v8 cascode_b $cascode_b_x $middle_y {*}$cascode_unit

puts "boa_fold: drawing taps and wiring"

# Tie the n-well ring and the two strips between rows to VDD
tap_ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1
tap n $ring_x0 $strip_lower $ring_x1 [expr {$strip_lower + 0.5}]
tap n $ring_x0 $strip_upper $ring_x1 [expr {$strip_upper + 0.5}]
rect nwell [expr {$ring_x0 - 0.4}] [expr {$ring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$ring_y1 + 0.4}]

# Run the mirror sources to the tap strips: the lower row up, the upper row down
foreach j {0 1 3 5 7 9 10} {
    set x [mirror_contact $j]
    rect m1 [expr {$x - 0.115}] [expr {$lower_y + 25.4}] [expr {$x + 0.115}] [expr {$strip_lower + 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {$strip_upper + 0.4}] [expr {$x + 0.115}] [expr {$upper_y + 0.4}]
}

# Join each row's gates into OUTA, and take it to M2
set gate_x0 [expr {$mirror_x + $finger + 0.49}]
set gate_x1 [expr {$mirror_x + 8 * $finger + 5.45}]
rect m1 $gate_x0 [expr {$lower_y + 0.065}] $gate_x1 [expr {$lower_y + 0.295}]
rect m1 $gate_x0 [expr {$upper_y + 25.515}] $gate_x1 [expr {$upper_y + 25.745}]
set outa_via [expr {$gate_x0 + 0.8}]
via1 $outa_via $outa_lower
via1 $outa_via $outa_upper
rect m2 [expr {$column_outa - 0.185}] [expr {$outa_lower - 0.16}] $outa_via [expr {$outa_lower + 0.16}]
rect m2 [expr {$column_outa - 0.185}] [expr {$outa_upper - 0.16}] $outa_via [expr {$outa_upper + 0.16}]

# Tie the row dummies' gates to the ring
foreach f {0 9} {
    set x [expr {$mirror_x + 2.97 + $finger * $f}]
    rect m1 [expr {$x - 0.25}] [expr {$ring_y0 + 0.4}] [expr {$x + 0.25}] [expr {$lower_y + 0.2}]
    rect m1 [expr {$x - 0.25}] [expr {$upper_y + 25.6}] [expr {$x + 0.25}] [expr {$ring_y1 - 0.4}]
}

# Connect the drains: A units to FA, B units to FB
foreach row {lower upper} {
    set order [set ${row}_order]
    for {set k 0} {$k < 4} {incr k} {
        set line [set f[lindex $order $k]_$row]
        via1 [mirror_contact [expr {2 * $k + 2}]] $line
    }
}
rect m2 [expr {$column_fa - 0.185}] [expr {$fa_lower - 0.16}] [expr {[mirror_contact 6] + 0.16}] [expr {$fa_lower + 0.16}]
rect m2 [expr {[mirror_contact 2] - 0.16}] [expr {$fb_lower - 0.16}] [expr {$column_fb + 0.185}] [expr {$fb_lower + 0.16}]
rect m2 [expr {$column_fa - 0.185}] [expr {$fa_upper - 0.16}] [expr {[mirror_contact 8] + 0.16}] [expr {$fa_upper + 0.16}]
rect m2 [expr {[mirror_contact 4] - 0.16}] [expr {$fb_upper - 0.16}] [expr {$column_fb + 0.185}] [expr {$fb_upper + 0.16}]

# Run the tail sources down to the lower tap strip, and join its drains into TAIL
foreach j {0 1 3 5 7 8} {
    set x [tail_contact $j]
    rect m1 [expr {$x - 0.115}] [expr {$strip_lower + 0.4}] [expr {$x + 0.115}] [expr {$middle_y + 0.4}]
}
foreach j {2 4 6} {
    via1 [tail_contact $j] $tail_line
}
rect m2 [expr {[tail_contact 2] - 0.16}] [expr {$tail_line - 0.16}] [expr {[tail_contact 6] + 0.16}] [expr {$tail_line + 0.16}]

# Join the tail gates into PBT, and tie the tail dummies' gates to the upper strip
rect m1 [expr {$tail_x + $tail_pitch + 0.49}] [expr {$middle_y + 8.515}] \
    [expr {$tail_x + 6 * $tail_pitch + 4.45}] [expr {$middle_y + 8.745}]
foreach k {0 7} {
    set x [expr {$tail_x + 2.47 + $tail_pitch * $k}]
    rect m1 [expr {$x - 0.25}] [expr {$middle_y + 8.6}] [expr {$x + 0.25}] [expr {$strip_upper + 0.1}]
}

# Connect the cascodes: sources to FA or FB, drains to OUTA or X, gates to PCAS
foreach x [list $cascode_a_x $cascode_b_x] {
    foreach j {0 2 4} {
        via1 [cascode_contact $x $j] $cascode_source
    }
    foreach j {1 3} {
        via1 [cascode_contact $x $j] $cascode_drain
    }
    rect m1 [expr {$x + 0.49}] [expr {$middle_y + 10.515}] [expr {$x + 5.32}] [expr {$middle_y + 10.745}]
    via1 [expr {$x + 2.905}] $pcas_line
}
rect m2 [expr {$column_fa - 0.185}] [expr {$cascode_source - 0.16}] \
    [expr {[cascode_contact $cascode_a_x 4] + 0.16}] [expr {$cascode_source + 0.16}]
rect m2 [expr {$column_outa - 0.185}] [expr {$cascode_drain - 0.16}] \
    [expr {[cascode_contact $cascode_a_x 3] + 0.16}] [expr {$cascode_drain + 0.16}]
rect m2 [expr {[cascode_contact $cascode_b_x 0] - 0.16}] [expr {$cascode_source - 0.16}] \
    [expr {$column_fb + 0.185}] [expr {$cascode_source + 0.16}]
rect m2 [expr {[cascode_contact $cascode_b_x 1] - 0.16}] [expr {$cascode_drain - 0.16}] \
    [expr {$ring_x1 - 0.2}] [expr {$cascode_drain + 0.16}]
rect m2 [expr {$cascode_a_x + 2.745}] [expr {$pcas_line - 0.16}] [expr {$cascode_b_x + 3.065}] [expr {$pcas_line + 0.16}]

# Draw the side columns
foreach {column low high} [list $column_outa $outa_lower $outa_upper $column_fa $fa_lower $fa_upper $column_fb $fb_lower $fb_upper] {
    rect m3 [expr {$column - 0.2}] [expr {$low - 0.2}] [expr {$column + 0.2}] [expr {$high + 0.2}]
}
foreach y [list $outa_lower $cascode_drain $outa_upper] {
    via2 $column_outa $y
}
foreach y [list $fa_lower $cascode_source $fa_upper] {
    via2 $column_fa $y
}
foreach y [list $fb_lower $cascode_source $fb_upper] {
    via2 $column_fb $y
}

puts "boa_fold: flattening and labelling"
select clear
flatten boa_fold
load boa_fold

# Label the ports in the schematic's order
port_label VDD 1 m1 $centre [expr {$ring_y0 + 0.25}]
port_label TAIL 2 m2 $centre $tail_line
port_label OUTA 3 m3 $column_outa $middle_y
port_label X 4 m2 [expr {$ring_x1 - 0.5}] $cascode_drain
port_label PBT 5 m1 $centre $pbt_line
port_label PCAS 6 m2 $centre $pcas_line

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_fold: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_fold
gds write boa_fold
puts "boa_fold: wrote boa_fold.mag and boa_fold.gds"
quit -noprompt
