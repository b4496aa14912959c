# LO quad and MPL headroom

The LO quad (M3 to M6, 12 fingers of nfet_01v8 3 / 0.15 each, in lo_quad) steers the drain current of the gm pair between IFP and IFN. Its gates sit at VLOB plus the LO, which the MIM capacitors pass at about 90 % of 0.55 V a side. VLOB is the IF common mode plus the gate-source voltage of MLS (a diode of 72 fingers of nfet_01v8_lvt, 3 / 0.15) and the drop that MLS's current makes across RCP and RCN, and MPL (nine DAC units, pfet_01v8 1 / 2, drain on VLOB, gate on VDAC, source on VDD) feeds MLS. This study asks three things on the rxfe schematic at tt, ss, ff, sf and fs. How much of its conduction time does each quad device spend below vdsat with the LO running? Does M1 of the gm pair stay saturated? Is MPL saturated?

## Method

headroom.sp includes benches/fixture.inc and adds the conv tone (-30 dBm available at fLO + 10 MHz), so it runs under the conditions of conv. We kept the tone because it hardly moves the bias and the simulator needs about half the time points with it (doc/run_table.md). The deck first takes the operating point with the LO at its common mode. It then runs conv's transient (200 ns, 10 ps largest step) and measures over 100 ns to 200 ns, which is 245 whole LO periods after conv's 100 ns of settling.

For each quad device the deck records BSIM4's [id], [vds] and [vdsat] of its first finger. All 12 fingers of a device share their four nets on the schematic, so one finger stands for the device. The deck checks this by requiring that the last finger carries the same current to within 1e-6 of the peak. The points are resampled onto a 1 ps grid with straight lines. A device conducts while |id| is above 10 % of its own peak over the window, and the figure is the share of that conduction time with |vds| < vdsat. The deck repeats this at 30 % of the peak, and it also gives the share of the drain charge that flows below vdsat, which needs no threshold. M1 (first of its 24 fingers) is measured the same way.

### Drain and source orientation

lo_quad puts each quad drain on the gm side, so its drawn source is on IFP or IFN, which is the higher terminal. BSIM4 then runs the device in reverse mode. [vds] comes out negative (-294 mV for M3 at tt), while [vdsat] and [vth] already refer to the lower terminal as the source. The deck therefore compares |[vds]| with [vdsat] and uses |[id]|, which is the same as taking the lower terminal as the source. `quad_reversed` gives the share of conduction time with a negative [vds] and reads 1 at every corner. As a check we put the drains back on IFP and IFN in a copy of the tt run folder. That run reads 0.660, 0.784 and 0.720 against 0.650, 0.775 and 0.717 below, with `quad_reversed` at 0. The small difference comes from the drain and source junction areas (AD = 0.42, AS = 0.87), which change sides with the swap.

### MPL

ngspice cannot address a device parameter when the instance name holds brackets (`@m.xdut.xmpl[0]...[vds]` is read as device `m.xdut.xmpl`). The deck therefore holds one copy of an MPL finger with the same instance parameters. Two unity VCVSs drive its gate from VDAC and its drain from VLOB, so it loads neither net. Its source and bulk are on VDD, as for MPL. After each run, check.py compares the copy with the nine real fingers, as printed by `show` at the operating point. It fails the run if they differ by more than 1e-5 (they agreed in every printed digit at all five corners). It also fails the run on a missing, garbled, repeated or non-finite figure, on any ngspice warning about an unknown vector or device, so a renamed device cannot read as zero, and on a netlist whose MPL has another finger count than the deck reads. tests/headroom.test runs check.py on edited copies of the tt log (tests/cases/headroom/tt.out) in `make test`. The MPL current below is the sum of the nine fingers, and the margin is |vds| - |vdsat|.

## Results

The figures are for the LO bias of commit e4ba17f (MPL nine units, MLS 72 fingers of nfet_01v8_lvt, RCP and RCN 4.9 kohm). Worst of the four quad devices unless noted:

