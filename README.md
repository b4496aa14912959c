# nitile

nitile is a Tcl package that runs inside Magic 8.3 on SKY130A. It places hand-drawn leaf cells on a grid in matched patterns, puts dummies around the pattern and a p-tap ring around the dummies, routes every net on met2 tracks and met3 straps, and writes the SPICE netlist that LVS compares the layout against. We are proving it on `rxfe`, a 2.4 GHz receive front end: a double-balanced Gilbert-cell mixer with a switched-inductor input match and a 5-bit current-steering DAC that trims the output offset.

The first cells are the two at the centre of the mixer.

| cell | tiler | pattern | devices | size (um) |
|---|---|---|---|---|
| gm_pair | cross_quad, 8 columns | A B B A A B B A over B A A B B A A B | M1, M2: 16 fingers of 3 um each (48 um) | 28.2 x 19.2 |
| lo_quad | cross_quad, 4 columns | A B C D over D C B A | M3 to M6: 4 fingers of 3 um each (12 um) | 17.4 x 19.2 |

Both use the `nfet_rf` leaf (nfet_01v8, L = 0.15 um), have one row or column of dummies on every side and a p-tap ring on VSS. A cell is twice the 0.6 um ring plus its leaves, so gm_pair is 1.2 + 10 x 2.7 um wide and 1.2 + 4 x 4.5 um high. The area that signoff reports (553.35 and 343.29 um2) is 0.125 um larger on every side, where the p-implant around the ring reaches.

## Commands

`make` builds every view of every cell. `make test` runs everything CI runs and passes when the tests pass.

