# M7 and M8 feed the gm drains beside the quad, and MPR feeds the gm
# replica, all from the bleeder reference MBR
dict create \
    unit    pfet_l0p3 \
    tiler   {mirror rows 2 counts {A 2 B 10 C 10 D 6}} \
    devices {A {name MBR D vbl G vbl S VDD B VDD}
             B {name M7 D drain_p G vbl S VDD B VDD}
             C {name M8 D drain_n G vbl S VDD B VDD}
             D {name MPR D vbrf G vbl S VDD B VDD}} \
    dummies {left 1 right 1 top 1 bottom 1 net VDD} \
    ring    none \
    rf      {drain_p drain_n}
