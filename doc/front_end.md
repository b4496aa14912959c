# Front end schematic

rxfe/rxfe.sch holds every device of the front end except the two inductors of each side, and `make` netlists it into build/netlist/rxfe.spice. Until rxfe has a layout, signoff holds this netlist to the rows of the specification at the five corners and over ten mismatch samples. The tiled cells (band_switch, match_cap, bias_res, gm_pair, lo_quad) appear as their own subcircuits, and the rest are kit devices with one instance per finger. The kit's pfet models pick a wrong bin when a device has nf > 1, so no device uses nf or mult.

## Signal path

Each RF pin runs through L1 (with MS across it), the series MIM capacitor and L2 to a gate of the gm pair. bias_res ties both gates to VBRF, which is a virtual ground for the differential signal and the diode voltage of the gm replica for the DC. M1 and M2 have their sources on VSS. Each drain feeds two quad devices and a bleeder, and the quad drains M4 and M6 go to IFP, M3 and M5 to IFN, so IFP rises when GP - GN and LOP - LON are both positive. Each IF node has its diode-connected load, a VLOAD device and one side of the DAC.

| device | model | fingers x W / L (um) | bias at tt |
|---|---|---|---|
| M1, M2 (gm_pair) | nfet_01v8 | 24 x 3 / 0.15 | 1.18 mA each |
| M3 to M6 (lo_quad) | nfet_01v8 | 12 x 3 / 0.15 | 0.34 mA each at the operating point |
| M7, M8 bleeders | pfet_01v8 | 20 x 3 / 0.3 | 0.49 mA each |
| MDP, MDN load diodes | pfet_01v8 | 5 x 3 / 0.15 | 0.20 mA each |
| MVP, MVN VLOAD devices | pfet_01v8 | 16 x 3 / 0.5 | 0.45 mA each |
| MU0 to MU4 DAC units | pfet_01v8 | 1, 2, 4, 8, 16 x 1 / 2 | 1.77 uA a unit |
| MS0P to MS4N DAC switches | pfet_01v8 | 2 x 3 / 0.15 | |

The bias figures in these tables are the operating point of signoff's op deck at tt (build/signoff/rxfe/spec/op/tt/run.sp of the run named under Results, rerun with ngspice printing each finger's drain current).

## Bias

The bench sources 40 uA into IBIAS. MNR (4 fingers, nfet_01v8 3 / 1) mirrors it into three sink legs: MNB (10 fingers) feeds the bleeder reference MBR, MNV (12 fingers) the VLOAD reference MVR, and MND (2 fingers) the DAC reference MDR. Every reference has at least four fingers of the device it sets.

| reference | fingers | current at tt | sets |
|---|---|---|---|
| MNR | 4 x 3 / 1 | 40 uA (IBIAS) | MNB, MNV, MND |
| MBR | 4 x 3 / 0.3 | 99 uA | M7, M8 (ratio 5) and MPR (ratio 3) |
| MVR | 4 x 3 / 0.5 | 116 uA | MVP, MVN (ratio 4) |
| MDR | 11 x 1 / 2 | 19.5 uA | the 31 DAC units and MPL |
| MREP over MRQ | 6 and 12 x 3 / 0.15 | 290 uA from MPR | M1, M2 (ratio 4) through VBRF |

The gm replica is fed by MPR, a PMOS leg of the bleeder reference, since an NMOS sink leg cannot feed an NMOS diode. A plain diode-connected replica sits at VDS = VBRF, about 0.8 V, while the gm drains sit lower, and the drain-voltage difference changes with the corner. At L = 0.15 um that moved the gm current by several percent between ss and ff in our tuning runs. All of it lands in the load diodes, because their current is the gm current less the bleeder, VLOAD and DAC currents, and the gain spread over the corners grew with it. MRQ, a copy of a quad device with its gate on the quad's bias VLOB, now sits on top of MREP and holds MREP's drain where the quad holds the gm drains. In the signoff run below the gm current stays within 1.155 to 1.206 mA over the five corners.

## LO bias

The LO reaches the quad gates through two MIM capacitors (CLP, CLN, 20 x 20 um), and each gate is biased from VLOB through 5 kohm (res_high_po_0p35, L = 4 um). VLOB follows the IF common mode. RCP and RCN (10.6 kohm each) take the common mode of IFP and IFN at CMS, and MLS, a diode-connected nfet of eight 3 um fingers at L = 0.15 um, stands on CMS and is fed 4.8 uA by MPL, three DAC units. VLOB is therefore the IF common mode plus one NMOS gate-source voltage, so the quad's source sits a nearly constant drain-source voltage below its drains while the IF common mode moves by 0.2 V over the corners. The slow NMOS corners get a larger step, as their quad needs.

