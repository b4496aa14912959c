dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 12} \
    devices {A {name M1 D drain_p G gate_p S VSS B VSS}
             B {name M2 D drain_n G gate_n S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS straps 4} \
    rf      {drain_p drain_n}
