# two resistors of res_hipo in A B B A, for the hand-made flipped arrays
dict create \
    unit    res_hipo \
    pattern {{A B B A}} \
    devices {A {name R1 P p1 M m B VSS}
             B {name R2 P p2 M m B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    none
