# bias_res

bias_res holds the two res_high_po arrays that tie the gm gates to VBRF. RP runs from GP to VBRF and RN from GN to VBRF. They set the DC bias of each gate and give the input its real part. VBRF is a virtual ground for the differential signal, so each side should present 50 ohm, which is half of the 100 ohm differential source of the bench. The gain budget of the match bounds the resistance near 60 ohm from above, and the inductor losses add to it in series, so we aim at 50 ohm and not above.

The cell is one abba row of 12 `res_hipo` leaves (A B B A three times) between one column of dummies on each side and one row above and below, with every dummy terminal on VSS. Each leaf is one sky130_fd_pr__res_high_po_5p73 segment, and the six segments of a device are in parallel, so a side is R_segment / 6.

| port | net |
|---|---|
| gp | P of the six RP segments (GP of the front end) |
| gn | P of the six RN segments (GN) |
| vbrf | M of every segment (VBRF) |
| VSS | substrate and every dummy terminal, on the left met2 rail |

The cell is 99.0 x 40.1 um: 14 x 3 leaves of 7.00 x 9.80 um, 0.5 um for the rail on each side, and 10.7 um above the array for the met4 buses of the six straps a net (see Wire resistance).

## Choice of segment

The 5.73 um wide model has the simplest end. Its end resistance is a fixed 68.05 ohm at small signal, while the 1.41 and 2.85 um models put a voltage term in the end that depends on 1/l and is large at 0 V. At 2.85 um a segment with L = 0.6 um simulates higher than one with L = 1 um (368 against 346 ohm), so short segments of the narrower models are poorly defined as well as poorly matched.

For 5.73 um a segment is 68.05 + 56.46 L ohm at 27 C, where L is the length in the netlist. A side of N/2 segments must give 50 ohm, so R_segment = 25 N.

| columns N | drawn length (um) | R_segment (ohm) | end share | sigma of a side | C at the gate |
|---|---|---|---|---|---|
| 8 | 2.18 | 200 | 34 % | 0.37 % | 11 fF |
| 12 | 3.95 | 300 | 23 % | 0.26 % | 21 fF |
| 16 | 5.72 | 400 | 17 % | 0.20 % | 33 fF |

The sigma comes from the mismatch terms of the model (body 0.037 / sqrt(W L), end 1 %). We take N = 12. At N = 8 the segment is less than half as long as it is wide and the contact carries a third of the resistance. N = 16 adds capacitance at the gate and a wider cell for little gain in matching.

Magic extracts the drawn length between the contact heads and writes L as that length plus 0.16 um (the marker reaches 0.08 um into each head), so the leaf is drawn 3.95 um long and leaves.tcl gives `l 3.95` and `params {L=4.11}`. LVS compares L and fails at 4.06 against 4.11.

## Simulated resistance

doc/review/bias_res.sp puts the twelve segments of the reference netlist on ideal sources, drives GP and GN with +10 and -10 mV and holds VBRF at 0 V. It was run on 2026-12-23 with ngspice 45 and the PDK's tt models, one thread:

    ngspice -b doc/review/bias_res.sp

| figure | value |
|---|---|
| R per side, GP and GN, at tt, 27 C | 50.02 ohm |
| Z of GP at 2.45 GHz | 50.00 - j0.81 ohm |
| Z of GP at 5.5 GHz | 49.95 - j1.81 ohm |
| R per side at -40 C and 125 C | 48.90 and 52.42 ohm |
| mean, sigma of a side and sigma of GP - GN, 200 samples at tt_mm | 50.01, 0.118 and 0.171 ohm |

The end resistance is inside the model, so 50.02 ohm counts it. The reactance is the substrate capacitance of the segments, about 21 fF at the gate, which the match absorbs with the gate capacitance. The ss and ff libraries use the typical resistor models, so the value does not change with the MOS corner. The mismatch figures come from doc/review/bias_res_mismatch.sp (`ngspice -b doc/review/bias_res_mismatch.sp`, 23 s), whose sigma agrees with the model terms in the table above. tests/res.test simulates the netlist that `make` writes in the same way and requires each side within 5 % of 50 ohm.

