# pfet leaves: the PMOS counterpart of nfet_rf, in an n-well that fills
# the box, at L = 0.15 um and at the mirrors' longer channels
proc draw_pfet {name length} {
    new_cell $name
    set width [expr {2.70 + 2 * ($length - 0.15)}]
    set height 4.50

    rect nwell 0 0 $width $height

    # Body tap bar. The n-tap stops 0.18 um short of the left, right and
    # bottom edges, because the well must enclose it by that much where the
    # array ends. The met1 bar and strips still reach every edge and join
    # the bodies of neighbouring leaves.
    rect nsd 0.18 0.18 [expr {$width - 0.18}] 0.45
    rect nsc 0.30 0.23 [expr {$width - 0.30}] 0.40
    rect li 0 0 $width 0.40
    rect mcon 0.20 0.13 [expr {$width - 0.20}] 0.30

    draw_finger_columns pdiff pdc $length 0.04
    draw_finger_pair $width $height $length
    save leaves/$name
}

draw_pfet pfet 0.15
draw_pfet pfet_l0p3 0.30
draw_pfet pfet_l0p5 0.50
