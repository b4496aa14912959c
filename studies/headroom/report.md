# LO quad and MPL headroom

The LO quad (M3 to M6, 12 fingers of nfet_01v8 3 / 0.15 each, in lo_quad) steers the drain current of the gm pair between IFP and IFN. Its gates sit at VLOB plus the LO, which the MIM capacitors pass at about 90 % of 0.55 V a side. VLOB is the IF common mode plus the gate-source voltage of MLS, and MPL (three DAC units, pfet_01v8 1 / 2, drain on VLOB, gate on VDAC, source on VDD) feeds MLS. This study asks three things on the rxfe schematic at tt, ss, ff, sf and fs. How much of its conduction time does each quad device spend below vdsat with the LO running? Does M1 of the gm pair stay saturated? Is MPL saturated?

## Method

headroom.sp includes benches/fixture.inc and adds the conv tone (-30 dBm available at fLO + 10 MHz), so it runs under the conditions of conv. We kept the tone because it hardly moves the bias and the simulator needs about half the time points with it (doc/run_table.md). The deck first takes the operating point with the LO at its common mode. It then runs conv's transient (200 ns, 10 ps largest step) and measures over 100 ns to 200 ns, which is 245 whole LO periods after conv's 100 ns of settling.

For each quad device the deck records BSIM4's [id], [vds] and [vdsat] of its first finger. All 12 fingers of a device share their four nets on the schematic, so one finger stands for the device. The deck checks this by requiring that the last finger carries the same current to within 1e-6 of the peak. The points are resampled onto a 1 ps grid with straight lines. A device conducts while |id| is above 10 % of its own peak over the window, and the figure is the share of that conduction time with |vds| < vdsat. The deck repeats this at 30 % of the peak, and it also gives the share of the drain charge that flows below vdsat, which needs no threshold. M1 (first of its 24 fingers) is measured the same way.

### Drain and source orientation

While this study ran, the lo_quad change in the working tree that puts each quad drain on the gm side reached build/netlist. Every result below is from that netlist, so the quad devices are drawn with their source on IFP or IFN, which is the higher terminal. BSIM4 then runs them in reverse mode. [vds] comes out negative (-189 mV for M3 at tt), while [vdsat] and [vth] already refer to the lower terminal as the source. The deck therefore compares |[vds]| with [vdsat] and uses |[id]|, which is the same as taking the lower terminal as the source. `quad_reversed` gives the share of conduction time with a negative [vds] and reads 1 at every corner. As a check we put the drains back on IFP and IFN in a copy of the tt run folder. That run reads 0.806, 0.910 and 0.883 against 0.800, 0.903 and 0.879 below, and the small difference comes from the drain and source junction areas (AD = 0.42, AS = 0.87), which change sides with the swap.

### MPL

ngspice cannot address a device parameter when the instance name holds brackets (`@m.xdut.xmpl[0]...[vds]` is read as device `m.xdut.xmpl`). The deck therefore holds one copy of an MPL finger with the same instance parameters. Two unity VCVSs drive its gate from VDAC and its drain from VLOB, so it loads neither net. Its source and bulk are on VDD, as for MPL. After each run, check.py compares the copy with the three real fingers, as printed by `show` at the operating point. It fails the run if they differ by more than 1e-5 (they agreed in every printed digit at all five corners). It also fails the run on a missing or non-finite figure and on any ngspice warning about an unknown vector or device, so a renamed device cannot read as zero. The MPL current below is the sum of the three fingers, and the margin is |vds| - |vdsat|.

## Results

Quad, static at the operating point and with the LO running (worst of the four devices unless noted):

| corner | static vds (mV) | vdsat at op (mV) | below vdsat, 10 %, M3 / M4 / M5 / M6 | worst, 10 % | worst, 30 % | charge below vdsat | least vds while conducting (mV) |
|---|---:|---:|---|---:|---:|---:|---:|
| tt | 189.4 | 95.9 | 0.800 / 0.799 / 0.800 / 0.799 | 0.800 | 0.903 | 0.879 | 32.3 |
| ss | 182.9 | 100.0 | 0.823 / 0.822 / 0.823 / 0.822 | 0.823 | 0.923 | 0.900 | 33.5 |
| ff | 198.5 | 91.9 | 0.773 / 0.772 / 0.773 / 0.772 | 0.773 | 0.876 | 0.854 | 31.7 |
| sf | 181.9 | 95.5 | 0.802 / 0.802 / 0.803 / 0.801 | 0.803 | 0.902 | 0.882 | 30.8 |
| fs | 206.6 | 95.9 | 0.790 / 0.789 / 0.790 / 0.789 | 0.790 | 0.895 | 0.868 | 34.5 |

The static vds is that of M3 and M5 (IFN side). M4 and M6 sit 0.6 to 0.7 mV higher. Each device conducts for 51 % to 52 % of the window at the 10 % threshold.

