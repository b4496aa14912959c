dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 8} \
    matched "\{A B" \
    devices {A {name M1 D drain_p G gate_p S tail B VSS}
             B {name M2 D drain_n G gate_n S tail B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
