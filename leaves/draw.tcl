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

# The parts every MOS leaf shares: body met1 along the bottom and both side
# edges, the two gates with their bar and end contacts, the terminal strips
# on met1 and the ports. A longer channel widens each gate by the extra
# length and moves everything to its right along, so the contacts keep
# their spacing to the gates. PAD moves the whole device in from the left
# edge and adds as much on the right, so the leaf stays symmetric.
proc draw_finger_pair {width height {length 0.15} {pad 0}} {
    set extra [expr {$length - 0.15}]
    rect m1 0 0 $width 0.36
    rect m1 0 0 0.17 $height
    rect m1 [expr {$width - 0.17}] 0 $width $height

    # gates
    rect poly [expr {$pad + 1.06}] 0.72 [expr {$pad + 1.21 + $extra}] 4.27
    rect poly [expr {$pad + 1.49 + $extra}] 0.72 [expr {$pad + 1.64 + 2 * $extra}] 4.27
    rect poly [expr {$pad + 0.295}] 4.00 [expr {$pad + 2.405 + 2 * $extra}] 4.27
    foreach x0 [list [expr {$pad + 0.375}] [expr {$pad + 2.155 + 2 * $extra}]] {
        set x1 [expr {$x0 + 0.17}]
        rect pc $x0 4.05 $x1 4.22
        rect li $x0 3.96 $x1 4.31
        rect mcon $x0 4.05 $x1 4.22
    }

    # terminal strips on met1
    foreach {x0 shift} {0.33 0 0.79 0 1.22 1 1.65 2 2.11 2} {
        set x0 [expr {$pad + $x0 + $shift * $extra}]
        rect m1 $x0 0.55 [expr {$x0 + 0.26}] 4.30
    }

    set drain [expr {$pad + 1.22 + $extra}]
    pin D 1 m1 $drain 2.00 [expr {$drain + 0.26}] 2.26
    pin G 2 m1 [expr {$pad + 0.33}] 2.00 [expr {$pad + 0.59}] 2.26
    pin S 3 m1 [expr {$pad + 0.79}] 2.00 [expr {$pad + 1.05}] 2.26
    pin B 4 m1 0 0 $width 0.36
    abutment_box $width $height
}

# Source and drain columns of a finger pair: the sources outside, the
# drain between the gates, and the li strap that joins the sources across
# the bottom. The pfet's strap sits 0.04 um higher, clear of its n-tap.
proc draw_finger_columns {diff contact length lift {pad 0}} {
    set extra [expr {$length - 0.15}]
    rect $diff [expr {$pad + 0.77}] 0.85 [expr {$pad + 1.93 + 2 * $extra}] 3.85
    foreach x0 [list [expr {$pad + 0.835}] [expr {$pad + 1.695 + 2 * $extra}]] {
        set x1 [expr {$x0 + 0.17}]
        rect $contact $x0 0.91 $x1 3.79
        rect li $x0 [expr {0.53 + $lift}] $x1 3.87
        rect mcon $x0 0.91 $x1 3.79
    }
    set x0 [expr {$pad + 1.265 + $extra}]
    set x1 [expr {$x0 + 0.17}]
    rect $contact $x0 [expr {0.95 + $lift}] $x1 3.79
    rect li $x0 [expr {0.87 + $lift}] $x1 3.87
    rect mcon $x0 [expr {0.95 + $lift}] $x1 3.79
    rect li [expr {$pad + 0.835}] [expr {0.53 + $lift}] [expr {$pad + 1.865 + 2 * $extra}] [expr {0.70 + $lift}]
}

# An nfet finger pair, W = 3 um each, source outside and drain in the
# middle. The p-tap bar at the bottom and the met1 strips at both side
# edges carry the body, so copies joined on any side short their bodies
# together and nothing else. nfet_rf has L = 0.15 um. nfet_l1 has
# L = 1 um and 0.05 um of pad on each side, which makes it 4.5 um wide,
# ten ring edge tiles.
proc draw_nfet {name length {pad 0}} {
    new_cell $name
    set width [expr {2.70 + 2 * ($length - 0.15) + 2 * $pad}]
    set height 4.50

    # body tap bar
    rect psd 0 0 $width 0.43
    rect psc 0.14 0.13 [expr {$width - 0.14}] 0.30
    rect li 0 0 $width 0.30
    rect mcon 0.20 0.13 [expr {$width - 0.20}] 0.30

    draw_finger_columns ndiff ndc $length 0 $pad
    draw_finger_pair $width $height $length $pad
    save leaves/$name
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

draw_nfet nfet_rf 0.15
draw_nfet nfet_l1 1.00 0.05
draw_ring_tile ring_edge 0.45
draw_ring_tile ring_corner 0.60

# later leaves, one file each
foreach file [lsort [glob -nocomplain leaves/draw_*.tcl]] {
    source $file
}
quit -noprompt
