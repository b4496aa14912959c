# lo_quad as built before it was resized, kept so the routing tests keep
# comparing against the plans drawn then
dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 4} \
    devices {A {name M3 D ifp G lop S drain_p B VSS}
             B {name M4 D ifn G lon S drain_p B VSS}
             C {name M5 D ifp G lon S drain_n B VSS}
             D {name M6 D ifn G lop S drain_n B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