| target | what it does |
|---|---|
| `make` | build/mag, build/gds, build/lef and build/netlist for every cell |
| `make check` | the centroid and edge checks on every built cell, and the ring check on every cell with a ring |
| `make check-ring` | the ring check alone; prints `ring open` when a ring has a gap |
| `make test` | the tcltest suites, `make check`, `signoff run signoff/rxfe.toml`, then prints signoff/pending |
| `make leaves` | redraws leaves/*.mag from leaves/draw.tcl |

## Tools

The project needs Magic 8.3 with the sky130A PDK under `$PDK_ROOT` (default /opt/pdk), KLayout (its `klayout -b` batch mode flattens GDS for the layout checks), tclsh 8.6 with tcltest, GNU make, patch, and the sign-off command `signoff`. `signoff run signoff/rxfe.toml` judges DRC, LVS, extraction, LEF, the specification rows and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are still unmet, the run ends in `SIGNOFF OPEN`, which means that everything that failed is on signoff/pending.

`.ci/run` installs the Debian packages it uses, runs with an empty HOME, calls `make test` and prints signoff/pending.

## Placement spec

Each tiled cell has a spec in `specs/`, a Tcl script whose value is a dict. This is gm_pair:

```tcl
dict create \
    unit    nfet_rf \
    tiler   {cross_quad columns 8} \
    devices {A {name M1 D drain_p G gate_p S tail B VSS}
             B {name M2 D drain_n G gate_n S tail B VSS}} \
    dummies {left 1 right 1 top 1 bottom 1 net VSS} \
    ring    {kind ptap net VSS}
```

| key | value |
|---|---|
| unit | the leaf, declared in leaves/leaves.tcl |
| pattern | rows of upper-case letters, row 0 at the top; give either pattern or tiler |
| tiler | a tiler and its options: `{abba columns N}` or `{cross_quad columns N}` |
| devices | for each letter, the device name and the net on each terminal of the leaf |
| matched | sets of letters whose centroids must coincide (default: one set of all letters) |
| dummies | rows and columns of dummies on each side (at least one) and the net of all their terminals |
| ring | `none`, or `{kind ptap net NET}` |

The checker reads the whole spec before anything is drawn and reports every error at once, each with the key that caused it (for example `spec error: dummies: left count 0 is below one`). It refuses an unknown or missing key, a key given twice (at the top level or inside a device, `devices`, `dummies`, `ring` or the tiler's options), an unknown leaf or a leaf with no .mag file, a letter without a device and a device without a letter, rows of unequal length, a matched set whose centroids differ in the pattern, a dummy count below one, an unknown ring kind and a net that is not a SPICE name. Because the nfet_rf body joins by abutment, it also refuses a body net that differs from the dummy and ring nets, and a row with more nets than the leaf has tracks. When any error is found nothing is written. A good spec is written to build/ through a scratch folder, and each view is renamed into place only when all four exist.

The tilers only generate letters. For two devices cross_quad puts A B B A over B A A B. For four it puts A B C D over D C B A, where the pattern maps onto itself under a half turn, so all four centroids coincide.

## Leaves

A leaf is drawn in Magic with box, paint, label and port commands (leaves/draw.tcl) and committed as its .mag file. No kit cell or device generator output is used. Its FIXED_BBOX is the abutment box, and every leaf abuts copies of itself and the ring tiles on all four sides without a DRC error. Terminals are met1 ports (`D G S B` for a MOS leaf, `T` for a tap). A MOS leaf holds a complete device with its own source and drain contacts and is symmetric about its vertical axis, so one transform serves every position.

| leaf | size (um) | contents |
|---|---|---|
| nfet_rf | 2.70 x 4.50 | two nfet_01v8 fingers, W = 3 um, L = 0.15 um, drain in the middle, a p-tap bar along the bottom |
| ring_edge | 0.45 x 0.60 | p-tap with one contact, met1 over it |
| ring_corner | 0.60 x 0.60 | p-tap with one contact, met1 over it |

leaves/leaves.tcl declares each leaf's model, size, the x centres of its terminal strips and its track band. The netlist writer takes the device sizes from there, and LVS proves that they are what was drawn. The ring closes around any array whose sides are multiples of 0.45 um.

In nfet_rf the body bar and the met1 strips on both side edges join the bodies of neighbouring leaves and the ring by abutment. Each terminal has vertical met1 strips over the band (G at both sides, S over both sources, D over the drain), and the router lands a via1 on them.

## Routing

Each row of leaves gets one met2 track for every net in the row, in port order, on a 0.46 um pitch across the band. A via1 joins every terminal strip to the track of its net, so every unit of a matched set has the same vias on each terminal. Each net except the ring net has one met3 strap that joins its tracks in every row and runs to the top edge of the cell, where its port is. The ring net's tracks run out over the ring's sides and land on it, and its port is on the ring's top left corner.

A cell without a ring has no ring net, so its dummy net takes that role. Its track in every row runs past both sides of the array onto a vertical met2 rail, 0.3 um wide and 0.2 um clear of the other nets' track ends, and the cell is 0.5 um wider on each side. The dummy net gets no met3 strap, and its port is on the top of the left rail. This matters for mirrors, whose sources sit on the dummy net: in the dummy rows every strip of every leaf has a via1 on that net, which leaves no room for a via2. tests/cases/specs/mirror_dummy_source.tcl is such a mirror, and tests/build.test builds it and runs `signoff run --only drc,lvs` and our own checks on it.

## Layout checks

Three checks read the built layout, never the spec's claims about it, and they read it from the GDS that `make` wrote, as signoff does. checks/flatten.py flattens build/gds/CELL.gds in KLayout, after dropping the leaves' own labels, which would otherwise name the flat nets D, G, S and B. checks/extract.tcl reads the hierarchical GDS back into Magic (build/check/CELL/CELL.mag, for the leaf positions) and extracts the flat GDS (CELL_flat.mag and CELL_flat.ext). A shape drawn in the top cell over a leaf, such as extra poly or an LVT implant, therefore reaches the extracted devices.

| check | reads | passes when |
|---|---|---|
| checks/centroid.tcl | spec, CELL.mag, flat .ext | every gate lies at a gate position that leaves.tcl declares for its leaf, with the leaf's model, W and L; every leaf holds all its gates, mapped by their nets to one spec device or all on the dummy net; each device has the transistors that its letters and the leaf's fingers give; each matched set has one centroid, compared in integer nm with the sums cross-multiplied |
| checks/edges.tcl | spec, CELL.mag, flat .ext | every leaf has one transform and sits on the grid of the leaf pitch from the array origin, the spec's rows and columns are filled exactly once, and every position of the outer dummy rows and columns holds a leaf whose transistors have every terminal on the dummy net |
| checks/ring.tcl | CELL.mag, flat .mag, flat .ext | a flood from outside over the tap shapes reaches neither a leaf of the array nor any extracted device |

The centroid check also judges the current direction. leaves.tcl gives, for each gate of a MOS leaf, the terminal on its left and on its right, and Magic lists the left terminal of a vertical gate first. A gate whose nets match a spec device with drain and source exchanged fails, although LVS cannot tell the two apart. The ring check counts only the tap shapes outside the array's leaves, so the body bars of a dummy row cannot close a gap in the ring. The edge check takes the array origin as the lowest corner on the grid phase that most leaves share, so the leaf that moved is the one it names.

A check that cannot read its input, meets a line it cannot parse (a box with its corners reversed, a zero scale, two devices at one corner) or finds no devices fails. LVS is signoff's own `lvs` check, and we write none of our own.

## Tests

`tclsh tests/all.tcl` runs every tests/*.test in its own tclsh and prints `tcltest: N passed, N failed`. Test inputs we write are in tests/cases/. The checks have small hand-written .mag and .ext cases in tests/cases/checks/centroid, edges and ring, and built cases in tests/cases/checks/built. Each built case is a patch, marked as a deliberate test bug in its first lines, that the test applies to a scratch copy of the repository before it builds and extracts one cell and runs the checks. Most are one grid step past the limit (a unit, a column or a ring tile moved by 5 nm, a gate 0.155 um long). A failing test that is listed in tests/misses.txt with its reason is a known miss: it is printed and does not fail the run. Tests that need Magic, KLayout or signoff fail when the tool is missing, and are never skipped.

The planted faults are patches in tests/cases/faults/. signoff applies each to a copy, runs `make`, and requires `make check-ring` to fail and print `ring open`.

| fault | patch |
|---|---|
| cut_tap_ring | drops one edge tile from the left side of gm_pair's ring |
| cut_tap_ring_bottom | drops one edge tile from the bottom side, where the bottom dummy row's body bars run just inside the ring |

## Status

signoff/pending lists every row, cell and fault of the specification that is not built or met yet, and CI prints it. The review table of the plan is doc/design_review.rst.
