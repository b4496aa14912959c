# MVP and MVN carry most of the load current at the gate voltage of their
# diode-connected reference MVR, which the bias mirror feeds
dict create \
    unit    pfet_l0p5 \
    tiler   {mirror rows 2 counts {A 2 B 8 C 8}} \
    devices {A {name MVR D vload G vload S VDD B VDD}
             B {name MVP D ifp G vload S VDD B VDD}
             C {name MVN D ifn G vload S VDD B VDD}} \
    dummies {left 1 right 1 top 1 bottom 1 net VDD} \
    ring    none \
    rf      {ifp ifn}
