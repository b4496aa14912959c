# Declared sizes of the hand-drawn leaves. Lengths are in um. The netlist
# writer takes device sizes from here and LVS proves them against the drawing.
#
# stripes: x centres of each terminal's met1 strips, which the router lands
#          its via1 on; body abut: the body joins by abutment at the leaf's
#          side edges, where the router may also land a via.
# band:    y centre of the lowest track, track pitch and number of tracks.
# corners: for each device of the leaf, the box of its gate, resistor body
#          or MIM plate (Magic puts the device at its lower left corner),
#          then the terminals Magic lists first and second. For a vertical
#          gate that is the terminal on the left, then the one on the right.
# params:  the instance parameters of the reference netlist, where they
#          are not W and L as declared (default W=w L=l).
dict create \
    nfet_rf {
        kind mos
        model sky130_fd_pr__nfet_01v8
        w 3 l 0.15 fingers 2
        width 2.70 height 4.50
        terminals {D G S B}
        stripes {D {1.35} G {0.46 2.24} S {0.92 1.78}}
        body {B abut}
        band {0.75 0.46 8}
        corners {{1.06 0.85 1.21 3.85 S D} {1.49 0.85 1.64 3.85 D S}}
    } \
    ring_edge {
        kind tap
        width 0.45 height 0.60
        terminals {T}
    } \
    ring_corner {
        kind tap
        width 0.60 height 0.60
        terminals {T}
    }
