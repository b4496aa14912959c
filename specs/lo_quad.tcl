dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 12} \
    devices {A {name M3 D ifn G lop S drain_p B VSS}
             B {name M4 D ifp G lon S drain_p B VSS}
             C {name M5 D ifn G lon S drain_n B VSS}
             D {name M6 D ifp G lop S drain_n B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
