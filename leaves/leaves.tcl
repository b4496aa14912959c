# Declared sizes of the hand-drawn leaves. Lengths are in um. The netlist
# writer takes device sizes from here and LVS proves them against the drawing.
#
# stripes: x centres of each terminal's met1 strips, which the router lands
#          its via1 on; body abut: the body joins by abutment at the leaf's
#          side edges, where the router may also land a via.
# band:    y centre of the lowest track, track pitch and number of tracks.
#          A MOS leaf stops one track short of its gate bar, so that no
#          track runs along another net's gate.
# corners: for each device of the leaf, the box of its gate, resistor body
#          or MIM plate (Magic puts the device at its lower left corner),
#          then the terminals Magic lists first and second. For a vertical
#          gate that is the terminal on the left, then the one on the right.
# params:  the instance parameters of the reference netlist, where they
#          are not W and L as declared (default W=w L=l).
# straps:  x centres where a met3 strap may cross the leaf, for a leaf
#          whose met3 fills the rest of its width (default anywhere).
# well:    n when the leaf sits in an n-well. Its body is then the supply,
#          so the rail port is a power port and no p-tap ring is allowed.
# junctions: area (um2) and perimeter (um) of the drain and of the source
#          of one finger, as Magic extracts them: the perimeter includes
#          the gate edge, and a diffusion shared by two fingers is split.
dict create \
    nfet_rf {
        kind mos
        model sky130_fd_pr__nfet_01v8
        w 3 l 0.15 fingers 2
        width 2.70 height 4.50
        terminals {D G S B}
        stripes {D {1.35} G {0.46 2.24} S {0.92 1.78}}
        body {B abut}
        band {0.75 0.46 7}
        corners {{1.06 0.85 1.21 3.85 S D} {1.49 0.85 1.64 3.85 D S}}
        junctions {D {0.42 3.28} S {0.87 6.58}}
    } \
    pfet {
        kind mos
        model sky130_fd_pr__pfet_01v8
        w 3 l 0.15 fingers 2
        width 2.70 height 4.50
        terminals {D G S B}
        stripes {D {1.35} G {0.46 2.24} S {0.92 1.78}}
        body {B abut}
        band {0.75 0.46 7}
        corners {{1.06 0.85 1.21 3.85 S D} {1.49 0.85 1.64 3.85 D S}}
        junctions {D {0.42 3.28} S {0.87 6.58}}
        well n
    } \
    nfet_l1 {
        kind mos
        model sky130_fd_pr__nfet_01v8
        w 3 l 1 fingers 2
        width 4.50 height 4.50
        terminals {D G S B}
        stripes {D {2.25} G {0.51 3.99} S {0.97 3.53}}
        body {B abut}
        band {0.75 0.46 7}
        corners {{1.11 0.85 2.11 3.85 S D} {2.39 0.85 3.39 3.85 D S}}
        junctions {D {0.42 3.28} S {0.87 6.58}}
    } \
    pfet_l0p3 {
        kind mos
        model sky130_fd_pr__pfet_01v8
        w 3 l 0.3 fingers 2
        width 3.00 height 4.50
        terminals {D G S B}
        stripes {D {1.50} G {0.46 2.54} S {0.92 2.08}}
        body {B abut}
        band {0.75 0.46 7}
        corners {{1.06 0.85 1.36 3.85 S D} {1.64 0.85 1.94 3.85 D S}}
        junctions {D {0.42 3.28} S {0.87 6.58}}
        well n
    } \
    pfet_l0p5 {
        kind mos
        model sky130_fd_pr__pfet_01v8
        w 3 l 0.5 fingers 2
        width 3.40 height 4.50
        terminals {D G S B}
        stripes {D {1.70} G {0.46 2.94} S {0.92 2.48}}
        body {B abut}
        band {0.75 0.46 7}
        corners {{1.06 0.85 1.56 3.85 S D} {1.84 0.85 2.34 3.85 D S}}
        junctions {D {0.42 3.28} S {0.87 6.58}}
        well n
    } \
    cap_mim_unit {
        kind cap
        model sky130_fd_pr__cap_mim_m3_1
        w 10 l 10 fingers 1
        width 13.08 height 15.10
        terminals {CT CB}
        stripes {CT {3.08 4.72} CB {8.36 10.00}}
        band {0.40 0.46 5}
        straps {0}
        corners {{1.54 4.85 11.54 14.85 CT CB}}
        params {w=10 l=10}
    } \
    res_hipo {
        kind res
        model sky130_fd_pr__res_high_po_5p73
        w 5.73 l 3.95 fingers 1
        width 7.00 height 9.80
        terminals {P M B}
        stripes {P {1.00 6.00} M {2.60 4.40}}
        body {B abut}
        band {4.125 0.46 5}
        corners {{0.635 3.07 6.365 7.02 P M}}
        params {L=4.11}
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
