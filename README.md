# nitile

nitile is a Tcl package that runs inside Magic 8.3 on SKY130A. It places hand-drawn leaf cells on a grid in matched patterns, puts dummies around the pattern and a p-tap ring around the dummies, routes every net on met2 tracks and met3 straps, and writes the SPICE netlist that LVS compares the layout against. We are proving it on `rxfe`, a 2.4 GHz receive front end: a double-balanced Gilbert-cell mixer with a switched-inductor input match and a 5-bit current-steering DAC that trims the output offset.

The cells built so far are the two at the centre of the mixer, the three current mirrors that bias the core and the three of the input network. The whole front end exists as a schematic, rxfe/rxfe.sch, which signoff holds to the specification until rxfe has a layout (see Front end schematic).

| cell | tiler | pattern | devices | size (um) |
|---|---|---|---|---|
| gm_pair | cross_quad, 12 columns | A B B A repeated over B A A B repeated | M1, M2: 24 fingers of 3 um each (72 um), sources on VSS | 39.0 x 19.2 |
| lo_quad | cross_quad, 12 columns | A B C D D C B A A B C D over its half turn | M3 to M6: 12 fingers of 3 um each (36 um), M4 and M6 drain to ifp | 39.0 x 19.2 |
| fal_load | mirror, 2 rows | B C A B C B C B C over its half turn | MVR (4 fingers, diode on vload), MVP and MVN (16 fingers each, to ifp and ifn), pfet_01v8 W = 3 um, L = 0.5 um | 38.4 x 18.0 |
| bleeders | mirror, 2 rows | B C D B C A B C D B C D B C over its half turn | MBR (4 fingers, diode on vbl), M7 and M8 (20 fingers each, to drain_p and drain_n), MPR (12 fingers, to vbrf), pfet_01v8 W = 3 um, L = 0.3 um | 49.0 x 18.0 |
| bias_mirror | mirror, 2 rows | C B A C B C B D C B C A B C over its half turn | MNR (8 fingers, diode on ibias), MNB (20, to vbl), MNV (24, to vload), MND (4, to vdac), nfet_01v8 W = 3 um, L = 1 um | 73.2 x 19.2 |
| band_switch | abba, 36 columns | A B B A repeated | MSP (rfp to ap), MSN (rfn to an), gate band: 36 fingers of 3 um each (108 um) | 103.6 x 30.8 |
| match_cap | abba, 8 columns | A B B A A B B A | CP (ap to bp), CN (an to bn): four 10 x 10 um MIM units each (826 fF) | 131.8 x 59.3 |
| bias_res | abba, 12 columns | A B B A repeated | RP (gp to vbrf), RN (gn to vbrf): six res_high_po segments each in parallel (50 ohm) | 99.0 x 40.1 |

gm_pair and lo_quad use the `nfet_rf` leaf (nfet_01v8, L = 0.15 um), have one row or column of dummies on every side and a p-tap ring on VSS. A cell is twice the 0.6 um ring plus its leaves, so each is 1.2 + 14 x 2.7 um wide and 1.2 + 4 x 4.5 um high. The area that signoff reports (763.41 um2 each) is 0.125 um larger on every side, where the p-implant around the ring reaches.

The three mirror cells set the currents of the core from IBIAS. bias_mirror sinks 2.5, 3 and 0.5 times IBIAS into the references of the bleeders, the load and the DAC, fal_load mirrors its reference four times into each IF node, and bleeders mirrors its reference five times into each gm drain and three times into the gm replica. Each holds all its devices in one common-centroid array of two rows, with a row or column of dummies on every side, and fal_load and bleeders route ifp, ifn, drain_p and drain_n as rf nets (see Routing). bias_mirror has twice the fingers of the first schematic (MNR 8 instead of 4), because MNB's five leaves and MND's one cannot share the centre of two rows. The ratios and so the currents are those of the first schematic. bias_mirror sits in a p-tap ring on VSS, and the two pfet cells have none.

The three input network cells have one row or column of VSS dummies on every side and no ring, so VSS runs out onto met2 rails at both sides. band_switch takes its width from the band switch study. match_cap has its bottom plates on the L1 side (ap, an), which is the lower-impedance node and takes the larger parasitic to substrate. bias_res sets 50 ohm a side at tt, inside the 60 ohm that the match's voltage gain budget allows (doc/bias_res.md). All three route their signal nets with several straps and met4 buses, because a single thin strap put tens of ohms in series with them (see Routing).

