# boa_drv ADC driver layout

# Floorplan, in um, y up:
#
#   47  +-------------------------------------------+
#       | n-tap strip (VDD)                         |
#       | upper fold row  D A B B A D   cascode A   |
#       | PBT and PCAS gate lines                   |  FB, D and ADC
#       | lower fold row  S B A A B D   cascode B   |  columns (met3)
#       | n-tap strip (VDD)                         |
#   26  +-------------------------------------------+
#       | substrate strip (VSS)                     |
#       |                   AIN and ADC gate lines  |
#       | tail row T N T T  pair row D A B B A D    |
#       | substrate strip (VSS)                     |
#       | upper mirror row  D d o D                 |
#       | lower mirror row  D o d D                 |
#       | substrate strip (VSS)                     |
#    0  +-------------------------------------------+
#     NB and FA columns (met3) on the left
#
# A and B are the fold sources of sides A (drain FA) and B (drain FB), S the
# bias source, T a tail unit, N the tail's diode, d the mirror's diode
# units, o its output units and D a dummy. Each row's drains meet met2
# lines across the row, its sources run to the tap strip beside it, and its
# gates join in met1 on the other side. The met3 columns join the rows'
# lines. The compensation MIM lies over the NMOS rows with its bottom plate
# on VSS, and its top plate leaves over the upper edge for the ADC column.
source [file join [file dirname [info script]] paint.tcl]

# Unit sizes
set fold_upper {w 8 l 4 nf 1 guard 0 topc 0 botc 1}
set fold_lower {w 8 l 4 nf 1 guard 0 topc 1 botc 0}
set cascode_upper {w 5 l 1 nf 4 guard 0 topc 0 botc 1}
set cascode_lower {w 5 l 1 nf 4 guard 0 topc 1 botc 0}
set tail_unit {w 16 l 2 nf 1 guard 0 topc 1 botc 0}
set pair_unit {w 10 l 0.5 nf 1 guard 0 topc 1 botc 0}
set mirror_upper {w 2 l 6 nf 1 guard 0 topc 0 botc 1}
set mirror_lower {w 2 l 6 nf 1 guard 0 topc 1 botc 0}
set compensation_unit {w 22 l 22}

# Unit orders
# Both fold rows and both mirror rows hold two units of each side in
# mirrored order, so each side's centroid is the middle of its group. The
# pair row is ABBA between dummies.
set upper_order {dummy a b b a dummy}
set lower_order {bias b a a b dummy}
set tail_order {tail diode tail tail}
set pair_order {dummy a b b a dummy}
set mirror_upper_order {dummy diode output dummy}
set mirror_lower_order {dummy output diode dummy}

# Columns
set fold_x 3.0
set fold_pitch 5.3
set cascode_x 35.3
set tail_x 3.0
set tail_pitch 3.3
set pair_x 17.5
set pair_pitch 1.8
set mirror_x 3.0
set mirror_pitch 7.2
set column_nb 0.6
set column_fa 1.6
set column_fb 42.2
set column_d 43.2
set column_adc 44.2

# Rows and tap strips
set strip_bottom 0.0
set mirror_lower_y 1.0
set mirror_upper_y 4.0
set strip_middle 7.0
set row_y 8.0
set strip_top 25.2
set well_y0 26.4
set strip_lower 26.8
set lower_y 27.6
set upper_y 37.0
set strip_upper 46.0
set well_y1 46.9
set nmos_x1 31.6
set well_x0 2.2
set well_x1 41.6

# Lines along the rows (met2)
set mirror_lower_adc 1.6
set mirror_lower_d 2.6
set mirror_upper_d 4.9
set mirror_upper_adc 6.0
set tail_line 9.0
set fa_line 11.0
set fb_line 13.0
set ain_line 19.1
set adc_line 19.9
set lower_fa [expr {$lower_y + 1.5}]
set lower_nb [expr {$lower_y + 3.0}]
set lower_fb [expr {$lower_y + 5.0}]
set lower_adc [expr {$lower_y + 7.0}]
set upper_d [expr {$upper_y + 1.5}]
set upper_fa [expr {$upper_y + 3.0}]
set upper_fb [expr {$upper_y + 6.5}]

