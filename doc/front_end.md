# Front end schematic

rxfe/rxfe.sch holds every device of the front end except the two inductors of each side, and `make` netlists it into build/netlist/rxfe.spice. Until rxfe has a layout, signoff holds this netlist to the rows of the specification at the five corners and over ten mismatch samples. The tiled cells (band_switch, match_cap, bias_res, gm_pair, lo_quad, fal_load, bleeders, bias_mirror) appear as their own subcircuits, and the rest are kit devices with one instance per finger. The kit's pfet models pick a wrong bin when a device has nf > 1, so no device uses nf or mult.

## Signal path

Each RF pin runs through L1 (with MS across it), the series MIM capacitor and L2 to a gate of the gm pair. bias_res ties both gates to VBRF, which is a virtual ground for the differential signal and the diode voltage of the gm replica for the DC. M1 and M2 have their sources on VSS. Each drain feeds two quad devices and a bleeder, and the quad devices M4 and M6 go to IFP, M3 and M5 to IFN, so IFP rises when GP - GN and LOP - LON are both positive. In lo_quad the quad's inner diffusion (the drain of the leaf, shared by two fingers) faces the gm drains and the two outer ones the IF nodes, because DP and DN are the RF nodes and the outer diffusions carry twice the junction and the coupling to the gates. Each IF node has its diode-connected load, a VLOAD device and one side of the DAC.

| device | model | fingers x W / L (um) | bias at tt |
|---|---|---|---|
| M1, M2 (gm_pair) | nfet_01v8 | 24 x 3 / 0.15 | 1.18 mA each |
| M3 to M6 (lo_quad) | nfet_01v8 | 12 x 3 / 0.15 | 0.34 mA each at the operating point |
| M7, M8 (bleeders) | pfet_01v8 | 20 x 3 / 0.3 | 0.49 mA each |
| MDP, MDN load diodes | pfet_01v8 | 5 x 3 / 0.15 | 0.20 mA each |
| MVP, MVN VLOAD devices (fal_load) | pfet_01v8 | 16 x 3 / 0.5 | 0.45 mA each |
| MU0 to MU4 DAC units | pfet_01v8 | 1, 2, 4, 8, 16 x 1 / 2 | 1.77 uA a unit |
| MS0P to MS4N DAC switches | pfet_01v8 | 2 x 3 / 0.15 | |

The bias figures in these tables are the operating point of signoff's op deck at tt in the run of commit cfce037, rerun with ngspice printing each finger's drain current. They were not taken again after the changes of this note's Results, which moved the quad's drain-source voltage and R_L.

## Bias

The bench sources 40 uA into IBIAS. MNR (8 fingers, nfet_01v8 3 / 1) mirrors it into three sink legs: MNB (20 fingers) feeds the bleeder reference MBR, MNV (24 fingers) the VLOAD reference MVR, and MND (4 fingers) the DAC reference MDR. Every reference has at least four fingers of the device it sets. The four sit in one common-centroid array, bias_mirror, and MBR with M7, M8 and MPR in another, bleeders, and MVR with MVP and MVN in a third, fal_load.

bias_mirror has twice the fingers of the first schematic (MNR 4, MNB 10, MNV 12, MND 2). A leaf holds two fingers, so MNB was five leaves and MND one, and in two rows a device with an odd leaf count cannot have its centroid on the array's centre, since its rows would hold unequal halves. One row does not help either, because the middle place takes only one odd device. Doubling every finger keeps the ratios and so every current, and halves MNR's current density. The added gates put about 0.5 pF more on IBIAS (28 fingers of 3 um2 at roughly 8 fF per um2 and two thirds of it in saturation), which slows only the start-up, since every bench starts from the operating point.

| reference | fingers | current at tt | sets |
|---|---|---|---|
| MNR | 8 x 3 / 1 | 40 uA (IBIAS) | MNB, MNV, MND |
| MBR | 4 x 3 / 0.3 | 99 uA | M7, M8 (ratio 5) and MPR (ratio 3) |
| MVR | 4 x 3 / 0.5 | 116 uA | MVP, MVN (ratio 4) |
| MDR | 11 x 1 / 2 | 19.5 uA | the 31 DAC units and MPL |
| MREP over MRQ | 6 and 12 x 3 / 0.15 | 290 uA from MPR | M1, M2 (ratio 4) through VBRF |

The gm replica is fed by MPR, a PMOS leg of the bleeder reference, since an NMOS sink leg cannot feed an NMOS diode. A plain diode-connected replica sits at VDS = VBRF, about 0.8 V, while the gm drains sit lower, and the drain-voltage difference changes with the corner. At L = 0.15 um that moved the gm current by several percent between ss and ff in our tuning runs. All of it lands in the load diodes, because their current is the gm current less the bleeder, VLOAD and DAC currents, and the gain spread over the corners grew with it. MRQ, a copy of a quad device with its gate on the quad's bias VLOB, now sits on top of MREP and holds MREP's drain where the quad holds the gm drains. In the signoff run below the gm current stays within 1.155 to 1.206 mA over the five corners.

## LO bias

