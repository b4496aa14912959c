# ring_edge is a tap tile with no track band, so it cannot be tiled
dict create \
    unit    ring_edge \
    tiler   {cross_quad columns 8} \
    devices {A {name M1 T VSS}
             B {name M2 T VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