# Compensation MIM and the top plate's path to the ADC column
set mim_x 4.0
set mim_y 2.0
set plate_x 15.0
set plate_line 25.2

# Stripe centres: left and right of a unit, finger j of a cascode, a pair unit's gate
proc fold_stripe {k side} {
    global fold_x fold_pitch
    return [expr {$fold_x + $fold_pitch * $k + ($side eq "left" ? 0.325 : 4.615)}]
}
proc tail_stripe {k side} {
    global tail_x tail_pitch
    return [expr {$tail_x + $tail_pitch * $k + ($side eq "left" ? 0.145 : 2.435)}]
}
proc pair_stripe {k side} {
    global pair_x pair_pitch
    return [expr {$pair_x + $pair_pitch * $k + ($side eq "left" ? 0.145 : 0.935)}]
}
proc pair_gate {k} {
    global pair_x pair_pitch
    return [expr {$pair_x + $pair_pitch * $k + 0.54}]
}
proc mirror_stripe {k side} {
    global mirror_x mirror_pitch
    return [expr {$mirror_x + $mirror_pitch * $k + ($side eq "left" ? 0.145 : 6.435)}]
}
proc cascode_stripe {j} {
    global cascode_x
    return [expr {$cascode_x + 0.325 + 1.29 * $j}]
}

# Draw a met2 line between two x at one y
proc line {x0 x1 y} {
    rect m2 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
}

# Draw a met3 column between two y, with a via onto each line it meets
proc column {x lines} {
    set low [tcl::mathfunc::min {*}$lines]
    set high [tcl::mathfunc::max {*}$lines]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $lines {
        via2 $x $y
    }
}

puts "boa_drv: placing devices"
load boa_drv_draw

for {set k 0} {$k < 6} {incr k} {
    set x [expr {$fold_x + $fold_pitch * $k}]
    device pfet_01v8 upper_$k $x $upper_y {*}$fold_upper
    device pfet_01v8 lower_$k $x $lower_y {*}$fold_lower
}
device pfet_01v8 cascode_a $cascode_x $upper_y {*}$cascode_upper
device pfet_01v8 cascode_b $cascode_x [expr {$lower_y + 3.0}] {*}$cascode_lower
for {set k 0} {$k < 4} {incr k} {
    device nfet_01v8 tail_$k [expr {$tail_x + $tail_pitch * $k}] $row_y {*}$tail_unit
}
for {set k 0} {$k < 6} {incr k} {
    device nfet_01v8_lvt pair_$k [expr {$pair_x + $pair_pitch * $k}] $row_y {*}$pair_unit
}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$mirror_x + $mirror_pitch * $k}]
    device nfet_01v8 mirror_upper_$k $x $mirror_upper_y {*}$mirror_upper
    device nfet_01v8 mirror_lower_$k $x $mirror_lower_y {*}$mirror_lower
}

puts "boa_drv: drawing the PMOS rows"

# Tie the n-well's two strips to VDD, joined in met1 on the left
tap n $well_x0 $strip_lower $well_x1 [expr {$strip_lower + 0.5}]
tap n $well_x0 $strip_upper $well_x1 [expr {$strip_upper + 0.5}]
rect m1 $well_x0 $strip_lower [expr {$well_x0 + 0.5}] [expr {$strip_upper + 0.5}]
rect nwell [expr {$well_x0 - 0.2}] $well_y0 [expr {$well_x1 + 0.2}] $well_y1

