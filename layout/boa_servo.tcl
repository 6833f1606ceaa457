# boa_servo X servo and Y servo layout

# Floorplan, coordinates in um:
#
#   y 98 +---------------+-----+-----------------------------------+
#        | actuator and  |     |                                   |
#        | replica, five |     |                                   |
#        | rows          |     |                                   |
#     40 |---------------|  r  |-----------------------------------|
#        | X PMOS        |  i  | Y PMOS: src 1-4, loads, src 5-8   |
#        |               |  s  | Y pair and Y tail stack           |
#        | X pair        |  e  | Y NMOS: snk 8-5, mirrors, snk 4-1 |
#        | X mirror      |  r  | ISRV diodes and X tails           |
#      0 +---------------+-----+-----------------------------------+
#        x 0            46    55                                193
#
# The MIM array covers the whole cell in three rows of six 30x30 units: gate
# units in rows 0 (y 2.6) and 1 (y 33.8), whose first slot stays empty for
# the gate's via stack, and TRIM units in row 2 (y 65.8). The gate bus runs
# on met4 along the bottom edge and the TRIM bus along the top edge.
# Every device lies under the array and is wired in li, met1 and met2. A row
# of units has its met2 source and drain tracks below it and its gate tracks
# above it, and met1 risers between the two columns join the rows' tracks.
source [file join [file dirname [info script]] paint.tcl]

# Unit geometry
# Every unit is placed by the left edge of its diffusion and the foot of its
# poly, so that NMOS and PMOS units share the offsets below.
set units [dict create]
proc unit {type name x y w l} {
    global units
    set shift [expr {[string match p* $type] ? -0.18 : 0.0}]
    device $type $name [expr {$x + $shift}] [expr {$y + $shift}] w $w l $l nf 1 guard 0 topc 1 botc 0
    dict set units $name [list $x $y $w $l [expr {[string match p* $type] ? 0.45 : 0.405}]]
}
proc geometry {name} {global units; return [dict get $units $name]}
proc left {name} {lassign [geometry $name] x; return [expr {$x + 0.145}]}
proc right {name} {lassign [geometry $name] x y w l; return [expr {$x + $l + 0.435}]}
proc bar {name} {lassign [geometry $name] x y w l b; return [expr {$y + $w + $b}]}
proc middle {name} {lassign [geometry $name] x y w l; return [expr {$x + 0.29 + $l / 2.0}]}

# Drop a strip onto a met2 track below the unit
proc drop {name side track} {
    lassign [geometry $name] x y
    set strip [$side $name]
    rect m1 [expr {$strip - 0.115}] [expr {$track - 0.16}] [expr {$strip + 0.115}] [expr {$y + 0.3}]
    via1 $strip $track
}

# Tie a strip to the tap strip below the unit
proc tie {name side tap} {
    lassign [geometry $name] x y
    set strip [$side $name]
    rect m1 [expr {$strip - 0.115}] $tap [expr {$strip + 0.115}] [expr {$y + 0.3}]
}

# Raise the gate bar onto a met2 track above the unit
proc raise {name track} {
    set gate [middle $name]
    rect m1 [expr {$gate - 0.15}] [expr {[bar $name] - 0.1}] [expr {$gate + 0.15}] [expr {$track + 0.16}]
    via1 $gate $track
}

# Tie the left strip to the gate bar
proc diode {name} {
    lassign [geometry $name] x y w l b
    rect m1 [expr {$x + 0.03}] [expr {$y + $w - 0.1}] [expr {$x + 0.45}] [expr {$y + $w + $b + 0.115}]
}

# Join the gate bars of two neighbours
proc join_gates {a b} {
    lassign [geometry $a] xa ya wa la
    lassign [geometry $b] xb
    set y [bar $a]
    rect m1 [expr {$xa + $la + 0.2}] [expr {$y - 0.115}] [expr {$xb + 0.4}] [expr {$y + 0.115}]
}

# Join a unit's right strip to its neighbour's left strip in a series stack
proc chain {a b} {
    lassign [geometry $a] x y w
    set y [expr {$y + 0.13 + $w / 2.0}]
    rect m1 [expr {[right $a] - 0.115}] [expr {$y - 0.15}] [expr {[left $b] + 0.115}] [expr {$y + 0.15}]
}