The LO reaches the quad gates through two MIM capacitors (CLP, CLN, 20 x 20 um), and each gate is biased from VLOB through 1.65 kohm (RLP, RLN, three res_high_po_0p35 segments of L = 4 um in parallel, all values at tt). VLOB follows the IF common mode. RCP and RCN (one such segment each, 4.9 kohm) take the common mode of IFP and IFN at CMS, and MLS, a diode-connected nfet_01v8_lvt of 72 fingers of 3 um at L = 0.15 um, stands on CMS and is fed about 15.6 uA by MPL, nine DAC units. VLOB is therefore the IF common mode plus one NMOS gate-source voltage and the 39 mV that MLS's current drops across RCP and RCN in parallel, so the quad's source sits a nearly constant drain-source voltage below its drains while the IF common mode moves by 0.2 V over the corners. The slow NMOS corners get a larger step, as their quad needs.

We chose this over the two other ways. A fixed LO common mode was ruled out by the plan's own runs (no value held 2 dB of IIP3 margin at sf and ff together). A common-mode loop on VLOAD would move the load share, which sets IIP3 more than anything else, and VLOAD is the pin through which the loadbias bench overrides the share.

The network must settle within the 100 ns before each bench window. The transient starts from the operating point with the LO off. Once the LO runs, the IF common mode drops by 80 to 100 mV as the quad switches, and VLOB follows it down by 84 to 105 mV (studies/headroom). It settles with one time constant, the capacitance of LGP and LGN (CLP or CLN and the quad gates, about 1 pF each) charged through MLS's 1/gm, half of RCP and RCN and half of RLP and RLN. If it still moves in the window, the gain drifts and smears each tone into its neighbouring bins, which reads as a third-order product that grows 1:1 with the input. conv and twotone therefore print vlob_drift_mv, VLOB's mean over the second half of the window less its mean over the first half, and our own row vlob_drift holds conv's figure to at most 0.15 mV at every corner. At that drift the residue lies about 39 dB below twotone's IM3 products, and every bin reads within 0.1 dB of a settled one.

The row reads conv because a steady tone on an odd bin k of the window moves the two half means apart by 4 / (pi k) of its amplitude, while an even bin cancels (tests/drift.test). conv's single tone puts nothing on an odd bin of the common mode. twotone's tones put their difference product, at 10 MHz, on the IF common mode, and VLOB follows it with about 1.7 mV at tt on the schematic. In a settled window that reads 0.84 mV of drift, the same from 200 to 300 ns as from 100 to 200 ns, so twotone's figure cannot tell settling from this product. It is printed for the record.

The first design (MPL three units, MLS sixteen fingers, RCP and RCN 9.9 kohm, RLP and RLN 4.9 kohm) settled with a time constant of 29.5 ns at tt and 34.8 ns at ss. Its conv drift was 0.53 to 1.66 mV on the schematic and 0.55 to 1.73 mV with the cells extracted, and twotone's low IM3 bin read 0.99 dB low at tt and 1.29 dB low at ss at -25 dBm a tone (against 300 ns of settling), so the extracted figures of commit 261294b were not settled. We made the network faster rather than the settling longer, which every transient run would pay for. MPL went from three to nine DAC units, which takes MLS's 1/gm from about 7 to 2.3 kohm at tt. RCP and RCN went from 9.9 to 4.9 kohm and RLP and RLN from 4.9 to 1.65 kohm. MLS went from sixteen to 72 fingers, which lowers its gate-source voltage by about as much as the larger current raises the drop across RCP and RCN, so VLOB moved by less than 4 mV at every corner and MPL's margin by less than 2 mV (studies/headroom). The time constant is now 13.2 ns at tt and 15.7 ns at ss, and every resistor of lo_res is a whole 4 um segment.

The change costs about 0.3 dB of gain, because RCP and RCN in series now load the IF with 9.9 kohm instead of 19.8 kohm, and 10.4 uA of supply current. VLOB now follows the IF common mode at 10 MHz about twice as strongly, so twotone's difference product reaches the quad gates and costs about 0.2 dB of settled IIP3 with the cells extracted (Results with the cells extracted). twotone drives -20 dBm a tone, which keeps its products well above the floor the bench leaves and still stays 20 dB below every IIP3 it reads here.

