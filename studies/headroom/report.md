# LO quad and MPL headroom

The LO quad (M3 to M6, 12 fingers of nfet_01v8 3 / 0.15 each, in lo_quad) steers the drain current of the gm pair between IFP and IFN. Its gates sit at VLOB plus the LO, which the MIM capacitors pass at about 90 % of 0.55 V a side. VLOB is the IF common mode plus the gate-source voltage of MLS (a diode of sixteen fingers of nfet_01v8_lvt, 3 / 0.15), and MPL (three DAC units, pfet_01v8 1 / 2, drain on VLOB, gate on VDAC, source on VDD) feeds MLS. This study asks three things on the rxfe schematic at tt, ss, ff, sf and fs. How much of its conduction time does each quad device spend below vdsat with the LO running? Does M1 of the gm pair stay saturated? Is MPL saturated?

## Method

headroom.sp includes benches/fixture.inc and adds the conv tone (-30 dBm available at fLO + 10 MHz), so it runs under the conditions of conv. We kept the tone because it hardly moves the bias and the simulator needs about half the time points with it (doc/run_table.md). The deck first takes the operating point with the LO at its common mode. It then runs conv's transient (200 ns, 10 ps largest step) and measures over 100 ns to 200 ns, which is 245 whole LO periods after conv's 100 ns of settling.

For each quad device the deck records BSIM4's [id], [vds] and [vdsat] of its first finger. All 12 fingers of a device share their four nets on the schematic, so one finger stands for the device. The deck checks this by requiring that the last finger carries the same current to within 1e-6 of the peak. The points are resampled onto a 1 ps grid with straight lines. A device conducts while |id| is above 10 % of its own peak over the window, and the figure is the share of that conduction time with |vds| < vdsat. The deck repeats this at 30 % of the peak, and it also gives the share of the drain charge that flows below vdsat, which needs no threshold. M1 (first of its 24 fingers) is measured the same way.

### Drain and source orientation

lo_quad puts each quad drain on the gm side, so its drawn source is on IFP or IFN, which is the higher terminal. BSIM4 then runs the device in reverse mode. [vds] comes out negative (-294 mV for M3 at tt), while [vdsat] and [vth] already refer to the lower terminal as the source. The deck therefore compares |[vds]| with [vdsat] and uses |[id]|, which is the same as taking the lower terminal as the source. `quad_reversed` gives the share of conduction time with a negative [vds] and reads 1 at every corner. As a check we put the drains back on IFP and IFN in a copy of the tt run folder. That run reads 0.660, 0.784 and 0.720 against 0.650, 0.775 and 0.717 below, with `quad_reversed` at 0. The small difference comes from the drain and source junction areas (AD = 0.42, AS = 0.87), which change sides with the swap.

### MPL

ngspice cannot address a device parameter when the instance name holds brackets (`@m.xdut.xmpl[0]...[vds]` is read as device `m.xdut.xmpl`). The deck therefore holds one copy of an MPL finger with the same instance parameters. Two unity VCVSs drive its gate from VDAC and its drain from VLOB, so it loads neither net. Its source and bulk are on VDD, as for MPL. After each run, check.py compares the copy with the three real fingers, as printed by `show` at the operating point. It fails the run if they differ by more than 1e-5 (they agreed in every printed digit at all five corners). It also fails the run on a missing or non-finite figure and on any ngspice warning about an unknown vector or device, so a renamed device cannot read as zero. The MPL current below is the sum of the three fingers, and the margin is |vds| - |vdsat|.

## Results

The figures are for MLS as sixteen fingers of nfet_01v8_lvt (commit 261294b). Worst of the four quad devices unless noted:

| corner | static vds (mV) | vdsat at op (mV) | below vdsat, 10 %, M3 / M4 / M5 / M6 | worst, 10 % | worst, 30 % | charge below vdsat | least vds while conducting (mV) |
|---|---:|---:|---|---:|---:|---:|---:|
| tt | 294.1 | 91.0 | 0.650 / 0.649 / 0.650 / 0.649 | 0.650 | 0.775 | 0.717 | 49.1 |
| ss | 272.2 | 95.6 | 0.699 / 0.699 / 0.699 / 0.698 | 0.699 | 0.819 | 0.768 | 47.1 |
| ff | 321.5 | 85.9 | 0.583 / 0.582 / 0.583 / 0.582 | 0.583 | 0.709 | 0.649 | 53.5 |
| sf | 297.9 | 90.1 | 0.634 / 0.633 / 0.634 / 0.633 | 0.634 | 0.760 | 0.702 | 49.0 |
| fs | 293.0 | 91.8 | 0.664 / 0.663 / 0.664 / 0.663 | 0.664 | 0.787 | 0.730 | 49.4 |

