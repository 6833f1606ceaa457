# Shared paint helpers for the layout scripts

# Coordinates are in um on a 5 nm internal grid.
units internal
snap internal
set grid 200

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    global grid
    box values [expr {round($x0 * $grid)}] [expr {round($y0 * $grid)}] \
        [expr {round($x1 * $grid)}] [expr {round($y1 * $grid)}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap strip along its longer side: diffusion, contacts, li and m1
proc tap {kind x0 y0 x1 y1} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        rect $contact [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
        rect li [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
        rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    } else {
        rect $contact [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    }
    rect m1 $x0 $y0 $x1 $y1
}

# Draw a ring of four tap strips around a box, strips 0.5 wide
proc tap_ring {kind x0 y0 x1 y1} {
    tap $kind $x0 $y0 $x1 [expr {$y0 + 0.5}]
    tap $kind $x0 [expr {$y1 - 0.5}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0 + 0.5}] $y1
    tap $kind [expr {$x1 - 0.5}] $y0 $x1 $y1
}

# Place one kit device with its lower-left corner at x y
proc device {type name x y args} {
    global grid
    box values [expr {round($x * $grid)}] [expr {round($y * $grid)}] \
        [expr {round($x * $grid)}] [expr {round($y * $grid)}]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

# Label a port on a small square of metal, numbered in the schematic's order
proc port_label {name number layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $number
    port use [expr {$name eq "VSS" ? "ground" : ($name eq "VDD" ? "power" : "signal")}]
}