MLS was at first eight fingers of nfet_01v8. Its source sits about 0.88 V above the substrate, and the body effect gave it about 0.68 V of gate-source voltage at tt, so VLOB sat at 1.56 V and left MPL (W / L = 1 / 2, on the DAC's gate voltage VDAC, with about 0.29 V of VDSAT) only 0.24 V. MPL was in triode at the operating point at four corners and at fs also with the LO running, where MLS got 3.7 uA against 4.8 uA at tt (studies/headroom, its before table). The lvt device with twice the width lowers VLOB by 0.10 to 0.14 V at the operating point and by 0.13 to 0.18 V with the LO running, which gives the quad 0.27 to 0.32 V of static drain-source voltage against 0.18 to 0.21 V. The gm pair keeps at least 0.43 V. With the LO running MPL is now saturated at every corner with at least 32 mV to spare (fs). At the operating point, where the LO is off and the IF common mode is about 90 mV higher, it is still 50 mV short at fs. Every bench that measures a row runs with the LO on, so we left it there. With the settling change MLS grew again, to 72 fingers, with the figures above.

The LO source in fixture.inc is 0.55 V peak a side. The coupling capacitors pass about 90 % of it to the gates. In the tuning runs a larger LO bought IIP3 at every corner for little gain, and 0.55 V is where we stopped.

## Input match

Each side of the match is a series network from the RF pin to the gate. L1 (with MS across it), the four units of match_cap (826 fF in the kit's model) and L2 lead to the gate, and bias_res ties the gate to VBRF with 50 ohm, which gives the input its real part. With BAND low MS is off and the whole chain serves the 2.4 GHz band. With BAND high MS shorts L1, and match_cap with L2 serves the 5 GHz band. The inductors are not laid out. benches/fixture.inc models each as L with a series R for Q = 8 at f0, which is 2.45 GHz for every bench but sparam5, where it is 5.5 GHz.

| element | value |
|---|---|
| L1 | 3.9 nH, 7.51 ohm at Q = 8 and 2.45 GHz |
| L2 | 1.5 nH, 2.89 ohm at Q = 8 and 2.45 GHz (6.48 ohm at 5.5 GHz) |
| match_cap, a side | 4 units of 10 x 10 um, 826 fF |
| bias_res, a side | 50 ohm to VBRF |
| band_switch, a side | 36 fingers of 3 um, 5.90 ohm on, 73.8 and 99.8 fF to ground at the drain and source off, in the band switch study's models (the kit's ngspice library), without wiring |

The plan took L2 = 1 nH and L1 = 4.04 nH, which put L2 with C at 5.5 GHz and the whole chain at 2.45 GHz, with a pure 50 ohm at the gate. The gate network is not quite that. At 2.45 GHz half the differential gate impedance is 50.35 - j4.67 ohm at tt, and in the scikit-rf model of the S11 cross-check that reactance in series with match_cap moves the minimum from 2.47 to 2.55 GHz. The MIM capacitance also moves by about 11 % between the cap corners, which signoff pairs with ss (high) and ff (low). With the plan's values the minimum of S11 lay at 2.56 GHz at tt and 2.70 GHz at ff, so the 2.4 GHz band read only -14.70 dB at ff. In the 5 GHz band the minimum lay at the top of a 4 to 7 GHz sweep at tt, ss and ff, and the band read -10.03 dB at ff. We swept both inductors on the schematic at the five corners (the sparam and sparam5 decks of a signoff run with L1 and L2 edited, run with ngspice in scratch folders and the kit's `ngbehavior=hsa`, as signoff runs them):

| L1 (nH) | L2 (nH) | worst S11, 2.4 to 2.5 GHz (dB) | worst S11, 5.15 to 5.85 GHz (dB) |
|---|---|---|---|
| 4.04 | 1.0 | -14.70 (ff) | -10.03 (ff) |
| 4.2 | 1.0 | -16.14 (ff) | -10.03 (ff) |
| 4.4 | 1.0 | -17.73 (ss) | -10.03 (ff) |
| 4.2 | 1.2 | -17.47 (ss) | -11.26 (ss) |
| 4.0 | 1.4 | -17.59 (ff) | -12.17 (ss) |
| **3.9** | **1.5** | **-17.47 (ss)** | **-12.53 (ss)** |
| 3.8 | 1.6 | -17.38 (ff) | -12.92 (ss) |
| 3.7 | 1.8 | -16.91 (ss) | -12.28 (ss) |

L1 sets the 2.4 GHz band and barely touches the 5 GHz one, because MS shorts it there, while L2 moves both. The 2.4 GHz band is flat within 0.3 dB from L2 = 1.2 to 1.6 nH once L1 follows, and the 5 GHz band gains about 2.5 dB from L2 = 1.0 to 1.5 nH. We took L1 = 3.9 nH and L2 = 1.5 nH, where ss and ff bind the 2.4 GHz band equally. The 5 GHz minimum now lies at 5.95 GHz at tt (5.75 at ss, 6.20 at ff). match_cap and bias_res keep their sizes. A larger bias_res would raise the match's voltage gain, which costs IIP3 (nitile architecture, section Budget of the core).

The match now costs 1.29 dB of voltage between the RF pins and the gates at tt (gain_db against core_gain_db), against 1.18 dB with the plan's inductors, so it stays well inside the 0.8 dB of voltage gain that the core's budget allows. Against the signoff run of commit 1645a9e, gain fell from 9.09 to 8.98 dB at tt and from 9.24 to 9.05 dB at ss and rose from 8.66 to 8.71 dB at ff, while IIP3 rose by 0.04 to 0.10 dB at every corner.

Besides the row's band, sparam sweeps 1.5 to 3.5 GHz in 10 MHz steps, where it prints the minimum and its frequency, and measures the differential gate impedance with a test current into GP and GN for the S11 cross-check.

The table gives S11 on the schematic from `signoff run signoff/rxfe.toml -j 4` on commit 261294b (2026-12-24 01:14 UTC), and with the built cells extracted from `make extracted-cells JOBS=3` on the same commit (01:17 UTC).

| corner | schematic, worst of 2.4 to 2.5 GHz (dB) | schematic minimum | schematic, worst of 5.15 to 5.85 GHz (dB) | cells extracted, worst of 2.4 to 2.5 GHz (dB) | cells extracted, minimum | cells extracted, 5.15 to 5.85 GHz (dB) |
|---|---|---|---|---|---|---|
| tt | -26.53 | -33.45 dB at 2.47 GHz | -12.25 | -16.92 | -17.14 dB at 2.46 GHz | -6.37 |
| ss | -20.31 | -23.10 dB at 2.37 GHz | -11.08 | -19.54 | -20.21 dB at 2.42 GHz | -6.07 |
| ff | -17.39 | -28.29 dB at 2.61 GHz | -13.06 | -13.74 | -14.23 dB at 2.52 GHz | -6.74 |
| sf | -25.36 | -29.39 dB at 2.47 GHz | -12.88 | -17.43 | -17.67 dB at 2.46 GHz | -6.57 |
| fs | -27.66 | -42.72 dB at 2.47 GHz | -11.70 | -16.40 | -16.58 dB at 2.46 GHz | -6.20 |

