# pfet: the PMOS counterpart of nfet_rf, in an n-well that fills the box
proc draw_pfet {} {
    new_cell pfet
    set width 2.70
    set height 4.50

    rect nwell 0 0 $width $height

    # Body tap bar and side strips. The n-tap stops 0.18 um short of the
    # left, right and bottom edges, because the well must enclose it by that
    # much where the array ends. The met1 bar and strips still reach every
    # edge and join the bodies of neighbouring leaves.
    rect nsd 0.18 0.18 [expr {$width - 0.18}] 0.45
    rect nsc 0.30 0.23 [expr {$width - 0.30}] 0.40
    rect li 0 0 $width 0.40
    rect mcon 0.20 0.13 [expr {$width - 0.20}] 0.30
    rect m1 0 0 $width 0.36
    rect m1 0 0 0.17 $height
    rect m1 [expr {$width - 0.17}] 0 $width $height

    # channel
    rect pdiff 0.77 0.85 1.93 3.85
    rect poly 1.06 0.72 1.21 4.27
    rect poly 1.49 0.72 1.64 4.27
    rect poly 0.295 4.00 2.405 4.27

    # Source and drain columns. The li strap that joins the sources sits
    # 0.17 um above the body li, so the drain li and its contact start
    # higher than in nfet_rf.
    foreach {x0 x1} {0.835 1.005 1.695 1.865} {
        rect pdc $x0 0.91 $x1 3.79
        rect li $x0 0.57 $x1 3.87
        rect mcon $x0 0.91 $x1 3.79
    }
    rect pdc 1.265 0.99 1.435 3.79
    rect li 1.265 0.91 1.435 3.87
    rect mcon 1.265 0.99 1.435 3.79
    rect li 0.835 0.57 1.865 0.74

    # gate contacts at both ends of the poly bar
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
    save leaves/pfet
}

draw_pfet