proc track {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}

# Draw a met1 riser with a via onto each track that it joins
proc riser {x args} {
    set ys [lsort -real $args]
    rect m1 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.16}]
    foreach y $ys {via1 $x $y}
}

# Columns and risers
set left_x 2.0
set right_x 55.5
set edge_x 191.3
set riser_xd_x 46.5
set riser_xd_ref 47.2
set riser_xm 47.9
set riser_gate 48.6
set riser_xtail 50.6
set riser_isrv 51.3
set riser_ymirror 52.0
set riser_yd_a 52.7
set riser_yd_b 53.4
set riser_trim 54.1

# Rows: tap strip centre, track heights and the foot of each row's units
set vss_tap 0.65
set xm_y 2.9
set xm_tracks {gate 1.5 xm 2.2}
set xn_tap 6.15
set xn_y 9.1
set xn_tracks {xtail 7.0 xd_x 7.7 xd_ref 8.4 XSENSE 18.3 XREF 19.0}
set bias_y 2.2
set bias_tracks {xtail 1.5 ISRV 13.4}
set yn_tap 14.35
set yn_y 16.6
set yn_tracks {TRIM 15.2 ysnk_4 15.9 ymirror 18.8}
set pair_tap 19.75
set pair_y 24.1
set pair_tracks {ytail 20.6 ys_a 21.3 ys_b 22.0 yd_a 22.7 yd_b 23.4 VREF 29.2 OUT 29.9 ISRV 30.6}
set vdd_tap 31.85
set xp_y 34.1
set xp_tracks {gate 32.7 xm 33.4 xd_x 37.3 xd_ref 38.0 gate_top 38.7}
set yp_y 34.8
set yp_tracks {ymirror 32.7 ysrc_4 33.4 TRIM 34.1 yd_a 37.0 yd_b 37.7}
set actuator_y 40.25
set actuator_pitch 9.75
set gate_spine 12.0

puts "boa_servo: drawing the X servo"
load boa_servo_tree

# X mirror: the copy's diode and the sink to the actuator gate
unit nfet_01v8 x_mirror $left_x $xm_y 2 8
unit nfet_01v8 x_snk [expr {$left_x + 9.58}] $xm_y 2 8
diode x_mirror
join_gates x_mirror x_snk
drop x_mirror left [dict get $xm_tracks xm]
drop x_snk left [dict get $xm_tracks gate]
foreach name {x_mirror x_snk} {tie $name right $vss_tap}
track [dict get $xm_tracks xm] [left x_mirror] $riser_xm
track [dict get $xm_tracks gate] [left x_snk] $riser_gate

# X pair between two dummies
set order {dummy in_x in_ref dummy}
for {set k 0} {$k < 4} {incr k} {
    set name x_pair_$k
    unit nfet_01v8_lvt $name [expr {$left_x + 5.58 * $k}] $xn_y 8 4
    if {[lindex $order $k] eq "dummy"} {
        diode $name
        tie $name left $xn_tap
        tie $name right $xn_tap
    }
}
drop x_pair_1 left [dict get $xn_tracks xd_x]
drop x_pair_2 left [dict get $xn_tracks xd_ref]
drop x_pair_1 right [dict get $xn_tracks xtail]
drop x_pair_2 right [dict get $xn_tracks xtail]
raise x_pair_1 [dict get $xn_tracks XSENSE]
raise x_pair_2 [dict get $xn_tracks XREF]
track [dict get $xn_tracks xtail] [right x_pair_1] $riser_xtail
track [dict get $xn_tracks xd_x] [left x_pair_1] $riser_xd_x
track [dict get $xn_tracks xd_ref] [left x_pair_2] $riser_xd_ref
track [dict get $xn_tracks XSENSE] 0.3 [middle x_pair_1]
track [dict get $xn_tracks XREF] 0.3 [middle x_pair_2]

# Substrate taps of the X servo, joined at the left edge
tap p 0.6 [expr {$xn_tap - 0.25}] 25.0 [expr {$xn_tap + 0.25}]
rect m1 0.6 [expr {$vss_tap - 0.25}] 0.9 [expr {$xn_tap + 0.25}]