s11_2g4 holds on the schematic with at least 7.39 dB of margin and with the cells extracted with 3.74 dB (ff). With the cells extracted the minima stay near 2.46 GHz but lose their depth, because the wiring of band_switch, match_cap and bias_res loads the network (about 110 to 160 fF on each of RFP, AP, BP and 140 fF on each gate). The stretch row s11_5g holds on the schematic (-11.08 dB at ss, with the junctions that the cells' netlists now carry) and fails with the cells extracted at every corner (-6.07 dB at ss). An L1 and L2 sweep on the extracted cells (`signoff sim signoff/rxfe_cells.toml sparam --schematic --at l1=... --at l2=...`, L1 from 3.3 to 3.9 nH and L2 from 1.1 to 1.7 nH) found at best -14.42 dB at ff in the 2.4 GHz band (L1 = 3.9 nH, L2 = 1.7 nH), so the inductors alone do not bring the depth back, and we kept 3.9 and 1.5 nH. The real part at the gate is what moved, and the match is tuned again once the top's wiring at the gates is known.

### S11 cross-check

crosscheck/s11.py builds one side of the match in scikit-rf and compares its reflection with sparam's Sdd11 at tt from 1.5 to 3.5 GHz. Its network has L1 and L2 as in the fixture, MS as the off-state pi of the band switch study at 108 um (2.1 fF across, 73.8 and 99.8 fF to ground at the drain and source, with the leaf's junction areas on every finger), the MIM capacitance of four units from the kit's card (2 fF per um2 on 10.15 um squares, 824.2 fF) and half of the differential gate impedance that sparam measured. A minimum at either end of the sweep fails the check, and the other two limits are in the table.

| figure | value |
|---|---|
| worst abs(delta Gamma) | 0.0028 at 3.50 GHz (limit 0.02) |
| minimum, .sp / scikit-rf | 2.47 / 2.47 GHz (limit 2 % apart) |
| worst abs(delta Gamma) with MS left out | 0.116 |

These are from `make test`'s command on the run of commit 261294b. Before the study's fingers carried their junctions, its pi had 49.2 and 53.2 fF of shunt, and once the cells' netlists had junction areas the check failed with 0.049 at 1.61 GHz. That is the kind of fault it is there to catch. On the run of commit cfce037, without junctions anywhere, it agreed within 0.0051, and halving or doubling MS's capacitances gave 0.030 and 0.069 by hand. signoff runs every deck with the kit's `set ngbehavior=hsa` and the band switch study does not, which on the run of commit cfce037 moved S11 by 0.67 dB at tt with the same gate impedance. We have not found which model the mode changes.

## Results on the schematic

The figures below come from `signoff run signoff/rxfe.toml -j 4` on the tree of commit c18b3da, 2026-12-24 09:27 to 09:39 UTC, the first with fal_load, bleeders and bias_mirror as cells. Margins are against the specification's limits (at least 6 dB of gain, at least -2 dBm of IIP3, at least 0.5 of gain_sign, at most 5 mA, at most -10 dB of S11) and against our own vlob_drift row (at most 0.15 mV). gain_db is the specification's gain from the RF pins, and gain_avail_db the IF voltage over half the source EMF, which a mismatched input does not raise.

| corner | gain_db | margin | gain_avail_db | iip3_dbm | margin | gain_sign | core_ma | core_gain_db | rout_ohm | IF common mode (V) | quad_vds_v | conv vlob_drift_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.50 | 3.50 | 9.61 | 5.71 | 7.71 | 0.931 | 3.19 | 10.52 | 413 | 0.864 | 0.297 | 0.031 |
| ss | 9.46 | 3.46 | 10.06 | 4.86 | 6.86 | 0.928 | 3.11 | 10.36 | 447 | 0.806 | 0.274 | 0.059 |
| ff | 9.36 | 3.36 | 8.97 | 6.25 | 8.25 | 0.934 | 3.31 | 10.71 | 378 | 0.927 | 0.326 | 0.017 |
| sf | 9.40 | 3.40 | 9.62 | 6.29 | 8.29 | 0.938 | 3.19 | 10.51 | 416 | 0.798 | 0.301 | 0.033 |
| fs | 9.60 | 3.60 | 9.61 | 4.95 | 6.95 | 0.925 | 3.20 | 10.55 | 411 | 0.929 | 0.297 | 0.031 |

Over the ten mismatch samples at tt IIP3 lies between 4.57 and 6.35 dBm, and S11 at 2.45 GHz is -17.39 dB at ff, its worst corner. Against the run of commit e4ba17f, where the three mirrors were kit devices with one instance per finger and MNR had four fingers, gain rose by 0.10 to 0.19 dB and IIP3 by 0.51 to 0.81 dB at every corner, while core_ma, rout_ohm and the IF common mode moved by less than 1 %:

| corner | gain_db, e4ba17f / c18b3da | iip3_dbm, e4ba17f / c18b3da |
|---|---|---|
| tt | 9.35 / 9.50 | 5.05 / 5.71 |
| ss | 9.27 / 9.46 | 4.13 / 4.86 |
| ff | 9.26 / 9.36 | 5.74 / 6.25 |
| sf | 9.26 / 9.40 | 5.78 / 6.29 |
| fs | 9.46 / 9.60 | 4.32 / 4.95 |