| corner | static vds (mV) | vdsat at op (mV) | below vdsat, 10 %, M3 / M4 / M5 / M6 | worst, 10 % | worst, 30 % | charge below vdsat | least vds while conducting (mV) |
|---|---:|---:|---|---:|---:|---:|---:|
| tt | 295.8 | 90.9 | 0.646 / 0.645 / 0.646 / 0.645 | 0.646 | 0.772 | 0.712 | 49.7 |
| ss | 272.7 | 95.6 | 0.697 / 0.696 / 0.697 / 0.695 | 0.697 | 0.817 | 0.766 | 47.5 |
| ff | 324.6 | 85.8 | 0.576 / 0.575 / 0.576 / 0.575 | 0.576 | 0.703 | 0.642 | 54.6 |
| sf | 299.6 | 90.0 | 0.630 / 0.629 / 0.630 / 0.629 | 0.630 | 0.756 | 0.698 | 49.6 |
| fs | 295.5 | 91.8 | 0.660 / 0.659 / 0.659 / 0.658 | 0.660 | 0.783 | 0.726 | 50.0 |

The static vds is that of M3 and M5 (IFN side). M4 and M6 sit 0.7 to 0.8 mV higher. Each device conducts for 48.5 % to 49.1 % of the window at the 10 % threshold.

At the operating point the quad has 177 to 239 mV of margin over vdsat. With the LO running it is still below vdsat for most of its conduction time, with vds down to 47 to 55 mV. The source node follows the higher gate, so for most of each half period the gate is more than a threshold above the IF node and the device is a closed switch in triode. It is saturated only near the LO crossings, where its current is small. The fraction therefore depends on the threshold. It moves by about 12 points between 10 % and 30 % of the peak, and the charge share lies in between. ss is the worst corner and ff the best.

gm pair, M1:

| corner | vds at op (mV) | vdsat at op (mV) | least vds with the LO running (mV) | below vdsat |
|---|---:|---:|---:|---:|
| tt | 565.4 | 100.6 | 511.6 | 0 |
| ss | 529.9 | 105.7 | 486.0 | 0 |
| ff | 599.6 | 95.1 | 530.3 | 0 |
| sf | 495.3 | 102.0 | 434.7 | 0 |
| fs | 630.3 | 99.4 | 585.2 | 0 |

M1 stays saturated. The lower VLOB moves about 0.1 V of its vds to the quad, but its least vds (434 mV at sf) is still more than four times its vdsat.

MPL, operating point and LO running (mean over the window, and the least margin at any point):

