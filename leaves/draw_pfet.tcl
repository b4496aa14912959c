# pfet: the PMOS counterpart of nfet_rf, in an n-well that fills the box
proc draw_pfet {} {
    new_cell pfet
    set width 2.70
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

    # Channel, source and drain columns. The li strap that joins the sources
    # sits 0.17 um above the body li, so the drain li and its contact start
    # higher than in nfet_rf.
    rect pdiff 0.77 0.85 1.93 3.85
    foreach {x0 x1} {0.835 1.005 1.695 1.865} {
        rect pdc $x0 0.91 $x1 3.79
        rect li $x0 0.57 $x1 3.87
        rect mcon $x0 0.91 $x1 3.79
    }
    rect pdc 1.265 0.99 1.435 3.79
    rect li 1.265 0.91 1.435 3.87
    rect mcon 1.265 0.99 1.435 3.79
    rect li 0.835 0.57 1.865 0.74

    draw_finger_pair $width $height
    save leaves/pfet
}

draw_pfet
