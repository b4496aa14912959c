# pfet_pair inside a p-tap ring, which an n-well leaf cannot have
dict create \
    unit    pfet \
    tiler   {abba columns 8} \
    devices {A {name ML1 D ifp G ifp S VDD B VDD}
             B {name ML2 D ifn G ifn S VDD B VDD}} \
    dummies {left 1 right 1 top 1 bottom 1 net VDD} \
    ring    {kind ptap net VDD}
