# the pfet leaf with a well that nitile does not know
dict create \
    pfet {
        kind mos
        model sky130_fd_pr__pfet_01v8
        w 3 l 0.15 fingers 2
        width 2.70 height 4.50
        terminals {D G S B}
        stripes {D {1.35} G {0.46 2.24} S {0.92 1.78}}
        body {B abut}
        band {0.75 0.46 8}
        corners {{1.06 0.85 1.21 3.85 S D} {1.49 0.85 1.64 3.85 D S}}
        well p
    }