# X PMOS in ABBA order by side: load_x, load_ref, copy, src
set names {x_load_x x_load_ref x_copy x_src}
for {set k 0} {$k < 4} {incr k} {
    unit pfet_01v8 [lindex $names $k] [expr {$left_x + 9.58 * $k}] $xp_y 2 8
    tie [lindex $names $k] right $vdd_tap
}
diode x_load_x
diode x_load_ref
join_gates x_load_ref x_copy
drop x_copy left [dict get $xp_tracks xm]
drop x_src left [dict get $xp_tracks gate]
raise x_load_x [dict get $xp_tracks xd_x]
raise x_src [dict get $xp_tracks xd_x]
raise x_load_ref [dict get $xp_tracks xd_ref]
track [dict get $xp_tracks gate] [left x_src] $riser_gate
track [dict get $xp_tracks xm] [left x_copy] $riser_xm
track [dict get $xp_tracks xd_x] [middle x_load_x] $riser_xd_x
track [dict get $xp_tracks xd_ref] [middle x_load_ref] $riser_xd_ref
track [dict get $xp_tracks gate_top] $gate_spine $riser_gate

# Join the X servo's rows
riser $riser_xd_x [dict get $xn_tracks xd_x] [dict get $xp_tracks xd_x]
riser $riser_xd_ref [dict get $xn_tracks xd_ref] [dict get $xp_tracks xd_ref]
riser $riser_xm [dict get $xm_tracks xm] [dict get $xp_tracks xm]
riser $riser_gate [dict get $xm_tracks gate] [dict get $xp_tracks gate] [dict get $xp_tracks gate_top]

puts "boa_servo: drawing the actuator and its replica"

# Actuator rows, replica in the middle
# Each row is the X-side device on the left and the VDD-side device on the
# right, in series, with one gate bar across both.
set rows {act1 act2 rep act3 act4}
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$actuator_y + $k * $actuator_pitch}]
    set row [lindex $rows $k]
    unit pfet_01v8 ${row}_x $left_x $y 8 20
    unit pfet_01v8 ${row}_vdd [expr {$left_x + 21.58}] $y 8 20
    chain ${row}_x ${row}_vdd
    join_gates ${row}_x ${row}_vdd
    tap n 1.8 [expr {$y - 0.85}] 45.2 [expr {$y - 0.35}]
    tie ${row}_vdd right [expr {$y - 0.6}]
    if {$row eq "rep"} {
        diode ${row}_x
        set pact_y [bar ${row}_x]
        via1 40.0 $pact_y
    } else {
        rect m1 1.0 [expr {$y + 3.9}] [expr {[left ${row}_x] + 0.115}] [expr {$y + 4.3}]
        via1 $gate_spine [bar ${row}_x]
        set top_gate [bar ${row}_x]
    }
}
tap n 1.8 [expr {$vdd_tap - 0.25}] 45.2 [expr {$vdd_tap + 0.25}]
set top_tap [expr {$actuator_y + 5 * $actuator_pitch - 0.6}]
tap n 1.8 [expr {$top_tap - 0.25}] 45.2 [expr {$top_tap + 0.25}]
rect m1 44.9 [expr {$vdd_tap - 0.25}] 45.2 [expr {$top_tap + 0.25}]
rect nwell 1.6 [expr {$vdd_tap - 0.45}] 45.4 [expr {$top_tap + 0.45}]

# Draw the X line on the left edge and the gate spine over the rows
set top_edge 98.1
rect m1 1.0 [expr {$actuator_y + 3.9}] 1.3 [expr {$top_edge - 0.2}]
rect m2 [expr {$gate_spine - 0.16}] [dict get $xp_tracks gate_top] [expr {$gate_spine + 0.16}] $top_gate

puts "boa_servo: drawing the bias mirrors and the Y servo"

