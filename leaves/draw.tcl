# Draws the leaf cells into leaves/*.mag. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaves/draw.tcl
# Coordinates are in um and every edge lies on the 0.005 um grid.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0 0 0 0 c $layer
    port make $index
}

proc abutment_box {width height} {
    set scale 200
    property FIXED_BBOX "0 0 [expr {round($width * $scale)}] [expr {round($height * $scale)}]"
}

proc new_cell {name} {
    load $name -silent
    select top cell
    erase *
    snap internal
}

# The parts nfet_rf and pfet share: body met1 along the bottom and both
# side edges, the two gates with their bar and end contacts, the terminal
# strips on met1 and the ports.
proc draw_finger_pair {width height} {
    rect m1 0 0 $width 0.36
    rect m1 0 0 0.17 $height
    rect m1 [expr {$width - 0.17}] 0 $width $height

    # gates
    rect poly 1.06 0.72 1.21 4.27
    rect poly 1.49 0.72 1.64 4.27
    rect poly 0.295 4.00 2.405 4.27
    foreach {x0 x1} {0.375 0.545 2.155 2.325} {
        rect pc $x0 4.05 $x1 4.22
        rect li $x0 3.96 $x1 4.31
        rect mcon $x0 4.05 $x1 4.22
    }

    # terminal strips on met1
    foreach {x0 x1} {0.33 0.59 0.79 1.05 1.22 1.48 1.65 1.91 2.11 2.37} {
        rect m1 $x0 0.55 $x1 4.30
    }

    pin D 1 m1 1.22 2.00 1.48 2.26
    pin G 2 m1 0.33 2.00 0.59 2.26
    pin S 3 m1 0.79 2.00 1.05 2.26
    pin B 4 m1 0 0 $width 0.36
    abutment_box $width $height
}

# nfet_rf: two fingers of nfet_01v8, W = 3 um each, L = 0.15 um, source
# outside and drain in the middle. The p-tap bar at the bottom and the met1
# strips at both side edges carry the body, so copies joined on any side
# short their bodies together and nothing else.
proc draw_nfet_rf {} {
    new_cell nfet_rf
    set width 2.70
    set height 4.50

    # body tap bar
    rect psd 0 0 $width 0.43
    rect psc 0.14 0.13 [expr {$width - 0.14}] 0.30
    rect li 0 0 $width 0.30
    rect mcon 0.20 0.13 [expr {$width - 0.20}] 0.30

    # channel, source and drain columns
    rect ndiff 0.77 0.85 1.93 3.85
    foreach {x0 x1} {0.835 1.005 1.695 1.865} {
        rect ndc $x0 0.91 $x1 3.79
        rect li $x0 0.53 $x1 3.87
        rect mcon $x0 0.91 $x1 3.79
    }
    rect ndc 1.265 0.95 1.435 3.79
    rect li 1.265 0.87 1.435 3.87
    rect mcon 1.265 0.95 1.435 3.79
    rect li 0.835 0.53 1.865 0.70

    draw_finger_pair $width $height
    save leaves/nfet_rf
}

# Ring tiles: a p-tap 0.6 um wide. The edge tile is 0.45 um long, so any
# side whose length is a multiple of 0.45 um is closed by whole tiles.
proc draw_ring_tile {name length} {
    new_cell $name
    set depth 0.60
    set center [expr {$length / 2.0}]
    rect psd 0 0 $length $depth
    rect psc [expr {$center - 0.085}] 0.215 [expr {$center + 0.085}] 0.385
    rect li 0 0 $length $depth
    rect mcon [expr {$center - 0.085}] 0.215 [expr {$center + 0.085}] 0.385
    rect m1 0 0 $length $depth
    pin T 1 m1 0 0 $length $depth
    abutment_box $length $depth
    save leaves/$name
}

draw_nfet_rf
draw_ring_tile ring_edge 0.45
draw_ring_tile ring_corner 0.60

# later leaves, one file each
foreach file [lsort [glob -nocomplain leaves/draw_*.tcl]] {
    source $file
}
quit -noprompt
