# match_cap

match_cap holds the series capacitors of the input match, CP on the positive side and CN on the negative side. Each sits between the L1 node A and the L2 node B of its side and is made of four cap_mim_unit leaves, one sky130_fd_pr__cap_mim_m3_1 of 10 x 10 um each. The eight units form one abba row (A B B A A B B A), so CP and CN share one centroid. A row of dummies surrounds the row on every side with both plates on VSS, and the cell has no tap ring. VSS runs out onto the met2 rails at both sides. Every other net gets two met3 straps, which join above the array on a met4 bus of that net (spec key `straps {count 2}`), and its port is on the bus. The cell is 131.8 x 59.3 um.

| port | node | plate | port shape |
|---|---|---|---|
| ap | A, positive side (L1 and MS) | bottom plates of CP | met4 bus, second from the array |
| bp | B, positive side (L2) | top plates of CP | met4 bus next to the array |
| an | A, negative side | bottom plates of CN | met4 bus at the top edge |
| bn | B, negative side | top plates of CN | met4 bus, third from the array |
| VSS | ground | both plates of every dummy | top of the left met2 rail |

## Plate orientation

The bottom plate (met3) faces the A node and the top plate (met4) faces the B node. The bottom plate lies nearer the substrate, and in the capacitance-only extraction ap carries 62 fF of shunt capacitance against 42 fF on bp (table below). On the negative side both pins carry 54 fF, because bn takes 31 fF from ap, its neighbour in the band and among the buses. The A node is the low-impedance side, where the source and the switch MS already load the node, so the extra shunt capacitance costs less there than on the B node, which leads through L2 to the gm gate.

## The unit

cap_mim_unit is 13.08 x 15.10 um. The capm sits 1.54 um inside both side edges and 0.25 um below the top edge, and the met3 bottom plate overlaps it by 0.14 um. The top plate is met4 over a mimcc array. It comes down through a met4 tab onto a met3 island 1.39 um below the capm, then through via2 and via1 onto two met1 strips (x = 3.08 and 4.72 um). The bottom plate comes down through a met3 tab and via2 and via1 onto two met1 strips (x = 8.36 and 10.00 um). The strips cross a band of five met2 tracks on a 0.46 um pitch from y = 0.40 um, and both stacks sit above the band.

Every met3 shape that is not the plate itself must stay 1.34 um from a capm (capm.11, and capm.2b_a in the KLayout deck), so a met3 strap that crossed a unit anywhere else would short to its bottom plate or break the rule. The 1.54 um margin leaves a column 0.4 um wide centred on every side edge, and the leaf declares that column (`straps {0}`), so the router puts straps only on the inner leaf edges of the array. In match_cap the eight straps run on the left edges of columns 1 to 4 and 6 to 9 (bp on 1 and 6, ap on 2 and 7, bn on 3 and 8, an on 4 and 9), and the edge of column 5 stays free. Above the array each strap widens to 1.6 um, 1.35 um clear of the top row's capms.

## Capacitance per side