# ISRV diodes with the X tails at their centroid
set order {ref ref tail ref tail ref ref}
set x $right_x
set refs {}
set tails {}
for {set k 0} {$k < 7} {incr k} {
    set name bias_$k
    if {[lindex $order $k] eq "ref"} {
        unit nfet_01v8 $name $x $bias_y 10 4
        diode $name
        lappend refs $name
        set x [expr {$x + 5.58}]
    } else {
        unit nfet_01v8 $name $x $bias_y 2 12
        drop $name left [dict get $bias_tracks xtail]
        lappend tails $name
        set x [expr {$x + 13.58}]
    }
    tie $name right $vss_tap
    raise $name [dict get $bias_tracks ISRV]
}
join_gates bias_0 bias_1
join_gates bias_5 bias_6
track [dict get $bias_tracks xtail] $riser_xtail [left bias_4]
track [dict get $bias_tracks ISRV] $riser_isrv $edge_x

# Y NMOS: sink stack halves around the two mirror diodes, one gate bar
set order {snk8 snk7 snk6 snk5 mirror1 mirror2 snk4 snk3 snk2 snk1}
for {set k 0} {$k < 10} {incr k} {
    set name y_[lindex $order $k]
    unit nfet_01v8 $name [expr {$right_x + 9.58 * $k}] $yn_y 1 8
    if {$k > 0} {join_gates y_[lindex $order [expr {$k - 1}]] $name}
}
foreach {a b} {snk8 snk7 snk7 snk6 snk6 snk5 snk4 snk3 snk3 snk2 snk2 snk1} {chain y_$a y_$b}
foreach name {y_mirror1 y_mirror2} {
    diode $name
    tie $name right $yn_tap
}
tie y_snk1 right $yn_tap
drop y_snk8 left [dict get $yn_tracks TRIM]
drop y_snk5 right [dict get $yn_tracks ysnk_4]
drop y_snk4 left [dict get $yn_tracks ysnk_4]
raise y_mirror1 [dict get $yn_tracks ymirror]
track [dict get $yn_tracks TRIM] $riser_trim [left y_snk8]
track [dict get $yn_tracks ysnk_4] [right y_snk5] [left y_snk4]
track [dict get $yn_tracks ymirror] $riser_ymirror [middle y_mirror1]

# Y pair: inputs (i) over diode levels (d), common-centroid about a dummy
# Each class of three units has its centroid at the middle dummy.
set order {dummy ia da ib db ib db dummy ia da da db ia ib dummy}
set first [dict create]
set last [dict create]
for {set k 0} {$k < 15} {incr k} {
    set kind [lindex $order $k]
    set name y_pair_$k
    unit nfet_01v8_lvt $name [expr {$right_x + 2.58 * $k}] $pair_y 4 1
    if {![dict exists $first $kind]} {dict set first $kind $name}
    dict set last $kind $name
    switch $kind {
        dummy {
            diode $name
            tie $name left $pair_tap
            tie $name right $pair_tap
        }
        ia {
            drop $name left [dict get $pair_tracks yd_a]
            drop $name right [dict get $pair_tracks ys_a]
            raise $name [dict get $pair_tracks VREF]
        }
        ib {
            drop $name left [dict get $pair_tracks yd_b]
            drop $name right [dict get $pair_tracks ys_b]
            raise $name [dict get $pair_tracks OUT]
        }
        da {
            diode $name
            drop $name left [dict get $pair_tracks ys_a]
            drop $name right [dict get $pair_tracks ytail]
        }
        db {
            diode $name
            drop $name left [dict get $pair_tracks ys_b]
            drop $name right [dict get $pair_tracks ytail]
        }
    }
}
track [dict get $pair_tracks ys_a] [left y_pair_0] [right y_pair_14]
track [dict get $pair_tracks ys_b] [left y_pair_0] [right y_pair_14]
track [dict get $pair_tracks yd_a] $riser_yd_a [left [dict get $last ia]]
track [dict get $pair_tracks yd_b] $riser_yd_b [left [dict get $last ib]]
track [dict get $pair_tracks VREF] [middle [dict get $first ia]] $edge_x
track [dict get $pair_tracks OUT] [middle [dict get $first ib]] $edge_x