The static vds is that of M3 and M5 (IFN side). M4 and M6 sit 0.7 to 0.8 mV higher. Each device conducts for 48.5 % to 49.2 % of the window at the 10 % threshold.

At the operating point the quad has 177 to 236 mV of margin over vdsat. With the LO running it is still below vdsat for most of its conduction time, with vds down to 47 to 53 mV. The source node follows the higher gate, so for most of each half period the gate is more than a threshold above the IF node and the device is a closed switch in triode. It is saturated only near the LO crossings, where its current is small. The fraction therefore depends on the threshold. It moves by about 12 points between 10 % and 30 % of the peak, and the charge share lies in between. ss is the worst corner and ff the best.

gm pair, M1:

| corner | vds at op (mV) | vdsat at op (mV) | least vds with the LO running (mV) | below vdsat |
|---|---:|---:|---:|---:|
| tt | 563.7 | 100.6 | 510.9 | 0 |
| ss | 526.7 | 105.8 | 483.7 | 0 |
| ff | 599.2 | 95.1 | 530.8 | 0 |
| sf | 493.4 | 102.1 | 434.2 | 0 |
| fs | 629.5 | 99.4 | 584.8 | 0 |

M1 stays saturated. The lower VLOB moves about 0.1 V of its vds to the quad, but its least vds (434 mV at sf) is still more than four times its vdsat.

MPL, operating point and LO running (mean over the window, and the least margin at any point):

| corner | op \|vds\| (mV) | op \|vdsat\| (mV) | op margin (mV) | op current (uA) | LO \|vds\| (mV) | LO margin, mean (mV) | LO margin, least (mV) | LO current (uA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 361.1 | 291.9 | +69.2 | 5.20 | 452.2 | +160.3 | +157.4 | 5.25 |
| ss | 362.4 | 298.9 | +63.5 | 5.18 | 445.1 | +146.2 | +142.5 | 5.23 |
| ff | 364.9 | 285.4 | +79.5 | 5.23 | 469.1 | +183.7 | +181.4 | 5.27 |
| sf | 486.3 | 292.2 | +194.1 | 5.24 | 582.0 | +289.8 | +286.7 | 5.26 |
| fs | 241.6 | 291.8 | -50.2 | 4.86 | 326.1 | +34.4 | +31.7 | 5.17 |

VLOB and the IF common mode:

| corner | VLOB at op (V) | VLOB, LO running (V) | IF common mode at op (V) | IF common mode, LO running (V) |
|---|---:|---:|---:|---:|
| tt | 1.437 | 1.346 | 0.862 | 0.774 |
| ss | 1.436 | 1.353 | 0.803 | 0.724 |
| ff | 1.433 | 1.329 | 0.925 | 0.825 |
| sf | 1.312 | 1.216 | 0.795 | 0.704 |
| fs | 1.557 | 1.472 | 0.926 | 0.842 |

MPL is still out of saturation at fs at the operating point, where the LO sits at its common mode. There it has 50 mV too little and delivers 4.86 uA against 5.20 uA at tt. Every other corner is saturated at the operating point with at least 63 mV to spare. With the LO running the IF common mode falls by 79 to 100 mV and VLOB by 83 to 104 mV, which gives MPL that much more room. It is then saturated at every corner, with a least margin of 31.7 mV at fs and at least 142 mV elsewhere, and its current stays within 5.17 to 5.27 uA.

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

The current figures are from a run of 2026-12-24 01:38 to 01:41 UTC on commit 261294b. The tree had uncommitted changes by others in doc/design_review.rst and studies/band_switch/study.tcl, neither of which reaches the netlist. build/netlist/rxfe.spice was up to date with rxfe/rxfe.sch of the commit (md5 1a289fc1, lo_quad.spice md5 ae2c7e30), and the cells.spice that signoff wrote was identical at all five corners.

The earlier figures are from a run of 2026-12-23 23:58 to 2026-12-24 00:02 UTC on commit 427a0e3. That tree had uncommitted changes by others, among them specs/lo_quad.tcl, rxfe/rxfe.sch, specs/gm_pair.tcl and nitile/netlist.tcl. The run used build/netlist as rebuilt from that tree at 23:49 UTC (rxfe.spice md5 ed560c8d, lo_quad.spice md5 ae2c7e30).
