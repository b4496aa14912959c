# match_cap

match_cap holds the series capacitors of the input match, CP on the positive side and CN on the negative side. Each sits between the L1 node A and the L2 node B of its side and is made of four cap_mim_unit leaves, one sky130_fd_pr__cap_mim_m3_1 of 10 x 10 um each. The eight units form one abba row (A B B A A B B A), so CP and CN share one centroid. A row of dummies surrounds the row on every side with both plates on VSS, and the cell has no tap ring. VSS runs out onto the met2 rails at both sides, and every other net gets one met3 strap to the top edge. The cell is 131.8 x 45.3 um.

| port | node | plate |
|---|---|---|
| ap | A, positive side (L1 and MS) | bottom plates of CP |
| bp | B, positive side (L2) | top plates of CP |
| an | A, negative side | bottom plates of CN |
| bn | B, negative side | top plates of CN |
| VSS | ground | both plates of every dummy |

## Plate orientation

The bottom plate (met3) faces the A node and the top plate (met4) faces the B node. The bottom plate lies nearer the substrate, and in this layout each A pin carries about 36 fF of shunt capacitance against 24 to 29 fF on each B pin (table below). The A node is the low-impedance side, where the source and the switch MS already load the node, so the extra shunt capacitance costs less there than on the B node, which leads through L2 to the gm gate.

## The unit

cap_mim_unit is 13.08 x 15.10 um. The capm sits 1.54 um inside both side edges and 0.25 um below the top edge, and the met3 bottom plate overlaps it by 0.14 um. The top plate is met4 over a mimcc array. It comes down through a met4 tab onto a met3 island 1.39 um below the capm, then through via2 and via1 onto two met1 strips (x = 3.08 and 4.72 um). The bottom plate comes down through a met3 tab and via2 and via1 onto two met1 strips (x = 8.36 and 10.00 um). The strips cross a band of five met2 tracks on a 0.46 um pitch from y = 0.40 um, and both stacks sit above the band.

Every met3 shape that is not the plate itself must stay 1.34 um from a capm (capm.11, and capm.2b_a in the KLayout deck), so a met3 strap that crossed a unit anywhere else would short to its bottom plate or break the rule. The 1.54 um margin leaves a column 0.4 um wide centred on every side edge, and the leaf declares that column (`straps {0}`), so the router puts straps only on the inner leaf edges of the array. In match_cap the four straps run on the left edges of columns 1, 4, 6 and 9.

## Capacitance per side

The figures are at 5.5 GHz and tt, from doc/review/match_cap.sp (ngspice, the kit's models, one thread). The schematic column is the four units of one side. The extracted columns come from signoff's pex netlist, first with its default capacitance-only extraction and then with `parasitics = "rc"` added to the TOML.

| figure | schematic | extracted, C | extracted, RC |
|---|---|---|---|
| CP series capacitance (fF) | 826.3 | 878.1 | 830.7 |
| CN series capacitance (fF) | 826.3 | 878.1 | 832.0 |
| CP series resistance (ohm) | 0.014 | 0.013 | 36.4 |
| CN series resistance (ohm) | 0.014 | 0.013 | 38.2 |
| shunt on ap / bp (fF) | | 36.5 / 24.1 | 35.1 / 25.5 |
| shunt on an / bn (fF) | | 36.2 / 28.7 | 30.0 / 34.7 |
| ap to bn / an to bp (fF) | | 15.1 / 1.0 | 9.9 / 1.6 |

A unit gives 206.6 fF in the kit's model, so one side gives 826 fF, which resonates with 1 nH at 5.54 GHz. The capacitance-only extraction adds 52 fF between the plates of each side. About 35 fF of that (8.8 fF per unit) is Magic's fringe from the edge of the met4 top plate onto the 0.14 um of met3 around the capm, which the model's perimeter term probably covers already, and the rest comes from the bp and ap tracks, strips and via stacks running side by side. With 878 fF the resonance would move to 5.37 GHz.

The two sides differ in their shunt capacitance by a few fF, because the router stacks the tracks in port order (bp, ap, bn, an, VSS from the bottom), so ap lies next to bn and an next to VSS. A 0.92 um track pitch lowered ap to bn from 15.1 to 8.7 fF and cost 1.84 um of height per row. We kept the 0.46 um pitch.

## Series resistance

The RC extraction gives about 37 ohm in series with each side, against a reactance of 35 ohm at 5.5 GHz and 78 ohm at 2.45 GHz, so the capacitor's Q is near 1 in the 5 GHz band and near 2 in the 2.4 GHz band. Most of it is the met2 tracks. They are 0.28 um wide (0.45 ohm per um), each net has one strap, and the farthest unit of a side sits up to 100 um along the track from its strap. By a hand count the vias and strips of the four units add about 3.5 ohm. A cross_quad arrangement of two rows of four columns, tried as a variant, still gave 21 ohm. The match needs the RF nets on wide upper metal (for example met5 buses across the row with vias down onto each unit's plates) before this cell can meet the input match rows, and the router has no such option yet.

## Reproducing the figures

In a scratch copy, `make build/gds/match_cap.gds` builds the cell and `signoff run match_cap.toml --only drc,lvs,pex,lef -j 2` judges it, with match_cap.toml a copy of tests/cases/mim/match_cap.toml. Then `ngspice -b doc/review/match_cap.sp`, run from the copy's root, reads build/signoff/match_cap/netlists/match_cap.spice. For the RC column, `parasitics = "rc"` goes into the TOML's [library] and pex is run again.

signoff passes drc, lvs, pex and lef on match_cap, and LVS compares the merged area of each side (400 um2). `make check-match_cap` passes the centroid check (CP and CN at 60.900, 19.950 um) and the edge check (22 dummies around a 10 by 3 array).