# Y tail: four L20 units in series beside the pair, from ytail down to VSS
set x [expr {$right_x + 2.58 * 15 + 1.0}]
set order {tail4 tail3 tail2 tail1}
for {set k 0} {$k < 4} {incr k} {
    unit nfet_01v8 y_[lindex $order $k] [expr {$x + 21.58 * $k}] $pair_y 1 20
    if {$k > 0} {
        chain y_[lindex $order [expr {$k - 1}]] y_[lindex $order $k]
        join_gates y_[lindex $order [expr {$k - 1}]] y_[lindex $order $k]
    }
}
drop y_tail4 left [dict get $pair_tracks ytail]
tie y_tail1 right $pair_tap
raise y_tail4 [dict get $pair_tracks ISRV]
track [dict get $pair_tracks ytail] [right [dict get $first da]] [left y_tail4]
track [dict get $pair_tracks ISRV] $riser_isrv [middle y_tail4]

# Y PMOS: source stack halves around the loads, each copy beside the loads
set order {src1 src2 src3 src4 copy1 load_a1 load_b1 load_b2 load_a2 copy2 src5 src6 src7 src8}
for {set k 0} {$k < 14} {incr k} {
    unit pfet_01v8 y_[lindex $order $k] [expr {$right_x + 9.58 * $k}] $yp_y 1 8
}
foreach {a b} {src1 src2 src2 src3 src3 src4 src5 src6 src6 src7 src7 src8} {
    chain y_$a y_$b
    join_gates y_$a y_$b
}
join_gates y_load_b1 y_load_b2
foreach name {load_a1 load_b1 load_b2 load_a2} {diode y_$name}
foreach name {src1 copy1 load_a1 load_b1 load_b2 load_a2 copy2} {
    tie y_$name [expr {$name eq "src1" ? "left" : "right"}] $vdd_tap
}
drop y_copy1 left [dict get $yp_tracks ymirror]
drop y_copy2 left [dict get $yp_tracks ymirror]
drop y_src4 right [dict get $yp_tracks ysrc_4]
drop y_src5 left [dict get $yp_tracks ysrc_4]
drop y_src8 right [dict get $yp_tracks TRIM]
foreach name {src2 load_a1 load_a2 src7} {raise y_$name [dict get $yp_tracks yd_a]}
foreach name {copy1 load_b1 copy2} {raise y_$name [dict get $yp_tracks yd_b]}
track [dict get $yp_tracks ymirror] $riser_ymirror [left y_copy2]
track [dict get $yp_tracks ysrc_4] [right y_src4] [left y_src5]
track [dict get $yp_tracks TRIM] $riser_trim [right y_src8]
track [dict get $yp_tracks yd_a] $riser_yd_a [middle y_src7]
track [dict get $yp_tracks yd_b] $riser_yd_b [middle y_copy2]

# Taps of the right column
tap p 0.6 [expr {$vss_tap - 0.25}] 190.3 [expr {$vss_tap + 0.25}]
tap p [expr {$right_x - 0.3}] [expr {$yn_tap - 0.25}] 190.3 [expr {$yn_tap + 0.25}]
tap p [expr {$right_x - 0.3}] [expr {$pair_tap - 0.25}] 190.3 [expr {$pair_tap + 0.25}]
rect m1 190.0 [expr {$vss_tap - 0.25}] 190.3 [expr {$pair_tap + 0.25}]
tap n [expr {$right_x - 0.3}] [expr {$vdd_tap - 0.25}] 189.2 [expr {$vdd_tap + 0.25}]
rect nwell [expr {$right_x - 0.5}] [expr {$vdd_tap - 0.45}] 189.4 38.4

# Join VDD of both columns over the risers
via1 45.05 $vdd_tap
via1 [expr {$right_x - 0.15}] $vdd_tap
track $vdd_tap 45.05 [expr {$right_x - 0.15}]

# Join the right column's rows
riser $riser_xtail [dict get $bias_tracks xtail] [dict get $xn_tracks xtail]
riser $riser_isrv [dict get $bias_tracks ISRV] [dict get $pair_tracks ISRV]
riser $riser_ymirror [dict get $yn_tracks ymirror] [dict get $yp_tracks ymirror]
riser $riser_yd_a [dict get $pair_tracks yd_a] [dict get $yp_tracks yd_a]
riser $riser_yd_b [dict get $pair_tracks yd_b] [dict get $yp_tracks yd_b]
riser $riser_trim [dict get $yn_tracks TRIM] [dict get $yp_tracks TRIM] 97.8

puts "boa_servo: drawing the integrators"