The figures are at 5.5 GHz and tt, from doc/review/match_cap.sp (ngspice, the kit's models, one thread). The schematic column is the four units of one side. The extracted columns come from signoff's pex netlist, first with its default capacitance-only extraction and then with `parasitics = "rc"` added to the TOML.

| figure | schematic | extracted, C | extracted, RC |
|---|---|---|---|
| CP series capacitance (fF) | 826.3 | 894.3 | 894.2 |
| CN series capacitance (fF) | 826.3 | 894.9 | 899.7 |
| CP series resistance (ohm) | 0.014 | 0.012 | 16.2 |
| CN series resistance (ohm) | 0.014 | 0.012 | 15.6 |
| shunt on ap / bp (fF) | | 62.2 / 41.9 | 60.8 / 43.1 |
| shunt on an / bn (fF) | | 53.7 / 54.3 | 52.7 / 55.1 |
| ap to bn / an to bp (fF) | | 30.9 / 3.0 | 25.7 / 2.7 |

A unit gives 206.6 fF in the kit's model, so one side gives 826 fF, which resonates with 1 nH at 5.54 GHz. The capacitance-only extraction adds 68 fF between the plates of each side. About 35 fF of that (8.8 fF per unit) is Magic's fringe from the edge of the met4 top plate onto the 0.14 um of met3 around the capm, which the model's perimeter term probably covers already. The rest comes from the wiring of the two plates running side by side, the tracks in the band, the straps through the dummy row and the buses, where bp lies next to ap and bn next to an for the full 130.8 um. With 894 fF the resonance moves to 5.32 GHz. With one strap a net and no buses the extraction gave 878 fF (5.37 GHz). Spacing the buses 1.0 um apart instead of 0.3 um took only 6 fF off each side in a scratch copy, so we kept the 0.3 um of met4.2.

The two sides differ in their shunt capacitance, because the router stacks both the tracks and the buses in port order (bp, ap, bn, an from the bottom), so ap lies next to bn in both. On the layout with one strap a net, a 0.92 um track pitch lowered ap to bn from 15.1 to 8.7 fF and cost 1.84 um of height per row. We kept the 0.46 um pitch.

## Series resistance

Each plate net reaches its four units through its met2 track in the unit row, its two met3 straps and its met4 bus. The buses are 3 um wide and 0.3 um apart, and the port of each net is a 3 um square of its bus at the middle of the array. A strap lands on its track with one via2 cut, because the 0.4 um column holds no more, and on its bus with an array of 4 x 7 via3 cuts. The leaf lets straps cross only on its side edges, so the nine inner edges hold at most two straps for each of the four nets, and the spec checker refuses `count 3`.

| figure | one strap a net | two straps a net and buses |
|---|---|---|
| CP series resistance at 5.5 GHz (ohm) | 36.4 | 16.2 |
| CN series resistance at 5.5 GHz (ohm) | 38.2 | 15.6 |
| Q of CP / CN at 5.5 GHz | 0.96 / 0.91 | 2.0 / 2.1 |
| cell (um) | 131.8 x 45.3 | 131.8 x 59.3 |

This is well short of the 4 ohm a side (Q = 8) that the match needs. We split the resistance from the extracted network, with the four units of a side taking equal currents, as the capacitors make them do. Each plate net then has about 4.2 ohm in the path that all its units share, and 12 to 14.5 ohm in the branch of each unit, which the four branches in parallel bring to about 3.3 ohm. The shared part is the two straps in parallel, each 0.4 um of met3 for about 30 um from the unit row through the top dummy row to the buses (3.5 ohm) with its single via2 cut (3.4 ohm). The branch is the met2 track from a strap to the unit, up to about 30 um at 0.45 ohm per um, and the unit's own via stacks and strips. A side has two plate nets, so it comes to about 15 ohm.

A met4 strip 2.2 um wide over every strap column, where the leaf has no met4 because its top plates stop 1.54 um short of the side edges, took the sides to 13.6 and 13.1 ohm in a scratch copy. The router would need the leaf to declare that room before it could draw such strips. Four ohm needs every unit to reach its bus through a few um of wide metal, which a unit that brings both plates down to a met2 band cannot give, so it needs a different unit or arrangement.

The figures come from commit 74646e2 with uncommitted changes, run on 2026-12-23 at 07:45 UTC with the commands below. The column for one strap a net is the same commit with the router as committed.

## Reproducing the figures

In a scratch copy:

    make build/gds/match_cap.gds
    cp tests/cases/mim/match_cap.toml match_cap.toml
    signoff run match_cap.toml --only drc,lvs,pex,lef -j 2
    ngspice -b doc/review/match_cap.sp

doc/review/match_cap.sp reads build/signoff/match_cap/netlists/match_cap.spice from the copy's root. For the RC column, `parasitics = "rc"` goes into the [library] of match_cap.toml, and signoff and ngspice are run again.

signoff passes drc, lvs, pex and lef on match_cap, and LVS compares the merged area of each side (400 um2). `make check-match_cap` passes the centroid check (CP and CN at 60.900, 19.950 um) and the edge check (22 dummies around a 10 by 3 array).