| corner | op \|vds\| (mV) | op \|vdsat\| (mV) | op margin (mV) | op current (uA) | LO \|vds\| (mV) | LO margin, mean (mV) | LO margin, least (mV) | LO current (uA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 359.3 | 291.9 | +67.4 | 15.60 | 452.0 | +160.1 | +159.3 | 15.75 |
| ss | 358.9 | 298.9 | +60.0 | 15.52 | 443.5 | +144.6 | +143.8 | 15.68 |
| ff | 364.8 | 285.4 | +79.4 | 15.68 | 470.3 | +185.0 | +184.2 | 15.82 |
| sf | 484.3 | 292.2 | +192.1 | 15.71 | 581.7 | +289.6 | +288.7 | 15.77 |
| fs | 240.9 | 291.8 | -50.9 | 14.58 | 326.1 | +34.4 | +33.6 | 15.52 |

VLOB and the IF common mode:

| corner | VLOB at op (V) | VLOB, LO running (V) | IF common mode at op (V) | IF common mode, LO running (V) |
|---|---:|---:|---:|---:|
| tt | 1.439 | 1.346 | 0.865 | 0.777 |
| ss | 1.439 | 1.355 | 0.806 | 0.726 |
| ff | 1.433 | 1.328 | 0.928 | 0.827 |
| sf | 1.314 | 1.216 | 0.799 | 0.707 |
| fs | 1.557 | 1.472 | 0.930 | 0.844 |

MPL is still out of saturation at fs at the operating point, where the LO sits at its common mode. There it has 51 mV too little and delivers 14.58 uA against 15.60 uA at tt. Every other corner is saturated at the operating point with at least 60 mV to spare. With the LO running the IF common mode falls by 80 to 101 mV and VLOB by 84 to 105 mV, which gives MPL that much more room. It is then saturated at every corner, with a least margin of 33.6 mV at fs and at least 143 mV elsewhere, and its current stays within 15.52 to 15.82 uA.

The LO bias of commit 261294b (MPL three units, MLS sixteen fingers, RCP and RCN 9.9 kohm, RLP and RLN 4.9 kohm) gave the same picture within 2 mV and 0.01 of every fraction: a least MPL margin of 31.7 mV at fs with the LO running and 50.2 mV short there at the operating point, the quad below vdsat for 58.3 % (ff) to 69.9 % (ss) of its conduction, at 5.17 to 5.27 uA. The faster network runs MLS at two thirds of its former current a finger, and the lower gate-source voltage that gives offsets the larger drop across RCP and RCN (39 against 26 mV), so VLOB stays where it was.

### Before the lvt level shifter

The design of commit 427a0e3 with uncommitted changes had MLS as eight fingers of nfet_01v8 (3 / 0.15). Its figures, from the run described below, were:

| corner | worst below vdsat, 10 % | charge below vdsat | MPL op margin (mV) | MPL LO margin, least (mV) |
|---|---:|---:|---:|---:|
| tt | 0.800 | 0.879 | -52.0 | +2.3 |
| ss | 0.823 | 0.900 | -42.0 | +8.9 |
| ff | 0.773 | 0.854 | -56.7 | -0.04 |
| sf | 0.803 | 0.882 | +58.6 | +115.5 |
| fs | 0.790 | 0.868 | -149.0 | -99.4 |

The lvt diode lowers VLOB by 0.10 to 0.14 V at the operating point and by 0.13 to 0.18 V with the LO running. The quad's static vds is now 272 to 322 mV against 182 to 207 mV before. Its worst fraction below vdsat fell by 12 to 19 points, and its least vds is 47 to 53 mV against 31 to 34 mV. MPL went from out of saturation at four corners at the operating point, and at ff and fs with the LO running, to out only at fs with the LO off. M1 lost 80 to 110 mV of vds and kept more than 0.43 V.

## Cross-check

The deck compares M3's [vds] with |v(ifn) - v(xdut.dp)| from the node voltages and divides the difference by |[id]|. The kit's nfet_01v8 puts rsh = 89.1 / W + 443.5 = 473.2 ohm on nrd = nrs = 0.14 / W = 0.0467 squares on each side, outside the intrinsic device, so the difference must be 2 x 22.08 = 44.16 ohm times the current. At the operating point the deck reads 44.165 ohm at all five corners (tt: 295.30 mV from the nodes, 294.06 mV from [vds], 28.11 uA). With the LO running, the mean over the points above 30 % of the peak is 44.05 to 44.10 ohm, and single points lie between 42.1 and 48.4 ohm. We take that scatter for the device values being stored from the last Newton iterate of each step. A factor of 2 or a wrong sign in [vds] would be obvious here.

As a looser check, M3's vdsat at the operating point is 38 mV above its vgs - vth (52.8 mV at tt, taking vgd for vgs as the device is reversed) at every corner. That is what BSIM4 gives in moderate inversion, where vdsat does not fall to zero with the overdrive.

## Running the study

From the project root:

    signoff sim studies/headroom/headroom.toml headroom --schematic -j 2 --out studies/headroom/run

`--corner tt` runs one corner. The run takes about 3 minutes on two cores. Each corner leaves its deck, log and check in studies/headroom/run/spec/headroom/CORNER/, and the folder is ignored by git. `--out` keeps the runs out of build/signoff, which the project's own benches use.

The current figures are from a run of 2026-12-24 06:30 to 06:31 UTC on the tree that became commit e4ba17f (`signoff sim studies/headroom/headroom.toml headroom --schematic -j 4 --out studies/headroom/run`), with build/netlist/rxfe.spice up to date with its rxfe/rxfe.sch (md5 186e1b6d, lo_quad.spice md5 ae2c7e30). The figures of commit 261294b quoted above are from a run of 2026-12-24 01:38 to 01:41 UTC on that commit (rxfe.spice md5 1a289fc1).

The earlier figures are from a run of 2026-12-23 23:58 to 2026-12-24 00:02 UTC on commit 427a0e3. That tree had uncommitted changes by others, among them specs/lo_quad.tcl, rxfe/rxfe.sch, specs/gm_pair.tcl and nitile/netlist.tcl. The run used build/netlist as rebuilt from that tree at 23:49 UTC (rxfe.spice md5 ed560c8d, lo_quad.spice md5 ae2c7e30).