We chose this over the two other ways. A fixed LO common mode was ruled out by the plan's own runs (no value held 2 dB of IIP3 margin at sf and ff together). A common-mode loop on VLOAD would move the load share, which sets IIP3 more than anything else, and VLOAD is the pin through which the loadbias bench overrides the share.

The network must settle within the 100 ns before the window. In our first tuning runs, with 20 kohm gate resistors and a single DAC unit feeding MLS, it did not. The gain still drifted during the window and smeared each tone into its neighbouring bins. That read as a third-order product that grew 1:1 with the input, and at low tone levels it hid the real products. When the settling was lengthened to 300 ns the floor went away, so it was the bias network and not the mixer. The 5 kohm resistors and three units in MPL settle it. At fs, where the IF common mode is highest, MPL runs short of headroom and MLS gets 3.7 uA against 4.8 uA at tt, which makes fs the slowest case left. twotone drives -20 dBm a tone, which keeps the products well above what is left of that floor and still stays 20 dB below every IIP3 it reads here.

The LO source in fixture.inc is 0.55 V peak a side. The coupling capacitors pass about 90 % of it to the gates. In the tuning runs a larger LO bought IIP3 at every corner for little gain, and 0.55 V is where we stopped.

## Results on the schematic

The figures below come from `signoff run signoff/rxfe.toml -j 8` on the tree of commit 1645a9e, 2026-12-23 10:00 UTC. Margins are against the specification's limits (at least 6 dB of gain, at least -2 dBm of IIP3, at least 0.5 of gain_sign, at most 5 mA). The benches have since moved to 10 ps steps with a cubic window and a shorter settle for op, which moved no figure by more than 0.013 dB or 0.12 % (Run table, section Figures before and after).

| corner | gain_db | margin | iip3_dbm | margin | gain_sign | core_ma | core_gain_db | rout_ohm | IF common mode (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.09 | 3.09 | 2.04 | 4.04 | 0.967 | 3.08 | 10.28 | 379 | 0.856 |
| ss | 9.24 | 3.24 | 1.31 | 3.31 | 0.963 | 3.01 | 10.24 | 407 | 0.799 |
| ff | 8.66 | 2.66 | 2.95 | 4.95 | 0.970 | 3.17 | 10.35 | 347 | 0.913 |
| sf | 8.93 | 2.93 | 2.19 | 4.19 | 0.969 | 3.06 | 10.15 | 376 | 0.789 |
| fs | 9.33 | 3.33 | 2.22 | 4.22 | 0.964 | 3.10 | 10.48 | 389 | 0.921 |

Every corner has more than 2 dB of margin on gain and IIP3. The least gain margin is 2.66 dB at ff and the least IIP3 margin 3.31 dB at ss. Over the ten mismatch samples at tt, IIP3 lies between 1.78 and 3.16 dBm, at least 3.78 dB above its limit. The match costs about 1.2 dB between the RF pins and the gates (gain_db against core_gain_db).

At the operating point the quad's drain-source voltage (op's quad_vds_v) is 0.191, 0.184, 0.200, 0.183 and 0.208 V at tt, ss, ff, sf and fs, while the IF common mode moves from 0.789 to 0.921 V and VLOB from 1.447 to 1.656 V. That is the tracking the LO bias was built for. The gm current (m1_ma) is 1.175 mA at tt and stays within 1.155 to 1.206 mA.

The gain cross-check (crosscheck/gain.py, run by `make test`) compares core_gain_db at tt with (2/pi) gm R_L from op: 10.28 dB against 10.55 dB (gm 13.96 mS, R_L 378.9 ohm), 0.27 dB apart, inside its 1.5 dB. When op still summed 16 of M1's 24 fingers, the check read 3.26 dB apart and failed, which is the factor of 1.5 it should catch.

## Where the design stands

The rows that need the layout (every row after extraction) stay on signoff/pending with signoff's own reason, and so do s11_2g4, dac_dnl and the two trim rows, whose benches are not written yet. The DAC is in the schematic and runs at mid code (code 16) in every bench, but its full-scale offset is not measured yet. With R_L between 347 and 407 ohm at the operating point, 31 units of 1.77 uA would give about 19 to 22 mV against the 20 mV the trim rows ask, so the unit current may have to grow by about 20 % once the trim bench measures it with the LO running.

The level shifter's current source MPL runs out of headroom at fs, where VLOB is highest, so its current falls from 4.8 uA at tt to 3.7 uA there. fs still has 4.2 dB of IIP3 margin, but it is the corner to watch when the layout adds capacitance to VLOB.
