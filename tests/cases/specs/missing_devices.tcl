dict create \
    unit    nfet_rf \
    pattern {{A B B A} {B A A B}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
