# two pfet_l0p3 devices with dummies on every side, the smallest array that
# abuts the leaf with copies of itself on all four sides
dict create \
    unit    pfet_l0p3 \
    tiler   {abba columns 4} \
    devices {A {name MA D da G ga S VDD B VDD}
             B {name MB D db G gb S VDD B VDD}} \
    dummies {left 1 right 1 top 1 bottom 1 net VDD} \
    ring    none
