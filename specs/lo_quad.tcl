dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 12} \
    devices {A {name M3 D drain_p G lop S ifn B VSS}
             B {name M4 D drain_p G lon S ifp B VSS}
             C {name M5 D drain_n G lon S ifn B VSS}
             D {name M6 D drain_n G lop S ifp B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS} \
    rf      {drain_p drain_n}
