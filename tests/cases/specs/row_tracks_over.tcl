# every row holds A to D, so 12 device nets and VSS
dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 4} \
    devices {A {name M1 D d1 G g1 S s1 B VSS}
             B {name M2 D d2 G g2 S s2 B VSS}
             C {name M3 D d3 G g3 S s3 B VSS}
             D {name M4 D d4 G g4 S s4 B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