# Run each fold row's sources to its strip, and tie its dummies whole to VDD
# The upper row's stripes rise to the upper strip and the lower row's fall
# to the lower strip. A dummy's gate meets its source beside the gate line.
foreach row {upper lower} y0 [list [expr {$upper_y + 8.4}] [expr {$strip_lower + 0.4}]] \
        y1 [list [expr {$strip_upper + 0.1}] [expr {$lower_y + 0.4}]] \
        gate0 [list [expr {$upper_y + 0.065}] [expr {$lower_y + 8.2}]] \
        gate1 [list [expr {$upper_y + 0.6}] [expr {$lower_y + 8.745}]] {
    set order [set ${row}_order]
    for {set k 0} {$k < 6} {incr k} {
        set sides [expr {[lindex $order $k] eq "dummy" ? {left right} : {left}}]
        foreach side $sides {
            set x [fold_stripe $k $side]
            rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        }
        if {[lindex $order $k] eq "dummy"} {
            set x [expr {$fold_x + $fold_pitch * $k}]
            rect m1 [expr {$x + 0.21}] $gate0 [expr {$x + 0.6}] $gate1
        }
    }
}

# Join the fold gates and the bias source's gate into PBT
set pbt_x [expr {$fold_x + $fold_pitch + 0.7}]
rect m1 [expr {$fold_x + $fold_pitch + 0.49}] [expr {$upper_y + 0.065}] \
    [expr {$fold_x + 4 * $fold_pitch + 4.45}] [expr {$upper_y + 0.295}]
rect m1 [expr {$fold_x + 0.49}] [expr {$lower_y + 8.515}] \
    [expr {$fold_x + 4 * $fold_pitch + 4.45}] [expr {$lower_y + 8.745}]
rect m1 [expr {$pbt_x - 0.15}] [expr {$lower_y + 8.515}] [expr {$pbt_x + 0.15}] [expr {$upper_y + 0.295}]

# Join both cascodes' gates into PCAS
set pcas_x [expr {$cascode_x + 2.7}]
rect m1 [expr {$cascode_x + 0.49}] [expr {$upper_y + 0.065}] [expr {$cascode_x + 5.32}] [expr {$upper_y + 0.295}]
rect m1 [expr {$cascode_x + 0.49}] [expr {$lower_y + 8.515}] [expr {$cascode_x + 5.32}] [expr {$lower_y + 8.745}]
rect m1 [expr {$pcas_x - 0.15}] [expr {$lower_y + 8.515}] [expr {$pcas_x + 0.15}] [expr {$upper_y + 0.295}]

# Connect the fold drains to FA or FB, and the bias source's drain to NB
foreach row {upper lower} {
    set order [set ${row}_order]
    for {set k 0} {$k < 6} {incr k} {
        set unit [lindex $order $k]
        if {$unit eq "a"} {
            via1 [fold_stripe $k right] [set ${row}_fa]
        } elseif {$unit eq "b"} {
            via1 [fold_stripe $k right] [set ${row}_fb]
        } elseif {$unit eq "bias"} {
            via1 [fold_stripe $k right] $lower_nb
        }
    }
}

# Connect the cascodes: sources to FA or FB, drains to D or ADC
foreach j {0 2 4} {
    via1 [cascode_stripe $j] $upper_fa
    via1 [cascode_stripe $j] $lower_fb
}
foreach j {1 3} {
    via1 [cascode_stripe $j] $upper_d
    via1 [cascode_stripe $j] $lower_adc
}

# Draw the PMOS rows' lines
line $column_fa [cascode_stripe 4] $upper_fa
line [fold_stripe 2 right] $column_fb $upper_fb
line [cascode_stripe 1] $column_d $upper_d
line $column_fa [fold_stripe 3 right] $lower_fa
line $column_nb [fold_stripe 0 right] $lower_nb
line [fold_stripe 1 right] $column_fb $lower_fb
line [cascode_stripe 1] $column_adc $lower_adc

puts "boa_drv: drawing the NMOS rows"

# Tie the three substrate strips to VSS, joined in met1 on the right
tap p $well_x0 $strip_bottom $nmos_x1 [expr {$strip_bottom + 0.5}]
tap p $well_x0 $strip_middle $nmos_x1 [expr {$strip_middle + 0.5}]
tap p $well_x0 $strip_top $nmos_x1 [expr {$strip_top + 0.5}]
rect m1 [expr {$nmos_x1 - 0.5}] $strip_bottom $nmos_x1 [expr {$strip_top + 0.5}]

