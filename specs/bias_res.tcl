# RP and RN tie the gm gates to VBRF, 50 ohm a side at tt (doc/bias_res.md)
dict create \
    unit    res_hipo \
    tiler   {abba columns 12} \
    devices {A {name RP P gp M vbrf B VSS}
             B {name RN P gn M vbrf B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    none \
    straps  {count 6}
