# series capacitors of the input match, bottom plates on the L1 side
dict create \
    unit    cap_mim_unit \
    tiler   {abba columns 8} \
    devices {A {name CP CT bp CB ap}
             B {name CN CT bn CB an}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    none \
    straps  {count 2}
