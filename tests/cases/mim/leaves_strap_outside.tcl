# the MIM leaf with strap columns past its right edge and not a number
dict create \
    cap_mim_unit {
        kind cap
        model sky130_fd_pr__cap_mim_m3_1
        w 10 l 10 fingers 1
        width 13.08 height 15.10
        terminals {CT CB}
        stripes {CT {3.08 4.72} CB {8.36 10.00}}
        band {0.40 0.46 5}
        straps {0 13.085 edge}
        corners {{1.54 4.85 11.54 14.85 CT CB}}
        params {w=10 l=10}
    }