At the operating point the quad has 83 to 111 mV of margin over vdsat. With the LO running it is below vdsat for most of its conduction time at every corner, with vds down to 31 to 34 mV. The source node follows the higher gate, so for most of each half period the gate is more than a threshold above the IF node and the device is a closed switch in triode. It is saturated only near the LO crossings, where its current is small. For the same reason the fraction depends on the threshold. It moves by about 10 points between 10 % and 30 % of the peak, and the charge share lies in between. The conclusion is the same at every threshold. ss is the worst corner and ff the best.

gm pair, M1:

| corner | vds at op (mV) | vdsat at op (mV) | least vds with the LO running (mV) | below vdsat |
|---|---:|---:|---:|---:|
| tt | 662.5 | 97.9 | 628.6 | 0 |
| ss | 612.1 | 103.6 | 581.9 | 0 |
| ff | 710.3 | 92.2 | 673.3 | 0 |
| sf | 603.7 | 98.9 | 565.5 | 0 |
| fs | 710.5 | 97.3 | 683.8 | 0 |

M1 stays saturated. Its least vds, 566 mV at sf, is more than five times its vdsat.

MPL, operating point and LO running (mean over the window, and the least margin at any point):

| corner | op \|vds\| (mV) | op \|vdsat\| (mV) | op margin (mV) | op current (uA) | LO \|vds\| (mV) | LO margin, mean (mV) | LO margin, least (mV) | LO current (uA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 240.0 | 292.0 | -52.0 | 4.84 | 296.7 | +4.8 | +2.3 | 5.09 |
| ss | 256.9 | 298.9 | -42.0 | 4.89 | 310.8 | +11.9 | +8.9 | 5.10 |
| ff | 228.7 | 285.4 | -56.7 | 4.80 | 287.8 | +2.5 | -0.04 | 5.10 |
| sf | 350.7 | 292.2 | +58.6 | 5.17 | 410.5 | +118.3 | +115.5 | 5.21 |
| fs | 143.0 | 292.0 | -149.0 | 3.71 | 194.5 | -97.4 | -99.4 | 4.44 |

At the operating point MPL is saturated only at sf. It is out of saturation by 52 mV at tt, 42 mV at ss, 57 mV at ff and 149 mV at fs. With the LO running the IF common mode and VLOB both sit 52 to 60 mV lower than at the operating point (VLOB 1.502 V against 1.558 V at tt), which gives MPL that much more room. It is then saturated at tt, ss and sf, just at the edge at ff (2.5 mV on average, 0.04 mV below at its lowest), and out by 97 mV on average at fs, where it delivers 4.44 uA against 5.09 uA at tt. The 3.71 uA at fs at the operating point agrees with the 3.7 uA in doc/front_end.md.

## Cross-check

The deck compares M3's [vds] with |v(ifn) - v(xdut.dp)| from the node voltages and divides the difference by |[id]|. The kit's nfet_01v8 puts rsh = 89.1 / W + 443.5 = 473.2 ohm on nrd = nrs = 0.14 / W = 0.0467 squares on each side, outside the intrinsic device, so the difference must be 2 x 22.08 = 44.16 ohm times the current. At the operating point the deck reads 44.165 ohm at all five corners (tt: 190.65 mV from the nodes, 189.39 mV from [vds], 28.45 uA). With the LO running, the mean over the points above 30 % of the peak is 44.23 to 44.28 ohm, and single points lie between 41.9 and 48.8 ohm. We take that scatter for the device values being stored from the last Newton iterate of each step. A factor of 2 or a wrong sign in [vds] would be obvious here.

As a looser check, M3's vdsat at the operating point is 31 to 34 mV above its vgs - vth (62.8 mV at tt, taking vgd for vgs as the device is reversed). That is what BSIM4 gives in moderate inversion, where vdsat does not fall to zero with the overdrive.

## Running the study

From the project root:

    signoff sim studies/headroom/headroom.toml headroom --schematic -j 2 --out studies/headroom/run

`--corner tt` runs one corner. The run takes about 3.5 minutes on two cores. Each corner leaves its deck, log and check in studies/headroom/run/spec/headroom/CORNER/, and the folder is ignored by git. `--out` keeps the runs out of build/signoff, which the project's own benches use.

The figures above are from a run of 2026-12-23 23:58 to 2026-12-24 00:02 UTC on commit 427a0e3. The tree had uncommitted changes by others, among them specs/lo_quad.tcl, rxfe/rxfe.sch, specs/gm_pair.tcl and nitile/netlist.tcl. The run used build/netlist as rebuilt from that tree at 23:49 UTC (rxfe.spice md5 ed560c8d, lo_quad.spice md5 ae2c7e30), and the cells.spice that signoff wrote was identical at all five corners.
