# a mirror whose sources sit on the dummy net, with no ring
dict create \
    unit    nfet_rf \
    pattern {{A B A B} {B A B A} {A B A B} {B A B A}} \
    devices {A {name M1 D ref G ref S VSS B VSS}
             B {name M2 D out G ref S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    none