# MIM array: gate units in rows 0 and 1, TRIM units in row 2
# Row 1 leaves its first slot empty for the gate's via stack. A wider gap
# between rows 1 and 2 keeps each group's bottom plate 1.34 um from the
# other group's MIM, as the kit's rules ask for unrelated met3.
set mim_x 1.0
set mim_pitch 32.0
set mim_rows {2.6 33.84 65.84}
for {set c 0} {$c < 6} {incr c} {
    set x [expr {$mim_x + $c * $mim_pitch}]
    foreach r {0 1 2} {
        if {$r == 1 && $c == 0} continue
        device cap_mim_m3_1 mim_${r}_$c $x [lindex $mim_rows $r] w 30 l 30
    }
}

# Join the bottom plates of each group
set last_x [expr {$mim_x + 5 * $mim_pitch + 31.86}]
foreach r {0 1 2} {
    set y [lindex $mim_rows $r]
    set start [expr {$r == 1 ? 1 : 0}]
    rect m3 [expr {$mim_x + $start * $mim_pitch}] $y $last_x [expr {$y + 30.4}]
}
rect m3 [expr {$mim_x + $mim_pitch}] [expr {[lindex $mim_rows 0] + 30.0}] $last_x [expr {[lindex $mim_rows 1] + 1.0}]

# Join the top plates: gate bus below row 0, TRIM bus above row 2
rect m4 $mim_x 0.9 $last_x 1.9
rect m4 $mim_x 96.6 $last_x $top_edge
for {set c 0} {$c < 6} {incr c} {
    set x [expr {$mim_x + $c * $mim_pitch + 14.0}]
    rect m4 $x 1.5 [expr {$x + 2.0}] 3.4
    rect m4 $x 95.6 [expr {$x + 2.0}] 96.8
    if {$c > 0} {rect m4 $x 32.4 [expr {$x + 2.0}] 34.4}
}

# Drop the gate onto its spine in the empty slot
rect m4 [expr {$gate_spine - 0.5}] 32.4 [expr {$gate_spine + 0.5}] 50.3
via3 $gate_spine 50.0
via2 $gate_spine 50.6
rect m3 [expr {$gate_spine - 0.2}] 49.8 [expr {$gate_spine + 0.2}] 50.8

# Drop PACT from the replica onto the bottom plate of row 1
set pact_drop 63.8
track $pact_y 40.0 $pact_drop
rect m2 [expr {$pact_drop - 0.16}] 61.8 [expr {$pact_drop + 0.16}] $pact_y
via2 $pact_drop 62.0

# Lift TRIM from its riser onto the TRIM bus
track 97.8 $riser_trim 54.9
via2 54.9 97.8
rect m3 54.7 97.6 55.9 98.0
via3 55.7 97.8

puts "boa_servo: flattening and labelling"
select clear
flatten boa_servo
load boa_servo

# Label the ports in the schematic's order
port_label VDD 1 m1 45.05 60.0
port_label VSS 2 m1 100.0 $vss_tap
port_label OUT 3 m2 $edge_x [dict get $pair_tracks OUT]
port_label VREF 4 m2 $edge_x [dict get $pair_tracks VREF]
port_label X 5 m1 1.15 [expr {$top_edge - 0.4}]
port_label XSENSE 6 m2 0.4 [dict get $xn_tracks XSENSE]
port_label XREF 7 m2 0.4 [dict get $xn_tracks XREF]
port_label TRIM 8 m4 100.0 97.4
port_label PBL 9 m3 [expr {$last_x - 0.5}] 80.0
port_label ISRV 10 m2 $edge_x [dict get $bias_tracks ISRV]
port_label PACT 11 m3 [expr {$last_x - 0.5}] 20.0

# Name the inner nets that the benches probe
rect m2 [expr {$gate_spine - 0.1}] 45.0 [expr {$gate_spine + 0.1}] 45.2
label gate c m2
rect m2 30.0 [expr {[dict get $xn_tracks xtail] - 0.1}] 30.2 [expr {[dict get $xn_tracks xtail] + 0.1}]
label xtail c m2

# Save the flat cell and its GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($grid)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($grid)}]
puts [format "boa_servo: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save boa_servo
gds write boa_servo
puts "boa_servo: wrote boa_servo.mag and boa_servo.gds"
quit -noprompt
