# two nfet_l1 devices with dummies on every side, the smallest array that
# abuts the leaf with copies of itself on all four sides
dict create \
    unit    nfet_l1 \
    tiler   {abba columns 4} \
    devices {A {name MA D da G ga S VSS B VSS}
             B {name MB D db G gb S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