## The leaf

res_hipo is 7.00 x 9.80 um. The body is 5.73 x 3.95 um with its lower left corner at (0.635, 3.07), and a contact head 2.16 um long at each end. A p-tap bar along the bottom and met1 strips 0.17 um wide on both side edges carry the substrate, so the bodies of abutting leaves join as in nfet_rf.

| terminal | where |
|---|---|
| P | top head, met1 strips 1.1 um wide centred at x = 1.00 and 6.00 um, from y = 3.90 um up to the head |
| M | bottom head, met1 strips centred at x = 2.60 and 4.40 um, from the head up to y = 6.20 um |
| B | tap bar (met1 from y = 0 to 0.36 um) and both side strips |

The track band holds five met2 tracks from y = 4.125 um on a 0.46 um pitch, over the middle of the body, where both ends have their strips. Magic lists the top head first, so the leaf declares its corner as `{0.635 3.07 6.365 7.02 P M}`. The bodies of side neighbours are 1.27 um apart and the top head ends 0.62 um below the tap bar of the leaf above, so RPM, NPC and PSDM of neighbouring leaves keep their spacings without merging across a leaf edge.

## Wire resistance

The resistance above is the schematic one, and the routing adds to it. Each net but VSS gets six met3 straps spread evenly along the 98 um row (spec key `straps {count 6}`). A strap is 1.6 um wide and lands on its net's met2 track with a row of four via2 cuts. Above the array the straps of a net join on a met4 bus 3 um wide (gp nearest the array, then vbrf, then gn, 0.3 um apart), each through 4 x 7 via3 cuts, and the port is a 3 um square of the bus at the middle of the row. The cell is 10.7 um taller for the buses. signoff extracts wire resistance when the cell has `parasitics = "rc"` (tests/cases/res/bias_res_rc.toml), and doc/review/bias_res_wiring.sp simulates that netlist:

    make build/gds/bias_res.gds
    signoff run tests/cases/res/bias_res_rc.toml --only drc,lvs,pex,lef -j 2
    ngspice -b doc/review/bias_res_wiring.sp

| figure | schematic | one strap a net | six straps a net and buses |
|---|---|---|---|
| R per side, differential drive (GP, GN) | 50.02, 50.02 ohm | 65.05, 64.16 ohm | 52.02, 52.10 ohm |
| GP to VBRF, GN at VBRF | 50.02 ohm | 72.35 ohm | 52.42 ohm |
| capacitance at GP, 2.45 GHz | | 41.7 fF | 107.7 fF |
| cell | | 99.0 x 29.4 um | 99.0 x 40.1 um |

A side now has 2.0 ohm of wiring, inside the 5 ohm that the 55 ohm aim leaves. With one strap the GP side had about 7 ohm from the track, 3.4 ohm from the single via2 and 1.8 ohm from the strap. Six straps cut each track's run to about 16 um between straps, and the via2 rows and the buses take a few tenths of an ohm. About 1.7 ohm stays even with twelve straps a net, which puts it in the leaves and their via1s. The count trades resistance against capacitance at the gate. In a scratch copy the side came to 52.9, 52.3, 52.0, 51.9 and 51.8 ohm with 3, 4, 6, 9 and 12 straps a net, while the capacitance at GP rose from 89.6 to 97.3, 107.7 and 143.8 fF (3, 4, 6 and 12 straps). Past six the resistance hardly moves, so we took six, which is also one strap for each segment of a side. Most of the added capacitance comes with the buses, since three straps a net already give 89.6 fF, and each strap beyond that adds about 2 fF. The match must absorb it together with the gate's.

The figures come from commit 74646e2 with uncommitted changes, run on 2026-12-23 at 07:46 UTC with the commands above. The column for one strap a net is the same commit with the router as committed. The pex netlist that the benches simulate by default carries capacitance only (`parasitics = "c"`), so the benches will not see the wire resistance unless bias_res is extracted with it.