## Commands

`make` builds every view of every cell. `make test` runs everything CI runs and passes when the tests pass.

| target | what it does |
|---|---|
| `make` | build/mag, build/gds, build/lef, build/netlist and build/sym for every cell, and build/netlist/rxfe.spice from rxfe/rxfe.sch |
| `make check` | the centroid and edge checks on every built cell, and the ring check on every cell with a ring |
| `make check-ring` | the ring check alone; prints `ring open` when a ring has a gap |
| `make test` | the tcltest suites, `make check`, `signoff run signoff/rxfe.toml`, the gain and S11 cross-checks, then prints signoff/pending |
| `make leaves` | redraws leaves/*.mag from leaves/draw.tcl and leaves/draw_*.tcl |
| `make study-switch` | the band switch sizing sweep, which rewrites studies/band_switch/report.md |
| `make study-settling` | outside CI: twotone at tt and ss with the cells extracted, at -25 and -20 dBm a tone, each after 100 ns and 300 ns of settling; rewrites studies/settling/report.md |
| `make gm-source` | outside CI: gm_pair's current at op's pin voltages at tt, rc-extracted and as its schematic (signoff/gm_pair_rc.toml, benches/gm_source.sp) |
| `make extracted-cells` | outside CI: `signoff extract` of every built cell, then op, conv, twotone, sparam and sparam5 at five corners on rxfe.spice with those extractions in place of the cells' schematics (signoff/rxfe_cells.toml); doc/front_end.md gives the figures |
| `make wiring` | outside CI, after `make extracted-cells`: the wiring capacitance of DP, DN, IFP, IFN, GP and GN in each cell that carries them |

## Tools

The project needs Magic 8.3 with the sky130A PDK under `$PDK_ROOT` (default /opt/pdk), KLayout (its `klayout -b` batch mode flattens GDS for the layout checks), xschem (it netlists rxfe.sch and the symbol test), tclsh 8.6 with tcltest, GNU make, patch, ngspice, Python 3 with scikit-rf (for the band switch study and the S11 cross-check), and the sign-off command `signoff`. `signoff run signoff/rxfe.toml` judges DRC, LVS, extraction, LEF, the specification rows and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are still unmet, the run ends in `SIGNOFF OPEN`, which means that everything that failed is on signoff/pending.

`.ci/run` installs the Debian packages and the Python package (scikit-rf) it uses, runs with an empty HOME, calls `make test` and prints signoff/pending.

## Placement spec

Each tiled cell has a spec in `specs/`, a Tcl script whose value is a dict. This is gm_pair:

```tcl
dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 12} \
    devices {A {name M1 D drain_p G gate_p S VSS B VSS}
             B {name M2 D drain_n G gate_n S VSS B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS straps 4} \
    rf      {drain_p drain_n}
```

| key | value |
|---|---|
| unit | the leaf, declared in leaves/leaves.tcl |
| pattern | rows of upper-case letters, row 0 at the top; give either pattern or tiler |
| tiler | a tiler and its options: `{abba columns N}`, `{cross_quad columns N}` or `{mirror rows R counts {A N B N ...}}` |
| devices | for each letter, the device name and the net on each terminal of the leaf |
| matched | sets of letters whose centroids must coincide (default: one set of all letters) |
| dummies | rows and columns of dummies on each side (at least one) and the net of all their terminals |
| ring | `none`, or `{kind ptap net NET}`, optionally with `straps N`: N met3 straps that carry the ring net's current from its tracks to the ring (see Routing) |
| straps | optional, `{count K}`: K straps a signal net joined by met4 buses (see Routing) |
| rf | optional, one or two nets whose tracks take the edges of the band with free slots beside them (see Routing); not with straps |

The checker reads the whole spec before anything is drawn and reports every error at once, each with the key that caused it (for example `spec error: dummies: left count 0 is below one`). It refuses an unknown or missing key, a key given twice (at the top level or inside a device, `devices`, `dummies`, `ring` or the tiler's options), an unknown leaf or a leaf with no .mag file, a letter without a device and a device without a letter, rows of unequal length, a matched set whose centroids differ in the pattern, a dummy count below one, an unknown ring kind and a net that is not a SPICE name. Because the nfet_rf body joins by abutment, it also refuses a body net that differs from the dummy and ring nets, and a row with more nets than the leaf has tracks. When any error is found nothing is written. A good spec is written to build/ through a scratch folder, and each view is renamed into place only when all four exist.

The tilers only generate letters. For two devices cross_quad puts A B B A over B A A B. For four it puts A B C D over D C B A, where the pattern maps onto itself under a half turn, so all four centroids coincide. mirror takes each device's leaf count and spreads the devices evenly along the top row, each taking the place where it lags its share most, and the bottom row is the top row read backwards. Every device therefore sits point-symmetric about the centre. In one row the right half mirrors the left and one device with an odd count takes the middle. The tiler refuses counts that cannot share the centre, naming the tiler key: an odd count in two rows, whose rows would hold unequal halves, or two odd counts in one row (for example `counts B 5, D 1 cannot share the centre of two rows, which needs every count even`).

## Leaves

A leaf is drawn in Magic with box, paint, label and port commands (leaves/draw.tcl, and one leaves/draw_NAME.tcl for each leaf added later) and committed as its .mag file. No kit cell or device generator output is used. Its FIXED_BBOX is the abutment box, and every leaf abuts copies of itself and the ring tiles on all four sides without a DRC error. Terminals are met1 ports (`D G S B` for a MOS leaf, `P M B` for a resistor segment, `CT CB` for a MIM unit with the top plate first, `T` for a tap). A MOS leaf holds a complete device with its own source and drain contacts and is symmetric about its vertical axis, so one transform serves every position.

| leaf | size (um) | contents |
|---|---|---|
| nfet_rf | 2.70 x 4.50 | two nfet_01v8 fingers, W = 3 um, L = 0.15 um, drain in the middle, a p-tap bar along the bottom |
| pfet | 2.70 x 4.50 | two pfet_01v8 fingers, W = 3 um, L = 0.15 um, drain in the middle, an n-tap bar along the bottom, in an n-well that fills the leaf |
| pfet_l0p3 | 3.00 x 4.50 | pfet with L = 0.3 um, for the bleeders |
| pfet_l0p5 | 3.40 x 4.50 | pfet with L = 0.5 um, for the VLOAD devices |
| nfet_l1 | 4.50 x 4.50 | nfet_rf with L = 1 um, for the bias mirror |
| res_hipo | 7.00 x 9.80 | one res_high_po_5p73 segment, 5.73 x 3.95 um drawn (L = 4.11 um in the netlist), P on the top head and M on the bottom one, a p-tap bar along the bottom |
| cap_mim_unit | 13.08 x 15.10 | one cap_mim_m3_1 of 10 x 10 um, top plate down through a met3 island and bottom plate through a met3 tab onto met1 strips above a five-track band |
| ring_edge | 0.45 x 0.60 | p-tap with one contact, met1 over it |
| ring_corner | 0.60 x 0.60 | p-tap with one contact, met1 over it |

leaves/leaves.tcl declares each leaf's model, size, the x centres of its terminal strips and its track band. The netlist writer takes the device sizes from there, and LVS proves that they are what was drawn. The ring closes around any array whose sides are multiples of 0.45 um.

In nfet_rf the body bar and the met1 strips on both side edges join the bodies of neighbouring leaves and the ring by abutment. Each terminal has vertical met1 strips over the band (G at both sides, S over both sources, D over the drain), and the router lands a via1 on them.

pfet is the PMOS counterpart of nfet_rf, with the same strips, band and gate positions. Its n-well fills the abutment box, so an array shares one well, and the n-tap bar stops 0.18 um short of the left, right and bottom edges so that the well encloses it where the array ends. A leaf declared with `well n` cannot have a p-tap ring, and its dummy net is the supply, so the rail port is a power port. tests/cases/specs/pfet_pair.tcl, a pair of diode-connected loads, proves the leaf through signoff's drc and lvs and our checks in tests/build.test.

The long-channel leaves are drawn by the same procedures as nfet_rf and pfet (draw_nfet and draw_pfet with the channel length as an argument). A longer gate widens each gate and moves the drain, the second gate, the right source and their strips along by the extra length, so every contact keeps its spacing to the gates, the junctions are those of nfet_rf, and the leaf stays symmetric. nfet_l1 has 0.05 um more on each side, which makes it 4.5 um wide, ten ring edge tiles, so it can sit in a ring. tests/build.test builds a two-device array of each with dummies on every side (tests/cases/specs/leaf_*.tcl) through signoff's drc and lvs.

res_hipo uses the 5.73 um wide res_high_po model, whose end resistance (68 ohm per end) has no voltage term, so short segments stay well defined. Neighbouring segments sit 1.27 um apart, so no implant has to merge across a leaf edge. In cap_mim_unit every met3 shape other than the plate must stay 1.34 um from the capm, so the capm sits 1.54 um inside both side edges. That leaves a clear met3 column on each side edge, which the leaf declares (`straps {0}`), and the router puts met3 straps only there.

MOS leaves also declare `junctions`, the drain and source area and perimeter of one finger as Magic extracts them (the perimeter includes the gate edge, and the drain that two fingers share is split between them). The netlist writer gives every finger these as AD, AS, PD and PS, so the schematic carries the junction capacitance that extraction will. For nfet_rf and pfet they are 0.42 um2 and 3.28 um for the drain and 0.87 um2 and 6.58 um for each source, and tests/junctions.test works them out again from the drawn diffusion and gates. Resistor and MIM leaves also declare `params`, the instance parameters of the reference netlist, because Magic writes the resistor length 0.16 um longer than drawn (L=4.11) and the MIM as w=10 l=10. LVS compares them exactly.

## Routing

Each row of leaves gets one met2 track for every net in the row on a 0.46 um pitch across the band. A MOS leaf's band has seven tracks and stops below the gate bar, so no track runs along a gate. A via1 joins every terminal strip to the track of its net, so every unit of a matched set has the same vias on each terminal. Each net except the ring net has one met3 strap that joins its tracks in every row and runs to the top edge of the cell, where its port is. The ring net's tracks run out over the ring's sides and land on it, and its port is on the ring's top left corner.

Without the straps key the router keeps the wiring capacitance of RF nets down. A signal track ends at its outermost via1 (0.18 um past its centre, for met2.5), and straps sit on leaf edges, where only the body strips lie under them. The nets of a row spread over the band's seven slots. The nets named by `rf` take the bottom and top slots, the slots beside them stay free while there is room, and the other nets spread over the rest. The rf straps are placed first, on the leaf edges nearest the middle of the array, which halves the longest run of their tracks. When a row's inner columns have no terminal on the ring net (lo_quad, whose sources are the IF nodes), its ring track is only two stubs from the ring to the dummy columns, it takes the slot beside the first rf net, with which it never runs side by side, and the row gets no body vias. A strap that cannot find a leaf edge inside the span of its net's tracks takes one outside and the tracks grow to it, 0.19 um past its centre so that the met2 reaches 0.085 um past the via2 cut (via2.4a, held by tests/route.test), and only when no leaf edge is free does it go anywhere on the array. `ring {... straps N}` adds N met3 straps of the ring net on free leaf edges, from the bottom ring to the top ring, with a via2 on every ring track and a via1 and via2 onto the ring at each end. gm_pair has four, 0.6 mA each at 2.4 mA, which also leave its sources a met3 path for the top's VSS mesh.

| net | before (commit 427a0e3), gm_pair + lo_quad (fF) | after, gm_pair + lo_quad (fF) | in the leaves (fF) |
|---|---|---|---|
| drain_p (DP) | 37.4 + 58.9 = 96.3 | 31.4 + 30.2 = 61.6 | 16.5 + 16.5 |
| drain_n (DN) | 41.3 + 54.9 = 96.2 | 31.2 + 31.8 = 62.9 | 16.5 + 16.5 |

These are the sums of the wiring capacitors on each net in `signoff extract` (C only), before on the layout of commit 427a0e3 and after on this one. The leaves' own share is the drain's 1.38 fF in one extracted nfet_rf leaf times 12 leaves a cell. lo_quad now has its drains (the inner diffusion) on DP and DN and its sources on the IF nodes, which alone took its DP from 58.9 to 38.4 fF and halves the junction on DP. doc/front_end.md gives what this bought, the gate nets and the share of the mirror cells on DP, DN, IFP and IFN. `make wiring` prints these sums for each cell from the extractions that `make extracted-cells` writes (studies/wiring/net_cap.py, tested in tests/wiring.test against ngspice driving the same capacitors).

A cell without a ring has no ring net, so its dummy net takes that role. Its track in every row runs past both sides of the array onto a vertical met2 rail, 0.3 um wide and 0.2 um clear of the other nets' track ends, and the cell is 0.5 um wider on each side. The dummy net gets no met3 strap, and its port is on the top of the left rail. This matters for mirrors, whose sources sit on the dummy net: in the dummy rows every strip of every leaf has a via1 on that net, which leaves no room for a via2. tests/cases/specs/mirror_dummy_source.tcl is such a mirror, and tests/build.test builds it and runs `signoff run --only drc,lvs` and our own checks on it.

With the spec key `straps {count K}` every net except the ring or rail net gets K met3 straps instead of one, spread evenly along the array and joined above it by a met4 bus of that net. The buses are 3 um wide and 0.3 um apart (a wider bus needs 0.4 um by met4.2), stacked in port order from 1.1 um above the array, and each port is a 3 um square of its bus at the middle of the array. A strap is 1.6 um wide, or 0.4 um on the strap columns of a MIM leaf until it has cleared the array. It keeps clear of its own net's via1s, lands on each track of its net with as many via2 cuts as fit (up to four), and on its bus with 4 x 7 via3 cuts. The checker refuses an unknown option, a count that is not a positive integer, more straps than the row has sites, and, by running the router, a count that leaves a strap without a place. The bus router is unchanged by the RF routing, so match_cap, bias_res and band_switch keep their layouts.

| cell | straps a net | extracted with wire resistance | as a schematic |
|---|---|---|---|
| match_cap | 2 (the most its nine inner leaf edges hold) | 16.2 / 15.6 ohm in series with CP / CN at 5.5 GHz (36.4 / 38.2 with one strap) | 0.014 ohm |
| bias_res | 6 | 52.0 / 52.1 ohm a side (65.1 / 64.2 with one strap) | 50.0 ohm |
| band_switch | 8 | Ron of MSP 11.10 ohm (32.05 with one strap), in the kit's ngspice library | 5.90 ohm, in the kit's ngspice library |

These figures come from signoff's extraction with `parasitics = "rc"` (tests/cases/signoff/band_switch_rc.toml, tests/cases/res/bias_res_rc.toml and tests/cases/mim/match_cap.toml with that line added) and the decks in doc/review, run on 2026-12-23 at commit 74646e2 with the routing changes then uncommitted. The band_switch figure was run again at commit cf7028f (`signoff run tests/cases/signoff/band_switch_rc.toml --only pex`, then `ngspice -b doc/review/band_switch_ron.sp`) and gave 11.10 ohm. match_cap and band_switch are still short of what the match needs. The rest of match_cap's resistance is in its narrow strap columns and single via2 cuts, and most of band_switch's is inside the nfet_rf leaves (doc/match_cap.md and the review table).

## Layout checks

Three checks read the built layout, never the spec's claims about it, and they read it from the GDS that `make` wrote, as signoff does. checks/flatten.py flattens build/gds/CELL.gds in KLayout, after dropping the leaves' own labels, which would otherwise name the flat nets D, G, S and B. checks/extract.tcl reads the hierarchical GDS back into Magic (build/check/CELL/CELL.mag, for the leaf positions) and extracts the flat GDS (CELL_flat.mag and CELL_flat.ext). A shape drawn in the top cell over a leaf, such as extra poly or an LVT implant, therefore reaches the extracted devices.

| check | reads | passes when |
|---|---|---|
| checks/centroid.tcl | spec, CELL.mag, flat .ext | every device (a gate, a resistor body or a MIM plate) lies at a corner that leaves.tcl declares for its leaf, with the leaf's kind, model, W and L; every leaf holds all its devices, mapped by their nets to one spec device or all on the dummy net; each spec device has the units that its letters and the leaf's fingers give; each matched set has one centroid, compared in integer nm with the sums cross-multiplied |
| checks/edges.tcl | spec, CELL.mag, flat .ext | every leaf has one transform and sits on the grid of the leaf pitch from the array origin, the spec's rows and columns are filled exactly once, and every position of the outer dummy rows and columns holds a leaf whose devices have every terminal on the dummy net |
| checks/ring.tcl | CELL.mag, flat .mag, flat .ext | a flood from outside over the tap shapes reaches neither a leaf of the array nor any extracted device |

The centroid check also judges the current direction. leaves.tcl gives, for each device of a leaf, the box Magic reports it by and the two end terminals in the order Magic lists them: for a vertical gate the left terminal first, for a resistor the top end, for a MIM the top plate. A device whose nets match a spec device with its ends exchanged (D and S, P and M, CT and CB) fails, although LVS cannot tell the two apart for a MOS or a resistor. A MOS leaf mirrored left to right and a resistor leaf turned upside down exchange their ends, and the check allows for that. The ring check counts only the tap shapes outside the array's leaves, so the body bars of a dummy row cannot close a gap in the ring. The edge check takes the array origin as the lowest corner on the grid phase that most leaves share, so the leaf that moved is the one it names.

A check that cannot read its input, meets a line it cannot parse (a box with its corners reversed, a zero scale, two devices at one corner) or finds no devices fails. LVS is signoff's own `lvs` check, and we write none of our own.

## Band switch study

The switch MS shorts L1 of each RF input in the 5 GHz band. A wide switch has a low Ron but a large parasitic capacitance, so `make study-switch` (studies/band_switch/size.tcl) sweeps MS from 12 to 396 um in 12 steps, each width built of nfet_rf fingers (W/3 fingers of 3 um, L = 0.15 um) as the layout builds it. Every width runs in its own ngspice session with one thread, in build/study/band_switch/WIDTH/, up to the core count in parallel. Each run measures Ron from the DC slope at VGS = 1.8 V, Cp on and off as a pi model from the Y matrix at 1 GHz, and the insertion loss of L1 (4.04 nH with 7.77 ohm, Q = 8 at 2.45 GHz) in parallel with MS between 50 ohm ports, at 5.5 GHz with MS on and at 2.45 GHz with it off. studies/band_switch/loss.py computes the same loss again with scikit-rf from the measured Ron and Cp. The study, the decks in doc/review (all but vload_corners.sp) and the Ron of tests/figures.test load the kit's ngspice library, not the combined models that signoff's benches load, and the switch's on-resistance is higher in the combined models.

The run fails when a cross-check misses or when the least on-state loss lies at a sweep end.

| cross-check | agreement |
|---|---|
| Ron, DC slope against Re Z at 10 MHz | 10 % at every width |
| Ron x W | every width within 10 % of the median |
| Cp, pi model against the BSIM4 operating-point capacitances | 20 % |
| loss, .sp against scikit-rf | 0.2 dB at every width, both states |

studies/band_switch/report.md is generated by the run and names its commit, date and command. It gives the least on-state loss (0.657 dB) at 108 um, and band_switch is built at that width (a test compares the two). The full sweep takes about 40 s on 8 cores and is run outside CI with its report committed. It also draws the loss against width into build/study/band_switch/loss.png when matplotlib is installed, and that plot is never committed. CI runs the short form (12, 96 and 396 um, in tests/study.test), which exercises both loss computations and the cross-checks in under a minute.

## Front end schematic

rxfe/rxfe.sch is the whole front end in xschem: the three input network cells, gm_pair and lo_quad as their own subcircuits, and the LO coupling and bias, bleeders, loads, bias mirror, gm replica and 5-bit DAC as kit devices with one instance per finger. `make` writes an xschem symbol for every tiled cell into build/sym (nitile/symbol.tcl, pins in the order of the cell's .subckt line) and netlists rxfe.sch into build/netlist/rxfe.spice with rxfe/xschemrc and a HOME under build/, because CI runs with none. doc/front_end.md describes the circuit, its bias and the choice of the LO bias, and gives the figures of every row at every corner.

signoff/rxfe.toml lists rxfe with no layout yet, so signoff holds its schematic to each row (the ROW/schematic items) at tt, ss, ff, sf and fs, and iip3_mismatch over ten samples at tt. The rows themselves stay on signoff/pending until rxfe is laid out.

| bench | what it runs | figures |
|---|---|---|
| benches/op.sp | operating point with the LO at its common mode, AC probe of the IF nodes, 130 ns with the LO running, then a DC sweep of a test current into VBRF with the IF pins held at their operating point | gm_ms (from the supply current), rout_ohm, core_ma (mean over the window), and ifcm_v, vbrf_v, vlob_v, quad_vds_v for the design note |
| benches/conv.sp | one tone at fLO + 10 MHz, -30 dBm | gain_db, core_gain_db, gain_sign, gain_avail_db (IF over half the source EMF) and vlob_drift_mv |
| benches/twotone.sp | tones at fLO + 30 and + 40 MHz, -20 dBm each | iip3_dbm, the worse of IM3 at 20 and 50 MHz, and vlob_drift_mv |
| benches/sparam.sp | .sp from 2.4 to 2.5 GHz, then from 1.5 to 3.5 GHz, and an AC run with a test current into the gates | s11_max_db over the band, and s11_min_db and s11_min_ghz of the wide sweep; writes sdd11.txt and zgate.txt for the cross-check |
| benches/sparam5.sp | .sp from 5.15 to 5.85 GHz with BAND high and the inductors' R for Q = 8 at 5.5 GHz | s11_max_db, and band_v and r1_ohm to show the setting |

Every bench includes benches/fixture.inc, which holds the 50 ohm ports, L1 (3.9 nH) and L2 (1.5 nH) with series R for Q = 8 at 2.45 GHz, the LO (0.55 V peak a side), 40 uA into IBIAS, 1 pF on each IF pin, BAND low and the DAC at mid code. Every transient steps at 10 ps at most and ends in a 100 ns window. conv and twotone settle for 100 ns before it, and op, which only takes the mean supply current, for 30 ns. benches/window.inc puts the simulator's points onto 2^13 + 1 grid points by cubic interpolation (ngspice's `interpolate` with `polydegree` 3), drops the closing point, refuses a window that is not a power of two or not 100 ns long, sets `specwindow=none` and runs ngspice's fft, so bin k is exactly k x 10 MHz. tests/fft.test runs the same window on ideal sources. doc/run_table.md gives where the time of a run goes (studies/profile/run.sh prints ngspice's counts for one run folder of signoff), the seconds of every run, and the check of the steps against half steps and of the settling against 50 ns more (studies/steps/check.sh). Each bench's `minutes` in signoff/rxfe.toml is only a guard against a hung run, at least three times the slowest run that the run table records on 2 loaded cores.

conv and twotone also print vlob_drift_mv through benches/drift.inc: VLOB's mean over the second half of the window less its mean over the first, as a magnitude in mV. Our own row vlob_drift in signoff/rxfe.toml holds conv's figure to at most 0.15 mV at every corner, so that the LO bias has settled before the window opens. doc/front_end.md (LO bias) says why the row reads conv and not twotone, and `make study-settling` checks twotone itself against a run with 300 ns of settling.

The two S-parameter benches drive RFP and RFN as two 50 ohm ports, because ngspice's .sp needs at least two, and take Sdd11 = (S11 - S12 - S21 + S22) / 2. A port source has its 50 ohm inside, so the ports sit on RFP and RFN and the fixture's own source resistors hang open. sparam5 reaches the 5 GHz band through `alterparam` (band_on and f0) and `reset`, so the fixture stays the same for every bench.

`make test` ends with two cross-checks at tt. `python3 crosscheck/gain.py` on the logs of op and conv compares core_gain_db with (2/pi) gm R_L and fails beyond 1.5 dB. `python3 crosscheck/s11.py` builds one side of the match in scikit-rf (L1 and L2 as in the fixture, the band switch's off-state pi from the band switch study, the MIM capacitance from the kit's card, and the gate impedance that sparam measured) and compares its reflection with sparam's Sdd11 from 1.5 to 3.5 GHz. It fails beyond 0.02 in complex reflection at any point, when the two minima are more than 2 % apart in frequency, or when either minimum lies at a sweep end.

## Tests

`tclsh tests/all.tcl` runs every tests/*.test in its own tclsh and prints `tcltest: N passed, N failed`. Test inputs we write are in tests/cases/. The checks have small hand-written .mag and .ext cases in tests/cases/checks/centroid, edges and ring, and built cases in tests/cases/checks/built. Each built case is a patch, marked as a deliberate test bug in its first lines, that the test applies to a scratch copy of the repository before it builds and extracts one cell and runs the checks. Most are one grid step past the limit (a unit, a column or a ring tile moved by 5 nm, a gate 0.155 um long, a resistor body 3.955 um long, a capm 10.005 um wide). tests/res.test and tests/mim.test hold the built cases of bias_res and match_cap, and tests/build.test those of the pfet_pair test cell and the signoff run of the long-channel leaves' test cells. The mirror cells' built cases are in tests/checks.test: an MVP gate of fal_load 0.505 um long, an M7 unit of bleeders moved by 5 nm, an MNV unit of bias_mirror with drain and source exchanged and a bottom ring tile of bias_mirror moved by 5 nm. tests/pattern.test holds the mirror tiler on the three cells' counts, an odd count one past even in two rows, two odd counts in one row in both orders, and missing, garbled, repeated, zero and stray counts and rows. tests/wiring.test runs the wiring capacitance sum on a hand-written extraction: both node orders, a value in pF and aF, a net without capacitors, an unknown unit, a negative, zero or nan value, a short line, both ends on one net, a missing netlist and a byte that is no UTF-8, and ngspice driving the same capacitors must read the same figure within 0.1 %. tests/study.test tests the band switch study's ngspice reader, cross-checks and optimum picker on hand-written logs in tests/cases/study, and runs the short sweep. tests/fft.test runs the benches' FFT window on ideal sources, a window one point too long and a window that joins the points with straight lines. tests/settling.test runs the settling study's checker (studies/settling/check.py) on hand-written logs: differences of 0.099 and 0.101 dB, slopes just inside and just past 2.9 and 3.1, worst values in both orders, and missing, garbled, doubled and failed logs. tests/drift.test runs benches/drift.inc on ramps of 0.3 mV either way and just above and below it, a tone on an even bin under a ramp, a sine on the 10 MHz bin (4 / pi of its amplitude) and a probe without a VLOB net. tests/run_table.test tests the run table's slowest-run pick, its guard check (a bench one second past three times its slowest run fails) and its comparison of two runs' figures (0.05 dB, 0.5 %) on hand-written cases, and holds signoff/rxfe.toml to doc/run_table.md. It reads a spec folder named from the working directory, and an unknown subcommand or a wrong argument count fails with the usage. tests/profile.test runs the profile script on a small deck and on a missing, a garbled and a transient-free one. tests/crosscheck.test feeds the gain cross-check logs cut from a real op and conv run, just past 1.5 dB either way, a gm of 0.5 mS, missing or garbled figures and a wrong argument count. tests/junctions.test works out the nfet_rf and pfet junction figures from the drawn diffusion and gates, checks that every finger of gm_pair carries them, and refuses a garbled, negative or missing junction. tests/rf.test holds the RF routing of gm_pair and lo_quad: the slots of the rf tracks and the stub beside them, no met2 over a gate bar, straps on leaf edges with the drain straps in the middle, no body vias in lo_quad's device rows, the ring straps, the slot planner in both orders of the rf nets, and the spec checker's refusals of the rf key and of ring straps. tests/s11.test runs the S11 cross-check on the sweep of a tt run, on reflections just past 0.02, minima at either sweep end and minima just past 2 % apart either way, and on missing or garbled inputs, among them a zero or negative L1, L2, f0 or switch Cp and f0 written as 2450meg. tests/headroom.test runs the headroom study's reader (studies/headroom/check.py) on edited copies of a tt log: an MPL finger just inside and just past 1e-5 of its copy, first or last, finger and copy counts one off either way, each figure left out in turn, and missing, garbled, repeated and non-finite figures, ngspice warnings and a missing log or netlist. tests/symbol.test netlists a one-instance schematic of gm_pair and the rxfe schematic with xschem. tests/figures.test holds the hand calculations that reported figures are compared with: the gm_pair centroid, the switch's Ron at 108 um by the square law (5.60 ohm against 5.90 simulated), bias_res from the resistor card (50.02 ohm a side) and one MIM unit (207.6 fF against 206.6 fF in the kit's model). A failing test that is listed in tests/misses.txt with its reason is a known miss: it is printed and does not fail the run. Tests that need Magic, KLayout, xschem, ngspice, scikit-rf or signoff fail when the tool is missing, and are never skipped.

The planted faults are patches in tests/cases/faults/. signoff applies each to a copy, runs `make`, and requires `make check-ring` to fail and print `ring open`.

| fault | patch |
|---|---|
| cut_tap_ring | drops one edge tile from the left side of gm_pair's ring |
| cut_tap_ring_bottom | drops one edge tile from the bottom side, where the bottom dummy row's body bars run just inside the ring |

## Status

signoff/pending lists every row, cell and fault of the specification that is not built or met yet, and CI prints it. The review table of the plan is doc/design_review.rst.