The cells' netlists give each finger the leaf's junction areas, in which two fingers share one drain (0.42 um2 a finger against the kit symbol's 0.87 um2 for a lone finger), so M7 and M8 put about half the junction capacitance on DP and DN that the kit instances did, and MVP and MVN likewise on IFP and IFN. We take the gain and IIP3 to come from there, since the DC figures hardly move, but we did not run the kit instances with the leaf's junction areas to separate it. The cells' wiring is not in this netlist. It comes in with the extracted cells below.

On commit e4ba17f, over the ten mismatch samples at tt IIP3 lay between 4.19 and 5.52 dBm. Before the settling change (the LO bias of commit 261294b, whose run of 01:14 UTC gave every figure but the drift, and conv run alone on commit 90aa6cd with drift.inc added, `signoff sim signoff/rxfe.toml conv --schematic`, 05:37 UTC) the same rows read, with after the run of commit e4ba17f:

| corner | gain_db, before / after | iip3_dbm, before / after | conv vlob_drift_mv, before / after |
|---|---|---|---|
| tt | 9.64 / 9.35 | 6.72 / 5.05 | 1.024 / 0.031 |
| ss | 9.53 / 9.27 | 5.40 / 4.13 | 1.655 / 0.060 |
| ff | 9.58 / 9.26 | 6.98 / 5.74 | 0.530 / 0.018 |
| sf | 9.54 / 9.26 | 7.71 / 5.78 | 1.098 / 0.033 |
| fs | 9.75 / 9.46 | 5.56 / 4.32 | 0.922 / 0.032 |

The schematic's IIP3 is not what the design is centred on. It rose by 3 to 5 dB with the lvt level shifter, against 1.5 dB with the cells extracted, and it fell by 1.2 to 1.9 dB with the settling change, against 0.1 to 0.2 dB of settled IIP3 with the cells extracted. The schematic sits near a point where third-order terms cancel, which the cells' capacitance on DP and DN takes away, and the stronger 10 MHz common mode on VLOB moves it off that point.

The gain cross-check (crosscheck/gain.py, run by `make test`) compares core_gain_db at tt with (2/pi) gm R_L from op. op now takes gm from a DC sweep of a test current into VBRF with the IF pins held, since the cells' devices cannot be named after extraction: 10.38 dB against 10.48 dB (gm 12.69 mS, R_L 413.7 ohm), 0.10 dB apart, inside its 1.5 dB. This gm reads 8 % below the sum of M1's finger gm that op printed before (13.96 against 12.83 mS at tt on the same netlist), because the gm drains follow the quad's sources through M1's output conductance (6.4 %) and each finger's source resistance takes another 1.6 %. When op summed 16 of M1's 24 fingers, the check read 3.26 dB apart and failed, which is the factor of 1.5 it should catch.

## Results with the cells extracted

`make extracted-cells` runs the benches on rxfe.spice with every built cell (gm_pair, lo_quad, band_switch, match_cap, bias_res, fal_load, bleeders, bias_mirror) replaced by its `signoff extract` netlist (C only), through `signoff sim signoff/rxfe_cells.toml`. The rest of rxfe is still its schematic, and the top's own wiring is not in it. The figures are from `make extracted-cells JOBS=4` on the tree of commit c18b3da, 2026-12-24 09:27 to 09:45 UTC, with a full signoff run sharing the machine.

| corner | gain_db | margin | gain_avail_db | iip3_dbm | margin | gain_sign | core_ma | core_gain_db | rout_ohm | s11_2g4 (dB) | conv vlob_drift_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.94 | 2.94 | 7.67 | 2.09 | 4.09 | 0.851 | 3.19 | 9.09 | 413 | -16.92 | 0.033 |
| ss | 8.75 | 2.75 | 7.95 | 1.21 | 3.21 | 0.847 | 3.11 | 8.67 | 447 | -19.64 | 0.007 |
| ff | 9.19 | 3.19 | 7.26 | 3.13 | 5.13 | 0.857 | 3.30 | 9.60 | 378 | -13.69 | 0.031 |
| sf | 8.99 | 2.99 | 7.79 | 2.42 | 4.42 | 0.860 | 3.19 | 9.17 | 416 | -17.43 | 0.033 |
| fs | 8.91 | 2.91 | 7.58 | 1.78 | 3.78 | 0.844 | 3.20 | 9.04 | 411 | -16.36 | 0.027 |

Every core row passes at every corner, with at least 2.75 dB of margin on gain (ss) and 3.21 dB on IIP3 (ss). Over the ten mismatch samples at tt IIP3 lies between 1.98 and 2.25 dBm. op runs on this netlist without an ngspice error, and its DC figures equal the schematic's, because a C-only extraction changes no DC. The gain cross-check on this run reads 9.09 dB against 10.49 dB, 1.40 dB apart and just inside its 1.5 dB. The difference is the RF current that the cells' capacitance on DP and DN diverts, which op's low-frequency gm and R_L cannot see, and with the bleeders' wiring on DP and DN it has grown from 1.04 dB. The cross-check in `make test` runs on the schematic, where it reads 0.03 dB. The pin gain is 0.8 to 1.9 dB above gain_avail_db, because the extracted match is no longer exact.

The three mirror cells cost 0.31 to 0.39 dB of gain and 0.39 to 0.52 dB of IIP3 against the run of commit e4ba17f, in which only the five earlier cells were extracted (the figures of that run are the after column further down):

| corner | gain_db, e4ba17f / c18b3da | iip3_dbm, e4ba17f / c18b3da | s11_2g4 (dB), e4ba17f / c18b3da |
|---|---|---|---|
| tt | 9.29 / 8.94 | 2.54 / 2.09 | -16.92 / -16.92 |
| ss | 9.14 / 8.75 | 1.60 / 1.21 | -19.54 / -19.64 |
| ff | 9.50 / 9.19 | 3.59 / 3.13 | -13.69 / -13.69 |
| sf | 9.32 / 8.99 | 2.94 / 2.42 | -17.52 / -17.43 |
| fs | 9.29 / 8.91 | 2.17 / 1.78 | -16.40 / -16.36 |

Most of it is the bleeders' 29 fF on each of DP and DN (Wiring of the RF nets, below). The layout plan's review measured 1.81 dB of gain per 100 fF there, which predicts 0.52 dB, and the leaves' smaller junctions give part of it back, as on the schematic. The input match does not see the cells and S11 moves by at most 0.1 dB. This is the first extracted run with the mirrors, so the 2 dB of margin that the plan asks on gain and IIP3 still holds with 0.75 dB to spare on gain (ss), and the top's hop between gm_pair, lo_quad and bleeders will take from it.

Before the settling change, the same command on commit 90aa6cd with drift.inc added (05:53 to 06:05 UTC) gave the figures of commit 261294b to the last printed digit, and the drift. After is the run of commit e4ba17f (`signoff sim signoff/rxfe_cells.toml op conv twotone sparam sparam5 --schematic -j 8`, cells of commit 261294b, 06:20 to 06:28 UTC):

| corner | gain_db, before / after | iip3_dbm, before / after | conv vlob_drift_mv, before / after |
|---|---|---|---|
| tt | 9.55 / 9.29 | 2.70 / 2.54 | 1.076 / 0.029 |
| ss | 9.37 / 9.14 | 1.69 / 1.60 | 1.729 / 0.005 |
| ff | 9.79 / 9.50 | 3.73 / 3.59 | 0.554 / 0.026 |
| sf | 9.58 / 9.32 | 3.15 / 2.94 | 1.160 / 0.027 |
| fs | 9.55 / 9.29 | 2.33 / 2.17 | 0.962 / 0.025 |

The before column of iip3_dbm was not settled. The bench took the 50 MHz bin, which happened to read near its settled value, while the 20 MHz bin read 0.33 dB (tt) and 0.43 dB (ss) low. `make study-settling` (studies/settling/run.sh) checks that the after column is settled. It runs twotone at tt and ss with the cells extracted at -25 and -20 dBm a tone, each with the bench's 100 ns of settling and with 300 ns, and requires every bin within 0.1 dB of the 300 ns run and an IM3 slope from 2.9 to 3.1 between the two levels. On the design before the change (commit 90aa6cd, 06:00 to 06:17 UTC, with JOBS=2) it missed 8 of its 12 figures (the 20 MHz bin 0.99 dB low at tt and 1.29 dB low at ss at -25 dBm, slopes down to 2.61). On commit e4ba17f every figure passes: the bins lie within 0.040 dB of the 300 ns runs (ss, 20 MHz bin, -25 dBm), and the slopes are 2.92 to 2.98 (studies/settling/report.md). Against the settled figures of the design before (the 300 ns runs, 2.72 dBm at tt and 1.76 dBm at ss), the change cost 0.18 and 0.16 dB of IIP3.

The design was centred on the extracted cells in three steps before the mirror cells were built. The table gives the worst corner of each row with every built cell extracted (five cells, and eight in the last line). The first line is the layout and schematic of commit 427a0e3 (run on a worktree of it with this commit's signoff/rxfe_cells.toml, 2026-12-24 02:00 UTC), the second the RF routing of gm_pair and lo_quad with junction areas in the netlists (commit f1c54dc, `signoff sim signoff/rxfe_cells.toml op conv twotone --schematic -j 3`, 00:45 UTC), the third the lvt level shifter (commit 261294b, the before column above), the fourth the settling change (commit e4ba17f, the after column above), and the fifth the three mirror cells (commit c18b3da, the first table of this section).

| design | gain_db, least (corner) | iip3_dbm, least (corner) | iip3_dbm at tt | s11_2g4, worst (corner) |
|---|---|---|---|---|
| commit 427a0e3 | 7.56 (ss) | 0.15 (ss) | 0.82 | -13.61 dB (ff) |
| RF routing, lo_quad drains on DP and DN | 8.62 (ss) | 0.23 (ss) | 0.97 | -13.69 dB (ff) |
| MLS sixteen fingers of nfet_01v8_lvt | 9.38 (ss) | 1.69 (ss), not settled | 2.70 | -13.74 dB (ff) |
| LO bias settled (MPL nine units, MLS 72 fingers) | 9.14 (ss) | 1.60 (ss) | 2.54 | -13.69 dB (ff) |
| fal_load, bleeders and bias_mirror extracted | 8.75 (ss) | 1.21 (ss) | 2.09 | -13.69 dB (ff) |

The RF routing bought about 1 dB of gain at every corner and little IIP3. The level shifter bought 0.6 to 1.0 dB of gain and 1.3 to 1.9 dB of IIP3, because the quad now has the headroom to switch (Quad and MPL headroom, below). Gain and IIP3 rose together in both steps, unlike the trade at the output that the plan describes. At tt, before the settling change, we also moved the core current, the load share and the LO bias one at a time on the extracted cells (`signoff sim signoff/rxfe_cells.toml op conv twotone --schematic --corner tt --at ibias=36e-6,44e-6`, and copies of rxfe.spice with other finger counts of MVP and MVN, on commit 261294b; the MLS rows are copies of rxfe.spice of commit f1c54dc, whose cells are the same, run the same way at 01:00 UTC):

| change at tt | core_ma | rout_ohm | gain_db | iip3_dbm |
|---|---|---|---|---|
| as built | 3.17 | 428 | 9.55 | 2.70 |
| IBIAS 36 uA (every current 10 % lower) | 2.88 | 452 | 9.21 | 1.91 |
| IBIAS 44 uA (10 % higher) | 3.46 | 408 | 9.82 | 3.43 |
| MVP, MVN 14 fingers (smaller VLOAD share) | 3.17 | 401 | 9.12 | 2.06 |
| MVP, MVN 18 fingers (larger share) | 3.17 | 466 | 10.05 | 4.34 |
| MLS eight fingers of nfet_01v8_lvt | | | 9.37 | 2.48 |
| MLS eight fingers of nfet_01v8 (before) | | | 8.68 | 0.97 |

With the cells extracted more core current and a larger load share buy gain and IIP3 together at tt. We kept the sizes, because the margins are already above 3 dB and a larger share has not been run at the other corners or over mismatch. The plan's 2.9 dB of IIP3 lost for a share of 0.78 was on the schematic with the quad short of headroom.

## Wiring of the RF nets

Each figure is the sum of the wiring capacitors on the net in `signoff extract` (C only). Before is the layout of commit 427a0e3, after that of commit 261294b.

| net | before | after | of which in the leaves |
|---|---|---|---|
| DP (gm_pair + lo_quad) | 37.4 + 58.9 = 96.3 fF | 31.4 + 30.2 = 61.6 fF | 33.1 fF |
| DN (gm_pair + lo_quad) | 41.3 + 54.9 = 96.2 fF | 31.2 + 31.8 = 62.9 fF | 33.1 fF |
| GP (gm_pair + bias_res) | 56.7 + 89.7 = 146.4 fF | 50.1 + 89.7 = 139.8 fF | 29.2 + 18.5 fF |
| GN (gm_pair + bias_res) | 51.8 + 90.2 = 142.0 fF | 49.9 + 90.2 = 140.1 fF | 29.2 + 18.5 fF |

The leaves' share is what one extracted leaf puts on the terminal (an nfet_rf drain 1.38 fF and gate 2.43 fF, a res_hipo P end 3.08 fF) times the leaves on the net. Most of it is the coupling between neighbouring met1 strips, which run the leaf's full height so that the router can land on any track. Three changes took DP from 96 to 62 fF. In lo_quad the drains face DP and DN (58.9 to 38.4 fF there), which also halves the junction area on DP. Tracks end at their landings, and the straps sit on leaf edges, where they no longer run along a gate strip of another net (the 15 fF of the DP strap over LOP). The rf tracks sit at the band edges with a free slot beside them, and the band stops short of the gate bar, so that no drain track runs along a gate. DP and DN are still 1.6 and 2.9 fF above the 60 fF budget. In lo_quad all seven slots are used, so DN's track has the IF track beside it, and only a new leaf with shorter strips would win much more. The gates are unchanged in bias_res, whose tracks, straps and met4 buses hold 71 fF of each gate's 90 fF, so GP and GN are more than twice the budget.

### The mirror cells on DP, DN, IFP and IFN

bleeders puts M7 and M8 on DP and DN, and fal_load puts MVP and MVN on IFP and IFN. Both route these as rf nets, so their tracks take the band edges with a free slot beside them, and their straps are placed first, nearest the middle. `make wiring` on the extraction of commit c18b3da (the extracted-cell run above) gives:

| net | cell | wiring | in the leaves | largest neighbours |
|---|---|---|---|---|
| DP (drain_p) | bleeders | 28.95 fF | 11.65 fF (10 x 1.165) | VDD 17.85, vbl 8.18, drain_n 2.20 fF |
| DN (drain_n) | bleeders | 28.39 fF | 11.65 fF | VDD 17.72, vbl 4.82, vbrf 3.66 fF |
| IFP (ifp) | fal_load | 20.30 fF | 8.24 fF (8 x 1.030) | VDD 11.94, vload 6.60, ifn 1.70 fF |
| IFN (ifn) | fal_load | 19.74 fF | 8.24 fF | VDD 13.78, vload 4.26, ifp 1.70 fF |

The leaves' share is the drain's wiring capacitance in one extracted leaf (a pfet_l0p3 drain 1.165 fF, a pfet_l0p5 drain 1.030 fF, from Magic's extraction of the leaf alone) times the leaves on the net. The rest is the two tracks of each net, one a row, and its strap. Most of it couples to VDD, whose source strips every drain track crosses, and to the gate net, whose tracks share the band. The straps are vertical and the tracks horizontal, so no strap runs along a track, and the strap nearest each of these nets' straps is its partner's, 2.6 um away in bleeders and 3.0 um in fal_load. The vbl, vbrf and vload straps sit near the ends of the arrays.

With the bleeders DP sums to 31.38 + 30.17 + 28.95 = 90.5 fF and DN to 31.17 + 31.75 + 28.39 = 91.3 fF over the three cells, against the plan's 60 fF for the whole of DP with the top's hop. The leaves alone hold 44.7 fF of it (24 nfet_rf and 10 pfet_l0p3 drains), so the budget cannot be met with these leaves, whatever the routing. It stays on signoff/pending. IFP and IFN carry 52.3 fF in lo_quad and 20.3 fF in fal_load, with the load diodes and the DAC still to come. The IF nodes have no budget of their own, because at the 10 MHz IF their capacitance costs no gain, and 150 fF against R_L's 413 ohm puts the pole above 2.5 GHz.

## gm pair source potential

`make gm-source` drives gm_pair alone at op's pin voltages at tt (0.8097 V on both gates, 0.665 V on both drains) through `signoff sim signoff/gm_pair_rc.toml`, once rc-extracted and once as its schematic. On commit 261294b it reads 2.1304 mA rc-extracted against 2.3498 mA, 9.3 % less (9.6 % on the layout before the RF routing, with the same schematic). The fingers' sources sit 6.0 to 7.0 mV above VSS (mean 6.7 mV, read from the rc run's node voltages). The rc netlist joins each finger's source terminal to the rest of VSS through 110 to 180 ohm, which holds 4.3 mV of it, and the four ring straps moved the current by 0.01 %, so the cell's VSS wiring is not what holds the current back. The 1 % is not met. Whether those terminal resistors belong to the leaf's contacts or to how Magic's resistance extraction splits a contact column is not settled. The straps carry 0.6 mA each at 2.4 mA and give the top a met3 path to the sources.

## Quad and MPL headroom

studies/headroom measures on the schematic how much of each conduction the quad spends below VDSAT with the LO running, and MPL's margin (studies/headroom/report.md has the tables and the command). With the lvt level shifter and the settled LO bias of commit e4ba17f the worst quad device spends 58 % (ff) to 70 % (ss) of its conduction below VDSAT (77 to 82 % with the first level shifter), and its least drain-source voltage while conducting is 47 to 55 mV (31 to 35 mV before). The static quad_vds_v of 0.27 to 0.32 V says little about this, because the conducting device takes the whole tail current at the LO peaks. M1 never leaves saturation and keeps at least 0.43 V. MPL, now nine DAC units at 15.5 to 15.8 uA, is saturated with the LO running at every corner (least margin 34 mV at fs, at least 143 mV elsewhere) and 51 mV short at fs at the operating point with the LO off. The settling change moved none of these by more than 2 mV or 0.01.

## The halve_load_bias_width fault

tests/cases/faults/halve_load_bias_width.patch halves MVP and MVN in specs/fal_load.tcl (eight leaves each to four) and leaves MVR as it is, so the layout and the cell's netlist change together and LVS still passes. The VLOAD devices then carry half their current, the load diodes take the rest, and R_L and the gain fall. The conversion_gain row asks at least 6 dB, and the gain stays above it at every corner:

| corner | gain_db, schematic | gain_db, cells extracted | as built, cells extracted |
|---|---|---|---|
| tt | 7.98 | 7.56 | 8.94 |
| ss | 7.78 | 7.28 | 8.75 |
| ff | 8.05 | 7.96 | 9.19 |
| sf | 7.90 | 7.63 | 8.99 |
| fs | 8.06 | 7.52 | 8.91 |

The schematic column is `signoff sim signoff/rxfe.toml conv --schematic -j 5` on a scratch copy of the tree that became commit c18b3da, taken before the router's via2 fix, which changes no netlist, with the patch applied and `make all` run, and the extracted column `signoff extract signoff/rxfe.toml` then `signoff sim signoff/rxfe_cells.toml conv --schematic -j 5` on a worktree of commit 0ab69d5 with the patch, both on 2026-12-24. The plan's own study expected this (10.8 to 8.0 dB at tt on the first core), and the design is not moved to make the fault cross. signoff/rxfe.toml carries it as a `[[fault]]` with `fails = "spec:conversion_gain"` and `release = true`, so it runs only in a release run, where it would fail. It stays on signoff/pending with these figures.

## Where the design stands

The rows that need the layout (every row after extraction, s11_2g4 among them) stay on signoff/pending with signoff's own reason, and so do dac_dnl, whose bench is not written yet, and the two trim rows, which fail with the LO running and have no bench yet. The DAC is in the schematic and runs at mid code (code 16) in every bench. With the LO running, 31 units of 1.77 uA move the IF offset by less than the 20 mV that the trim rows ask, so dac_correction_up and dac_correction_down fail at every corner.

Against the extracted figures with the mirror cells the core has at least 2.75 dB of margin on gain and 3.21 dB on IIP3, read from a window in which the LO bias has settled, which leaves some room for the top's wiring (the layout plan's review measured 1.81 dB of gain per 100 fF on DP and DN). What is left open is listed on signoff/pending: DP and DN at 91 fF against 60 fF, GP and GN at 140 fF, gm_pair's rc current 9.3 % short, MPL at the operating point at fs and the 5 GHz band with the cells extracted. MLS is now 72 fingers of an lvt device, so the level shifter needs an lvt leaf when it is tiled, and MPL's nine units join the DAC array, which sets them from VDAC.
