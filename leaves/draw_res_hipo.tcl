# res_hipo: one res_high_po_5p73 segment

# The body runs vertical, with P on the top head and M on the bottom one.
# Each end comes off its head on two wide met1 strips that cross the track
# band over the middle of the body, because every ohm of metal here adds to
# a 50 ohm termination. The tap bar and the side strips carry the substrate
# as in nfet_rf.
#
# Two spacings keep the implants of abutting leaves apart, so nothing has
# to merge across a leaf edge. The bodies of side neighbours are 1.27 um
# apart, which keeps their RPM 0.84 um apart (rpm.2). The top head ends
# 0.62 um below the tap bar of the leaf above, which keeps the PSDM around
# the head 0.38 um from the PSDM of the tap (psdm.1).
proc draw_res_hipo {} {
    new_cell res_hipo
    set width 7.00
    set height 9.80
    set left 0.635
    set right [expr {$left + 5.73}]
    set body_bottom 3.07
    set body_top [expr {$body_bottom + 3.95}]
    set head 2.16

    # body tap bar and side strips
    rect psd 0 0 $width 0.43
    rect psc 0.14 0.13 [expr {$width - 0.14}] 0.30
    rect li 0 0 $width 0.30
    rect mcon 0.20 0.13 [expr {$width - 0.20}] 0.30
    rect m1 0 0 $width 0.36
    rect m1 0 0 0.17 $height
    rect m1 [expr {$width - 0.17}] 0 $width $height

    # body and contact heads
    rect xhrpoly $left $body_bottom $right $body_top
    foreach {y0 y1} [list [expr {$body_bottom - $head}] $body_bottom \
            $body_top [expr {$body_top + $head}]] {
        rect xpc $left $y0 $right $y1
        rect mcon [expr {$left + 0.10}] [expr {$y0 + 0.10}] [expr {$right - 0.10}] [expr {$y1 - 0.10}]
        rect m1 0.45 $y0 6.55 $y1
    }

    # terminal strips across the band
    foreach {x0 x1} {0.45 1.55 5.45 6.55} {
        rect m1 $x0 3.90 $x1 $body_top
    }
    foreach {x0 x1} {2.05 3.15 3.85 4.95} {
        rect m1 $x0 $body_bottom $x1 6.20
    }

    pin P 1 m1 0.87 5.00 1.13 5.26
    pin M 2 m1 2.47 5.00 2.73 5.26
    pin B 3 m1 0 0 $width 0.36
    abutment_box $width $height
    save leaves/res_hipo
}

draw_res_hipo
