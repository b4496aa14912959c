# the bias mirror at the first schematic's fingers, five and one leaves
dict create \
    unit    nfet_l1 \
    tiler   {mirror rows 2 counts {A 2 B 5 C 6 D 1}} \
    devices {A {name MNR D ibias G ibias S VSS B VSS}
             B {name MNB D vbl G ibias S VSS B VSS}
             C {name MNV D vload G ibias S VSS B VSS}
             D {name MND D vdac G ibias S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