# Run the tail row's sources down to the middle strip
for {set k 0} {$k < 4} {incr k} {
    set x [tail_stripe $k left]
    rect m1 [expr {$x - 0.115}] [expr {$strip_middle + 0.4}] [expr {$x + 0.115}] [expr {$row_y + 0.2}]
}

# Join the tail gates into NB, and take NB to its column
rect m1 [expr {$column_nb - 0.2}] [expr {$row_y + 16.29}] \
    [expr {$tail_x + 3 * $tail_pitch + 2.27}] [expr {$row_y + 16.52}]
via1 $column_nb [expr {$row_y + 16.405}]

# Connect the tail drains to TAIL and the diode's drain to its gate
for {set k 0} {$k < 4} {incr k} {
    set x [tail_stripe $k right]
    if {[lindex $tail_order $k] eq "tail"} {
        via1 $x $tail_line
    } else {
        rect m1 [expr {$x - 0.335}] [expr {$row_y + 16.0}] [expr {$x + 0.115}] [expr {$row_y + 16.52}]
    }
}

# Connect the pair's sources to TAIL
for {set k 1} {$k < 5} {incr k} {
    via1 [pair_stripe $k left] $tail_line
}
line [tail_stripe 0 right] [pair_stripe 4 left] $tail_line

# Connect the pair: drains to FA or FB, gates up to AIN or ADC
for {set k 1} {$k < 5} {incr k} {
    set x [pair_gate $k]
    if {[lindex $pair_order $k] eq "a"} {
        via1 [pair_stripe $k right] $fa_line
        set gate $ain_line
    } else {
        via1 [pair_stripe $k right] $fb_line
        set gate $adc_line
    }
    rect m1 [expr {$x - 0.115}] [expr {$row_y + 10.4}] [expr {$x + 0.115}] $gate
    via1 $x $gate
}
line $column_fa [pair_stripe 4 right] $fa_line
line [pair_stripe 2 right] $column_fb $fb_line
line 0.2 [pair_gate 4] $ain_line
line [pair_gate 2] $column_adc $adc_line

# Tie the pair's dummies to the middle strip
foreach k {0 5} {
    set x [expr {$pair_x + $pair_pitch * $k}]
    foreach side {left right} {
        set stripe [pair_stripe $k $side]
        rect m1 [expr {$stripe - 0.115}] [expr {$strip_middle + 0.4}] [expr {$stripe + 0.115}] [expr {$row_y + 0.2}]
    }
    rect m1 [expr {$x + 0.03}] [expr {$row_y + 10.0}] [expr {$x + 0.45}] [expr {$row_y + 10.52}]
}

# Join the mirror gates of both rows into D
set x0 [expr {$mirror_x + $mirror_pitch + 0.31}]
set x1 [expr {$mirror_x + 2 * $mirror_pitch + 6.27}]
rect m1 $x0 [expr {$mirror_upper_y + 0.05}] $x1 [expr {$mirror_upper_y + 0.28}]
rect m1 $x0 [expr {$mirror_lower_y + 2.29}] $x1 [expr {$mirror_lower_y + 2.52}]
set x [expr {$mirror_x + 2 * $mirror_pitch - 1.0}]
rect m1 [expr {$x - 0.15}] [expr {$mirror_lower_y + 2.29}] [expr {$x + 0.15}] [expr {$mirror_upper_y + 0.28}]

