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
        w 5
    } \
    ring_edge {
        kind tap
        width 0.45 height 0.60
        terminals {T}
    }
