# cap_mim_unit: one cap_mim_m3_1 of 10 x 10 um. The bottom plate is met3
# (CB), the top plate is met4 over the mimcc array (CT). Both come down to
# met1 strips that cross the track band at the bottom of the leaf.
#
# Any met3 that is not the plate itself must stay 1.34 um from the capm
# (capm.11, capm.2b_a), so the capm sits 1.54 um inside both side edges. That
# leaves a column 0.4 um wide on every side edge where a met3 strap of the
# router can pass between two plates, and leaves.tcl offers only that column
# for straps.
proc draw_cap_mim_unit {} {
    new_cell cap_mim_unit
    set width 13.08

    # the pads sit 0.22 um above the band (five tracks from y = 0.40 um on
    # a 0.46 um pitch), and the plates 2.25 um above the pads
    set pad [expr {0.40 + 4 * 0.46 + 0.14 + 0.22}]
    set x0 1.54
    set y0 [expr {$pad + 2.25}]
    set x1 [expr {$x0 + 10.0}]
    set y1 [expr {$y0 + 10.0}]
    set height [expr {$y1 + 0.25}]

    # plates
    rect m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect m4 $x0 $y0 $x1 $y1

    # top plate: met4 tab onto a met3 island 1.39 um below the capm, then
    # via2 and via1 down to the CT strips
    rect m4 2.92 [expr {$pad + 0.38}] 4.88 $y0
    rect m3 2.90 $pad 4.90 [expr {$pad + 0.86}]
    rect via3 2.99 [expr {$pad + 0.45}] 4.81 [expr {$pad + 0.77}]
    rect m2 2.90 $pad 4.90 [expr {$pad + 0.40}]
    rect via2 3.35 [expr {$pad + 0.09}] 4.45 [expr {$pad + 0.37}]

    # bottom plate: met3 tab down to via2 and via1 to the CB strips
    rect m3 8.18 $pad 10.18 [expr {$y0 - 0.14}]
    rect m2 8.18 $pad 10.18 [expr {$pad + 0.40}]
    rect via2 8.63 [expr {$pad + 0.09}] 9.73 [expr {$pad + 0.37}]

    # terminal strips, each with a via1 under its pad
    foreach centre {3.08 4.72 8.36 10.00} {
        set left [expr {$centre - 0.13}]
        set right [expr {$centre + 0.13}]
        rect m1 $left 0.12 $right [expr {$pad + 0.38}]
        rect via1 $left [expr {$pad + 0.09}] $right [expr {$pad + 0.35}]
    }

    pin CT 1 m1 2.95 1.00 3.21 1.26
    pin CB 2 m1 8.23 1.00 8.49 1.26
    abutment_box $width $height
    save leaves/cap_mim_unit
}

draw_cap_mim_unit