# Wire each mirror row: sources to its strip, dummies whole to VSS,
# drains to D or ADC, and each diode unit's drain to its gate
# The upper row's stripes rise to the middle strip and the lower row's fall
# to the bottom strip. Gate meets stripe beside the gate line.
foreach row {upper lower} y0 [list [expr {$mirror_upper_y + 2.3}] [expr {$strip_bottom + 0.4}]] \
        y1 [list [expr {$strip_middle + 0.1}] [expr {$mirror_lower_y + 0.2}]] \
        gate0 [list [expr {$mirror_upper_y + 0.05}] [expr {$mirror_lower_y + 2.0}]] \
        gate1 [list [expr {$mirror_upper_y + 0.6}] [expr {$mirror_lower_y + 2.52}]] {
    set order [set mirror_${row}_order]
    for {set k 0} {$k < 4} {incr k} {
        set unit [lindex $order $k]
        set left [mirror_stripe $k left]
        set right [mirror_stripe $k right]
        rect m1 [expr {$left - 0.115}] $y0 [expr {$left + 0.115}] $y1
        if {$unit eq "dummy"} {
            rect m1 [expr {$right - 0.115}] $y0 [expr {$right + 0.115}] $y1
            rect m1 [expr {$left - 0.115}] $gate0 [expr {$left + 0.305}] $gate1
        } elseif {$unit eq "diode"} {
            via1 $right [set mirror_${row}_d]
            line $right $column_d [set mirror_${row}_d]
            rect m1 [expr {$right - 0.435}] $gate0 [expr {$right + 0.115}] $gate1
        } else {
            via1 $right [set mirror_${row}_adc]
            line $right $column_adc [set mirror_${row}_adc]
        }
    }
}

puts "boa_drv: drawing the columns and the compensation capacitor"

# Join the rows' lines in the met3 columns
column $column_nb [list [expr {$row_y + 16.405}] $lower_nb]
column $column_fa [list $fa_line $lower_fa $upper_fa]
column $column_fb [list $fb_line $lower_fb $upper_fb]
column $column_d [list $mirror_lower_d $mirror_upper_d $upper_d]
column $column_adc [list $mirror_lower_adc $mirror_upper_adc $adc_line $lower_adc]

# Place the MIM over the NMOS rows and drop its bottom plate onto the middle strip
# The via stands beside the capacitor's top plate, where via2 may meet the plate.
device cap_mim_m3_1 compensation $mim_x $mim_y {*}$compensation_unit
via1 [expr {$mim_x + 22.9}] [expr {$strip_middle + 0.25}]
via2 [expr {$mim_x + 22.9}] [expr {$strip_middle + 0.25}]

# Take the top plate over the upper edge to the ADC column
# The plate leaves upward, because the MIM's bottom-plate strip runs down its right side.
rect m4 [expr {$plate_x - 0.2}] [expr {$mim_y + 21.5}] [expr {$plate_x + 0.2}] [expr {$plate_line + 0.2}]
rect m4 [expr {$plate_x - 0.2}] [expr {$plate_line - 0.2}] [expr {$column_adc + 0.2}] [expr {$plate_line + 0.2}]
via3 $column_adc $plate_line
rect m3 [expr {$column_adc - 0.2}] [expr {$mirror_lower_adc - 0.2}] [expr {$column_adc + 0.2}] [expr {$plate_line + 0.2}]

puts "boa_drv: flattening and labelling"
select clear
flatten boa_drv
load boa_drv

# Label the ports in the schematic's order
port_label VDD 1 m1 [expr {($well_x0 + $well_x1) / 2}] [expr {$strip_upper + 0.25}]
port_label VSS 2 m1 [expr {($well_x0 + $nmos_x1) / 2}] [expr {$strip_bottom + 0.25}]
port_label AIN 3 m2 0.3 $ain_line
port_label ADC 4 m3 $column_adc [expr {($adc_line + $lower_adc) / 2}]
port_label PBT 5 m1 $pbt_x [expr {($lower_y + 8.745 + $upper_y) / 2}]
port_label PCAS 6 m1 $pcas_x [expr {($lower_y + 8.745 + $upper_y) / 2}]

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_drv: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_drv
gds write boa_drv
puts "boa_drv: wrote boa_drv.mag and boa_drv.gds"
quit -noprompt
