# six device nets and VSS fill the seven tracks of nfet_rf
dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 4} \
    devices {A {name M1 D dp G g1 S s1 B VSS}
             B {name M2 D dn G g2 S s1 B VSS}
             C {name M3 D dp G g2 S s1 B VSS}
             D {name M4 D dn G g1 S s2 B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
