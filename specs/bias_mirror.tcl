# MNR mirrors IBIAS into the sink legs of the bleeder, VLOAD and DAC
# references. Twice the fingers of the first schematic, because MNB's five
# leaves and MND's one cannot share the centre of two rows.
dict create \
    unit    nfet_l1 \
    tiler   {mirror rows 2 counts {A 4 B 10 C 12 D 2}} \
    devices {A {name MNR D ibias G ibias S VSS B VSS}
             B {name MNB D vbl G ibias S VSS B VSS}
             C {name MNV D vload G ibias S VSS B VSS}
             D {name MND D vdac G ibias S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
