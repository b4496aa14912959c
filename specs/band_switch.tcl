# MSP and MSN short L1 of each side when BAND is high; the width comes from
# the band switch study
dict create \
    unit    nfet_rf \
    tiler   {abba columns 36} \
    devices {A {name MSP D rfp G band S ap B VSS}
             B {name MSN D rfn G band S an B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    none \
    straps  {count 8}
