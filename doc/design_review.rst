Design review table
===================

This table follows every finding of the plan's design review (rows 1 to 12), the cases of the second review of the plan (rows 13 and 14), what we found ourselves while building (row 15), the review of the changed plan of the core (rows 16 to 20), the probe of the layout checks, router and spec checker at review (rows 21 to 31), what the band switch study and the input network cells found (rows 32 to 41) what the front end schematic found (rows 42 to 45), what the repair of the benches' time-outs found (rows 46 to 48), what the S-parameter benches found (rows 49 and 50) the design review of the layout plan (rows 51 to 58, its rows 3.1 to 3.8) the audit of the extracted-cell run in the review of the top layout plan (row 59, its row 4.7) a mutation score of our own check code (row 60) and what the mirror cells found (rows 61 to 63). A row whose part is not built yet names the part and the step of the order of work that will cover it, and the part stays on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ngspice ``fft`` zero-pads a window to the next power of two and applies a Hanning window, so a 1 V tone reads 0.69 and a -40 dBc product one bin away reads -8.6 dBc. IIP3 would come out 15 dB low.
     - high
     - Every window is interpolated onto exactly 2^k + 1 points, the last point is dropped, and ``specwindow=none`` is set.
     - tests/fft.test runs the benches' window (benches/window.inc) on ideal sources at the benches' 10 ps steps: a 1 V tone reads within 0.01 dB on the IF bin and on the LO bin, and a -40 dBc product one bin away within 0.1 dB. A window one point too long is refused, and a window that joins the points with straight lines misreads the 2.45 GHz tone by 0.017 dB (row 44).
   * - 2
     - The first bench plan cost about 265 min on 2 cores against a 60 min CI.
     - high
     - 100 ns windows at 10 ps, three VLOAD points in one run, five IIP2 samples, 40 min for signoff, ``minutes`` set per bench from a measured table.
     - doc/run_table.md: the 25 runs of the spec stage (five corners of op, conv and twotone and ten twotone samples) take 28.9 min of run time on 2 cores while other runs load the rest of the machine. ``.ci/run`` took 20.7 min there on commit 46d7dab, and half steps move no figure by more than 0.017 dB. The S-parameter benches add ten runs of 1 to 2 s each (commit cfce037).
   * - 3
     - No fault caught a wrongly crossed LO quad, because gain is a magnitude.
     - high
     - The ``gain_sign`` row and the faults swap_lo_cross_lvs and swap_lo_cross_sign.
     - Not built yet: the cross-connection is drawn in rxfe (step 3), where both faults land (nitile:fault:swap_lo_cross_lvs, nitile:fault:swap_lo_cross_sign).
   * - 4
     - No cell carried the reference legs of the bleeders and the DAC, so they would carry no current.
     - high
     - tail_mirror carries two sink legs, and bleeders and dac_array contain their PMOS references. The DAC takes true and complement bits, so dac_switches is PMOS only.
     - LVS of tail_mirror, bleeders and dac_array and the op bench's branch currents. Not built yet: steps 3 and 4.
   * - 5
     - The Verilog-A model was to be filled from spec/values.csv, which exists only after ``signoff run``.
     - medium
     - The model and datasheet are built after the signoff run in ``make test`` and fail when its values are missing or older than the extracted rxfe.
     - The model test in CI. Not built yet: step 5 (nitile:view:verilog_a).
   * - 6
     - Halving the VLOAD device raised the gain, so the gain row could not catch the halve_load_bias_width fault, and the fault entries had no ``build``.
     - high
     - The VLOAD device carries 70 to 90 % of the load current, so halving it lowers R_L. Every fault entry has ``build = "make"``. A fault that does not cross 6 dB stays a listed miss.
     - The halve_load_bias_width entry. Not built yet: fal_load in step 3. The cut_tap_ring entry of this landing already has ``build = "make"``.
   * - 7
     - Gain and IIP3 were to be measured before the input match existed, and a row once met may not return to the list.
     - medium
     - The match cells come before the benches, and each fault lands where its target row first passes.
     - The order of work. This landing measures no row of the specification.
   * - 8
     - The centroid check allowed one grid step, while moving one unit of an n-unit set moves the centroid by 0.005 / n um, which always passed.
     - high
     - checks/centroid.tcl compares in integer nm with the sums cross-multiplied, with no tolerance.
     - tests/checks.test: one unit of A and, separately, one unit of B moved by one grid step must fail. ``make check`` on gm_pair and lo_quad.
   * - 9
     - The square-law Ron of a 5 um nfet at L = 0.15 um is a factor of 6.3 below the simulated one, so no tolerance could both pass it and catch a factor of 2.
     - medium
     - The ratio is reported as a finding. Ron is cross-checked by DC slope against the AC real part and by Ron x W across widths, within 10 %.
     - tests/study.test: study-ron-outside and study-ron-inside (10.1 and 9.9 %), study-ronw-outside and study-ronw-inside, and the short sweep. The ratio itself came out near 1.0, not 6 (row 32).
   * - 10
     - The S11 cross-check left out the switch, whose off-state capacitance moves the reflection by 0.02 to 0.04, and compared minima at a sweep end.
     - medium
     - The scikit-rf network includes the switch as Ron and Cp. Complex reflection within 0.02, minimum from a 1.5 to 3.5 GHz sweep, failing at a sweep end.
     - crosscheck/s11.py, run at tt by ``make test`` on the sparam bench's sweep from 1.5 to 3.5 GHz. Its network holds MS as the study's off-state pi at 108 um (2.1 fF across, 49.2 and 53.2 fF to ground). Commit cfce037 on 2026-12-23: worst abs(delta Gamma) 0.0051 and minima 2.48 and 2.47 GHz, against 0.063 with MS left out (Front end schematic, section S11 cross-check). tests/s11.test holds a reflection just past 0.02, minima at both sweep ends on both paths, minima 2.1 % apart either way and missing or garbled inputs.
   * - 11
     - With a 3 mA tail, 1 mA bleeders, R_L near 400 ohm and unity match gain the schematic reached only 5.1 to 6.3 dB at ss, and the DAC gave 18.6 mV at R_L of 150 ohm.
     - high
     - At least 2 dB of gain margin at ss and ff on the schematic before layout, IIP3 at ff of 0 dBm or more, and a DAC full scale of at least 25 mV at the lowest R_L.
     - The schematic rows at all five corners in the signoff run of commit 1645a9e (2026-12-23, ``signoff run signoff/rxfe.toml -j 8``): gain 8.66 to 9.33 dB (least margin 2.66 dB at ff) and IIP3 1.31 to 2.95 dBm (least margin 3.31 dB at ss), doc/front_end.md. The DAC's full scale falls short of the trim rows with the LO running (row 55), and the trim bench comes in step 6 (rxfe:spec:dac_correction_up and down).
   * - 12
     - One transient at 1 us and 5 ps took about 14.5 min on a 454-finger deck.
     - high
     - 3 min per run, about 400 ns at 10 ps, remeasured as the netlist grows.
     - doc/run_table.md. The schematic runs take 58 to 97 s each on 2 loaded cores, and ``minutes = 15`` per bench is only a guard against a hung run (row 46). The extracted netlist will be remeasured in step 5.
   * - 13
     - A bare voltage on VLOAD sets the VLOAD device's current while mirrors set the load current, so the share of 70 to 90 % moves with the corner. The plan names no source for VLOAD and leaves it out of fixture.inc, so a deck could retune it per corner.
     - high
     - VLOAD comes from a PMOS reference in fal_load fed by a third tail_mirror sink leg. Only the loadbias bench overrides it, and every other bias setting is in fixture.inc, equal for every binding bench and corner.
     - The case held for the plan, though by less than its square-law estimate. doc/review/vload_corners.sp (pfet_01v8, W = 20 um, L = 0.5 um, VSG = 1.3 V, VSD = 0.8 V) gave 145.1 uA at tt, 130.0 uA at ss and 161.4 uA at ff (0.90 and 1.11 of tt; commit 2bfc614, 2026-12-23, ``sed s/CORNER/$c/ doc/review/vload_corners.sp`` run with ``ngspice -b`` for c in tt, ss, ff). The same deck at tt with VSG = VSD = 1.8 V gives 0.86 mA, as in the plan's own run, and at VSG = 1.2 V it gives 78 uA against the plan's 89 uA. An 80 % share at tt becomes 72 % at ss and 89 % at ff, and the diode current goes from 20 % to 28 % and 11 %. rxfe.sch now takes VLOAD from the reference MVR on the sink leg MNV, and fixture.inc leaves the VLOAD pin alone for every binding bench. The cells fal_load and tail_mirror are not tiled yet (nitile:case:vload_reference).
   * - 14
     - core_current is taken from an operating point with the LO at its common mode, while its row says LO on. With the LO running, the quad source nodes (the gm drains) rise by about 0.2 V and the gm pair conducts more, so 4.8 mA in op could exceed 5 mA in use.
     - high
     - op takes core_ma as the mean current into the supply and bias pins over a whole coherent window with the LO running and the DAC at mid code. The operating point serves gm_ms and rout_ohm only.
     - benches/op.sp takes core_ma as the mean current into VDD and IBIAS over the 100 ns window with the LO running and the DAC at mid code, and takes gm_ms and rout_ohm from the operating point only. core_ma is 3.01 to 3.17 mA over the five corners in the signoff run of commit 1645a9e (2026-12-23, ``signoff run signoff/rxfe.toml -j 8``).
   * - 15
     - The plan's four-device cross_quad pattern, A B C D over C D A B, puts A and C at one centroid and B and D at another, one column apart, so the quad is common-centroid only in pairs.
     - medium
     - cross_quad puts A B C D over D C B A. The pattern maps onto itself under a half turn, so all four centroids coincide, and lo_quad matches all four devices as one set.
     - tests/pattern.test (both patterns), the spec checker's refusal of a set whose pattern centroids differ, and ``make check`` on lo_quad.
   * - 16
     - With IFP on the drains that carry M1's current while LOP is high, a correct mixer reads gain_sign near -0.97 and the crossed quad of the swap_lo_cross fault passes.
     - high
     - IFP is the output that rises when GP - GN and LOP - LON are both positive, the drains of M4 and M6.
     - The gain_sign row on the schematic: 0.963 to 0.970 at the five corners in the signoff run of commit 1645a9e (2026-12-23, ``signoff run signoff/rxfe.toml -j 8``). The swap_lo_cross faults come with the top layout (nitile:fault:swap_lo_cross_lvs, nitile:fault:swap_lo_cross_sign).
   * - 17
     - At sf the study's point (LO common mode 1.3 V) gives IIP3 = -3.77 dBm, and no fixed LO common mode keeps 2 dB of margin at every corner.
     - high
     - The specification holds every row at sf and fs. The quad's gate bias follows the IF common mode.
     - Every row on the schematic at sf and fs. The LO is AC-coupled and its gate bias VLOB is the IF common mode plus one NMOS gate-source voltage (doc/front_end.md), which holds the quad's drain-source voltage at 0.18 to 0.21 V over the five corners. IIP3 is 2.19 dBm at sf and 2.22 dBm at fs in the signoff run of commit 1645a9e (2026-12-23, ``signoff run signoff/rxfe.toml -j 8``).
   * - 18
     - The gm replica is an NMOS diode to VSS, so a sink leg of the bias mirror cannot feed it and VBRF would sit at 0 V.
     - high
     - The replica is fed by a PMOS leg or by IBIAS, and no reference inside rxfe is fed by an ideal source.
     - rxfe.sch feeds the replica from MPR, a PMOS leg of the bleeder reference, and no reference inside rxfe is fed by an ideal source. The op bench's gm current (m1_ma) is 1.155 to 1.206 mA over the corners. LVS of the bias cells comes with their layout in step 5.
   * - 19
     - The DAC's mid-code current lowers IIP3 by 1.2 to 1.7 dB, so a schematic gate without it overstates the margin.
     - high
     - The DAC is part of rxfe.sch from step 4, and every bench runs at mid code.
     - Every bench runs at mid code (D4 high, code 16) from fixture.inc, and the rows on the schematic hold with it (doc/front_end.md).
   * - 20
     - With one-finger references, 2 of 16 tt mismatch samples gave IIP3 below -2 dBm while the specification judged IIP3 at nominal only.
     - high
     - References of at least four fingers in one common-centroid array with their mirrors. The specification adds iip3_mismatch.
     - rxfe.sch gives every reference at least four fingers (MNR 4, MBR 4, MVR 4, MDR 11, the replica 6 under 12). The iip3_mismatch row on the schematic: 1.78 to 3.16 dBm over the ten samples in the signoff run of commit 1645a9e (2026-12-23, ``signoff run signoff/rxfe.toml -j 8``). The common-centroid arrays come with the bias cells' layout in step 5.
   * - 21
     - The ring check passed a gap in the bottom side of the ring (a tile removed or moved by 10 nm, a corner removed, the whole side removed), because the body bars of the bottom dummy row form an unbroken tap wall inside the ring.
     - high
     - Tap shapes inside the array's leaves block nothing, and the ring is open when the flood from outside reaches a leaf of the array. The leaves' boxes come from the hierarchical cell and the sizes in leaves.tcl.
     - tests/checks.test: ring-bottom-gap (a 5 nm gap beside the leaf's tap bar), built-ring-bottom-tile-moved (gm_pair, one tile moved by 5 nm) and built-ring-bottom-corner-removed (lo_quad). The signoff fault cut_tap_ring_bottom. Gaps at the other sides stay caught (ring-open-edge, ring-corner-touch, cut_tap_ring).
   * - 22
     - An nmos drawn as scnmos outside the ring passed, because the ring check took transistors from a hand-written list of layers.
     - high
     - The ring check takes the devices from the flat extraction, so every device that Magic extracts counts, whatever its layer.
     - ring-device-outside (a device 5 nm outside the ring) and built-scnmos-outside-ring, which also fails the centroid check.
   * - 23
     - A .mag box with x0 > x1 was dropped silently, and ``magscale 1 0`` stopped the check with a bare Tcl error.
     - medium
     - The reader refuses a box that is not well formed and a magscale that is not two positive integers, naming the file and line.
     - ring-rect-reversed and ring-magscale-zero.
   * - 24
     - Four M1 units of gm_pair placed symmetrically and rerouted as M2, or tied to VSS, passed, because the centroids still coincided.
     - high
     - Every device must have the transistors that its letters and the leaf's fingers give. Every leaf must hold all its gates, all on one device or all on the dummy net.
     - built-units-rerouted and built-units-tied-off (A has 8 of 16 transistors), centroid-letter-missing.
   * - 25
     - A gate made longer by poly in the top cell, a model edited to nfet_01v8_lvt, and nmoslvt painted over a unit in the top cell all passed. The last is seen only in the GDS, because Magic keeps the leaf's nmos in a flattened .mag.
     - high
     - Every gate is compared with the model, W and L of leaves.tcl. The checks read an extraction of the GDS that make wrote, flattened in KLayout before Magic reads it.
     - centroid-model-differs, centroid-gate-longer (L = 0.155 um, one grid step over), built-gate-longer and built-lvt-over-gate.
   * - 26
     - A unit with drain and source exchanged passed, because the check sorted D and S before matching.
     - high
     - leaves.tcl gives the terminal on the left and right of each gate. Magic lists the left terminal of a vertical gate first, so a gate whose nets match a device with D and S exchanged fails.
     - centroid-drain-source-exchanged and built-drain-source-exchanged (one M1 unit routed with its drain on tail).
   * - 27
     - A flat .ext with every device line twice, and ``scale 1000 1 0`` (every centroid at the origin), passed.
     - medium
     - The reader refuses two devices at one corner and a scale factor that is not positive.
     - centroid-device-lines-twice and centroid-scale-zero.
   * - 28
     - A whole dummy row or column off the pitch passed (the top row lifted by 4.5 um, the right column moved by 10 nm), because the grid was taken from the leaves' own coordinates.
     - high
     - Every leaf must sit at the array origin plus a whole number of pitches from leaves.tcl, and the spec's rows and columns must be filled exactly once.
     - edges-right-column-moved, edges-top-row-lifted, built-right-column-moved (5 nm) and built-top-row-lifted.
   * - 29
     - A unit moved by one grid step was reported as a missing leaf elsewhere in its row.
     - low
     - The origin is the lowest corner on the grid phase that most leaves share, so the moved leaf is the one named.
     - edges-unit-moved and built-unit-moved, which also fails the centroid check by 0.6 nm.
   * - 30
     - A mirror with its sources on the dummy net and no ring could not be routed (no place for the met3 strap of VSS), which every core cell of the next step needs.
     - high
     - Without a ring the dummy net runs out onto met2 rails at both sides of the array and needs no strap.
     - tests/build.test builds tests/cases/specs/mirror_dummy_source.tcl and requires signoff's drc and lvs to pass and our centroid and edge checks to pass. tests/route.test route-2.1 to route-2.5.
   * - 31
     - A key given twice in a spec was collapsed to its last value, so ``S tgate_p S tail`` was accepted with S on tail.
     - medium
     - The spec sandbox's ``dict create`` keeps every pair, and the checker refuses a repeated key at the top level and in a device, ``devices``, ``dummies``, ``ring`` and the tiler options, naming it. leaves.tcl is held to the same rule, and the layout checks run the spec checker first.
     - tests/spec.test: the spec-repeat and spec-leaves cases, and centroid-spec-refused.
   * - 32
     - The plan expected the simulated Ron of the switch to be about 6 times the square law L / (mu Cox W (VGS - VTH)), from velocity saturation and series resistance. The study finds 0.996 at every width with u0 binned for the 3 um finger as BSIM4 bins it (0.0263 m2/Vs), 1.95 with the unbinned u0 of the card that ngspice selects (0.0516), and about 6.2 with the unbinned u0 of the 3 to 5 um card (0.1635). At VDS near 0 velocity saturation plays no part.
     - low
     - The study reports the ratio with the binned u0, and names the unbinned figure beside it. No pass criterion depends on it, as row 9 intended. A hand calculation at 108 um (Cox from toxe, VTH = 0.731 V from the operating point) gives 5.93 ohm against the simulated 5.90 ohm.
     - studies/band_switch/report.md and tests/study.test.
   * - 33
     - The router's single 0.28 um met2 track per net and one 0.4 um met3 strap put about 37 ohm in series with each 0.83 pF side of match_cap (Q near 1 at 5.5 GHz) and raised each 50 ohm side of bias_res to 65 ohm, past the 60 ohm that the match budget allows. The switch has a track about 100 um long against a channel resistance of 5.9 ohm. Found with signoff's extraction with wire resistance (``parasitics = "rc"``).
     - high
     - The spec key ``straps {count K}`` gives every signal net K straps with via2 arrays, joined by a 3 um met4 bus above the array that carries the port. With it bias_res extracts at 52.0 / 52.1 ohm a side, match_cap at 16.2 / 15.6 ohm (Q near 2 at 5.5 GHz) and band_switch at 11.10 ohm against 5.90 ohm as a schematic. match_cap and band_switch are still short of what the match needs: match_cap holds only two straps a net on 0.4 um columns with single via2 cuts, and most of band_switch's excess is inside the nfet_rf leaves (row 41).
     - res-wiring-per-side in tests/res.test (52.0 / 52.1 ohm, fails outside 50.5 to 55 ohm), the route and spec tests of the straps key, and doc/review/band_switch_ron.sp and match_cap.sp with doc/match_cap.md. The effect on S11 is judged by the S11 benches, not built yet (rxfe:spec:s11_2g4).
   * - 34
     - BSIM4 is not symmetric about VDS = 0, so with the switch at exactly 0 V the two-port .sp and the scikit-rf pi model differ by up to 0.104 dB (396 um, on) and the off-state .sp figures scatter by about 0.06 dB from width to width.
     - low
     - Left as it is, inside the 0.2 dB agreement. The deck keeps 0 V DC across the switch rather than a bias that would hide it.
     - study-short-run and the full report's cross-check table.
   * - 35
     - The reference netlist gives the nfet_rf fingers no AD, AS, PD or PS, so the study's Cp holds only the gate-edge sidewall junction. The extracted switch will have more shunt capacitance.
     - medium
     - The study states it. The S11 benches run on the extracted layout, which carries the diffusion areas.
     - Not built yet: the S11 benches (rxfe:spec:s11_2g4).
   * - 36
     - Magic's extraction adds 8.8 fF per MIM unit between the plates (fringe from the met4 edge onto the met3 margin), so each match_cap side extracts at 878 fF against 826 fF in the model, and resonance with 1 nH moves from 5.54 to 5.37 GHz. The model's perimeter term probably covers that fringe already.
     - medium
     - Recorded in doc/match_cap.md. The S11 benches judge the extracted value.
     - Not built yet: the S11 benches (rxfe:spec:s11_2g4, nitile:stretch:s11_5g).
   * - 37
     - A p-tap ring around a PMOS leaf cannot be drawn without breaking the n-well spacing rules, and the rail port of a PMOS array's dummy net was marked as ground.
     - medium
     - A leaf declares ``well n``. The spec checker refuses a p-tap ring around it, and the rail port of its dummy net is a power port.
     - tests/spec.test (the pfet ring cases), tests/route.test and build-pfet-pair-port-use in tests/build.test.
   * - 38
     - A resistor array with its leaves turned upside down failed the centroid check as P and M exchanged, because the check swapped the ends only for a leaf mirrored left to right.
     - low
     - A resistor leaf turned upside down swaps its ends, and a MOS leaf mirrored left to right swaps its sides.
     - tests/res.test (upside-down array, and one unit exchanged in it).
   * - 39
     - Every MIM dummy failed the edge check, because the check counted the device's substrate node (``None`` for a csubckt) among its nets.
     - low
     - The substrate node counts only for a leaf with a B terminal.
     - tests/mim.test (the passing match_cap and mim_dummy_routed).
   * - 40
     - make deleted build/gds/CELL.gds as an intermediate file after ``make build/check/CELL/extracted`` for a test cell outside CELLS, and a following signoff run read no layout.
     - low
     - The Makefile keeps build/gds/%.gds (``.PRECIOUS``).
     - build-pfet-pair-checks in tests/build.test.
   * - 41
     - In band_switch extracted with wire resistance, each nfet_rf finger sees about 97 ohm from the ap track to its source and 37 ohm to its drain, so the leaves add about 4.4 ohm to the switch and even perfect routing leaves Ron near 10.3 ohm against 5.90 ohm. A single nfet_rf extracted from its own .mag gives about 30 ohm a source. The difference is not explained yet. With capacitance-only extraction Ron is exactly 5.90 ohm.
     - medium
     - Not fixed. The leaf's source and drain contacts and the way the RC extraction splits them must be looked at before the switch is judged in the match.
     - Not built yet: the S11 benches on the extracted switch (rxfe:spec:s11_2g4, nitile:stretch:s11_5g).
   * - 42
     - The kit's nfet_01v8 and pfet_01v8 pick a model bin whose parameters ngspice refuses (negative Vsat, Pclm or Dsub) for some sizes given as one instance with nf > 1, for example pfet W = 4 um, L = 2 um, nf = 4 and nfet W = 12 um, L = 1 um, nf = 4. The same fingers as separate instances simulate.
     - medium
     - rxfe.sch gives every finger its own instance (xschem vector names such as M7[19:0]) and never uses nf or mult. tests/symbol.test refuses nf, m, mult or MF other than 1 in the rxfe netlist.
     - tests/symbol.test.
   * - 43
     - With the LO coupled through capacitors, a slow gate bias network (20 kohm to the gates, one DAC unit feeding the level shifter) was still settling in the window. The drifting gain spread each tone into its neighbouring bins, which read as an IM3 product growing 1:1 with the input and made IIP3 depend on the tone level.
     - high
     - 5 kohm gate resistors and three units in MPL. twotone drives -20 dBm a tone, and every IIP3 it reads is more than 20 dB above that.
     - The iip3 and iip3_mismatch rows on the schematic (doc/front_end.md). The slowest case left is fs, where MPL runs short of headroom.
   * - 44
     - linearize interpolates straight between the simulator's points, so from 10 ps steps a 2.45 GHz tone reads 0.017 dB low, past the FFT self-test's 0.01 dB.
     - low
     - conv stepped at 5 ps at first. benches/window.inc now interpolates with cubics (``interpolate`` with ``polydegree`` 3), which reads the tone within 0.0001 dB from 10 ps steps, and every bench steps at 10 ps.
     - tests/fft.test at 10 ps, with a deliberate test bug that goes back to straight lines and must misread the tone.
   * - 45
     - With R_L between 347 and 407 ohm at the operating point, 31 DAC units of 1.77 uA give only about 19 to 22 mV of full-scale offset against the 20 mV of the trim rows.
     - medium
     - Not fixed. The trim bench must measure it with the LO running, and the unit current may have to grow by about 20 %.
     - Not built yet: the trim bench in step 6 (rxfe:spec:dac_correction_up, rxfe:spec:dac_correction_down).
   * - 46
     - Each bench had ``minutes = 5``, about twice its slowest run on the machine where the run table was made. On a slower machine every conv run and some op runs timed out, and CI failed on a clean clone.
     - high
     - ``minutes`` is a guard against a hung run, 15 for every bench, at least three times the slowest run recorded on 2 cores while the rest of the machine is busy. conv steps at 10 ps with a cubic window and op settles for 30 ns, which cuts conv by about a third and op by about half.
     - doc/run_table.md (seconds per run before and after, on 2 loaded cores) and tests/run_table.test, which holds every bench's ``minutes`` to three times the slowest run in the run table.
   * - 47
     - twotone's IIP3 depends on where its window starts: 1.55 to 1.81 dBm at tt for a start between 50 and 90 ns, and 2.00 to 2.04 dBm for every start from 100 to 300 ns, because VLOB is still moving after the LO starts.
     - medium
     - twotone and conv keep 100 ns of settling.
     - studies/steps/check.sh runs the benches with 50 ns more settling (doc/run_table.md). The cells' capacitance on VLOB will slow it, so the settling is checked again with the extracted cells (step 5). With the lvt level shifter (row 58) twotone at tt on the schematic reads 0.80 dBm at -30 dBm a tone against 4.43 dBm with 300 ns of settling, and 6.72 against 6.29 dBm at the bench's -20 dBm. With the cells extracted it reads 2.70 against 2.72 dBm at tt and 1.69 against 1.76 dBm at ss (doc/front_end.md, section LO bias). studies/steps/check.sh has not been run again.
   * - 48
     - ``.options bypass=1`` cuts the device load time by about 30 %, but moves IIP3 by +0.15 dB at tt.
     - low
     - Not used in any bench.
     - Run table, section What changed.
   * - 49
     - With the plan's inductors (L1 = 4.04 nH, L2 = 1 nH) the S11 minimum lay at 2.56 GHz at tt and 2.70 GHz at ff, because the gate network adds about -j4.7 ohm a side and the MIM capacitance falls by 11 % at ff. s11_2g4 read -14.70 dB at ff and the 5 GHz band -10.03 dB, with its minimum above the band.
     - medium
     - L1 = 3.9 nH and L2 = 1.5 nH in benches/fixture.inc, from a sweep of both at five corners. match_cap and bias_res keep their sizes.
     - The sparam and sparam5 benches at five corners (commit cfce037, 2026-12-23): -17.47 dB worst in the 2.4 GHz band (ss) and -12.53 dB in the 5 GHz band (ss). Gain and IIP3 moved by at most 0.19 and 0.10 dB. The extracted gate network will move the minima down again, and the match is tuned again on it with the extracted cells.
   * - 50
     - signoff runs every deck with the kit's ``set ngbehavior=hsa``, but the band switch study and the decks in doc/review run ngspice without it. The sparam deck at tt read S11 0.67 dB lower without it, with the same gate impedance.
     - low
     - Scratch runs of signoff's decks, such as the inductor sweep, write ``set ngbehavior=hsa`` into a .spiceinit in their folder. The study and the review decks are left as they are for now.
     - Not covered yet. The S11 cross-check takes the study's capacitances and still agrees within 0.0051. The study's Ron and Cp have not been measured again with hsa.
   * - 51
     - A 40 ns transient on rxfe with the four built cells rc-extracted ran about 40 s/ns against 1.5 s/ns on the schematic, and a conv run with the cells C-extracted took 686 s on a loaded machine, so the plan's run budget could not hold (layout plan review, row 3.1).
     - high
     - The transient benches will run on a C-only extraction of rxfe and sparam on rxfe_rc. Every run of the whole signoff is counted from measured times before the run list of the top layout is fixed.
     - Partly. doc/run_table.md times one conv run on rxfe.spice with the five cells C-extracted against the schematic run, on the same machine at the same time. The run list of the top layout (step 7) is set from that figure.
   * - 52
     - op read gm through a DC LO, but the LO is AC-coupled, so a DC level on LOP and LON does not move the quad and gm R_L read 0 (row 3.2).
     - high
     - op takes gm_ms from a DC sweep of a test current into VBRF with the IF pins held at their operating point (the supply and hold currents change by 2 gm dV), and rout_ohm from an AC current into IFP and IFN, all through pins.
     - The gain cross-check in ``make test`` (0.09 dB apart at tt on the schematic), and op on the extracted-cell netlist, which runs without an ngspice error (doc/front_end.md).
   * - 53
     - A 10 mV offset between the replica's and the gm pair's source potentials moves M1 by 10 % and IIP3 at ss by 1.2 dB, and the rc-extracted gm_pair drew 9.4 % less current than its schematic at the same pin voltages (row 3.3).
     - high
     - gm_pair has four met3 ring straps from its VSS tracks to the ring, 0.6 mA each. MREP's own wire to gm_pair's source strap comes with the gm_replica cell and the top.
     - Not met. ``make gm-source`` reads 2.1304 mA rc-extracted against 2.3498 mA as a schematic (-9.3 %, -9.6 % before the straps). In the rc netlist each finger's source reaches the rest of VSS through 110 to 180 ohm, which holds 4.3 of the 6.7 mV of source potential, and the straps moved the current by 0.01 %, so the wiring of the cell is not what holds it back (doc/front_end.md). The 1 mV between replica and gm sources waits for gm_replica (step 5) and the top (step 7).
   * - 54
     - The built cells put about 96 fF of wiring on each of DP and DN (15 fF of it the DP strap over LOP) and about 145 fF on each gate, against the plan's 20 fF of top wiring (row 3.4).
     - high
     - lo_quad has its drains on DP and DN, the router trims tracks, puts straps on leaf edges and the rf nets at the band edges, and no MOS track runs over a gate bar.
     - Partly. DP and DN read 61.6 and 62.9 fF in both cells together, 1.6 and 2.9 fF over the 60 fF, of which 33 fF is inside the leaves (README, section Routing). GP and GN still read 139.8 and 140.1 fF, because bias_res and its met4 buses are unchanged (nitile:budget:gate_wiring). tests/rf.test holds the slots, strap sites and the gate bar.
   * - 55
     - The DAC unit of 1.77 uA gives 19.05 mV of correction at ff against the 20 mV rows, because R_L at ff is 347 ohm (row 3.5).
     - high
     - Not fixed. The unit is still 1.77 uA, and both trim rows fail with the LO running.
     - Not built yet: the trim bench in step 6 (rxfe:spec:dac_correction_up, rxfe:spec:dac_correction_down).
   * - 56
     - op summed gm over @m names of gm_pair's fingers and read inner nets, so with gm_pair and lo_quad extracted it printed 96 "no such device" errors and core_current got no value (row 3.6).
     - high
     - op reads only pins and nets of the top cell, as in row 52.
     - The op runs of ``make extracted-cells`` at five corners (doc/front_end.md).
   * - 57
     - With gm_pair and lo_quad C-extracted, gain at tt fell from 9.09 to 6.72 dB and IIP3 from 2.04 to 0.35 dBm. The reference netlists had no junction areas (0.55 dB) and the wiring took 1.69 dB (row 3.7).
     - high
     - Every MOS finger of a tiled cell carries the leaf's AD, AS, PD and PS from leaves.tcl, the DP and DN wiring is cut (row 54), and the design is centred on the rows with every built cell extracted.
     - tests/junctions.test (the figures against the drawn diffusion and gates), and the extracted-cell rows at five corners in doc/front_end.md, every one met with at least 2 dB of margin on gain and IIP3.
   * - 58
     - The pin gain rises when the input is mismatched (8.22 dB against 5.90 dB from the source at ff with the cells extracted), MPL was in triode at four corners, and the quad spends most of its conduction below VDSAT with the LO running (row 3.8).
     - medium
     - conv prints gain_avail_db beside the pin gain. MLS is now sixteen fingers of nfet_01v8_lvt, which lowers VLOB by about 0.2 V.
     - studies/headroom (MPL at least 32 mV inside saturation at every corner with the LO running, still 50 mV short at fs at the operating point, and the quad below VDSAT for 58 to 70 % of its conduction against 77 to 82 % before) and the gain_avail_db column in doc/front_end.md.
   * - 59
     - After 100 ns of settling VLOB still fell 2.3 mV (tt) and 3.5 mV (ss) across twotone's window with the cells extracted. The residue in the IM3 bins grew 1:1 with the tones, so at -25 dBm a tone the 20 MHz bin read 0.99 dB (tt) and 1.29 dB (ss) low, the IM3 slope was 2.65 and 2.61, and the design note's extracted IIP3 rested on the 50 MHz bin alone (row 4.7).
     - high
     - The LO bias is faster rather than the settling longer: MPL nine DAC units instead of three, MLS 72 fingers instead of sixteen, RCP and RCN 4.9 kohm instead of 9.9 kohm, RLP and RLN 1.65 kohm instead of 4.9 kohm. The time constant fell from 29.5 to 13.2 ns at tt and from 34.8 to 15.7 ns at ss, VLOB moved by less than 4 mV and MPL's margin by less than 2 mV, and gain fell by 0.23 to 0.32 dB. conv and twotone print vlob_drift_mv (benches/drift.inc), and our own row vlob_drift holds conv's to at most 0.15 mV at every corner. It reads conv because twotone's 10 MHz difference product sits on VLOB (1.7 mV at tt on the schematic) and moves the half means by 0.84 mV on a settled network.
     - The vlob_drift/schematic item of signoff at five corners (0.018 to 0.060 mV). After extraction the row is judged once rxfe has a layout, and stands on signoff/pending until then as a 'tool:' row, because the locked list takes no other new row. The extracted-cell run gives 0.005 to 0.029 mV (doc/front_end.md). ``make study-settling`` (outside CI) at tt and ss with the cells extracted: every bin at -25 and -20 dBm within 0.040 dB of a 300 ns run and IM3 slopes of 2.92 to 2.98, against 8 of 12 figures missed before (studies/settling/report.md). tests/drift.test runs drift.inc on ideal ramps and tones, and tests/settling.test runs the study's checker on hand-written logs. The compression cross-check of IIP3 that the row also names is not written yet (nitile:independent:iip3_vs_p1db).
   * - 60
     - A mutation score of crosscheck/gain.py, crosscheck/s11.py, doc/run_table.py, parts of nitile/spec.tcl and checks/ring.tcl (seed 20261227, commit 90aa6cd) left nine mutants that change what a user sees and that no test noticed. Among them, a gm below 1 mS refused as non-positive, a third argument to the gain cross-check ignored with exit 0, the meg suffix misread, a zero inductor or Cp let through, and a relative spec folder or an unknown subcommand of the run table misread or accepted. studies/headroom/check.py had no test and stopped with a Python traceback on a missing or garbled log.
     - medium
     - A test for each of the nine. The headroom reader now fails with a message on a missing log, netlist or SIGNOFF_DIR, on a garbled or repeated figure or show value and on a copy value of zero. Its MPL limit is named, and the difference is printed in the failure.
     - tests/crosscheck.test, tests/s11.test, tests/run_table.test and tests/headroom.test. Each of the nine mutants was applied to a scratch copy and is killed. A second pass of operator mutants on the four readers (comparisons, and/or, negations, constants, deleted error lines, changed strings) found further gaps, which now have tests too. It leaves alive only mutants of docstrings, table headers and names, comparisons against a float limit at exactly the limit, and a few that change no result. Both trials were run on 2026-12-24 on the tree of this row's commit by a scratch script that is not committed.
   * - 61
     - At the first schematic's fingers bias_mirror has MNB on five leaves and MND on one. In two rows a device with an odd leaf count cannot have its centroid on the array's centre, and one row has a middle place for only one odd device.
     - medium
     - The mirror tiler places every device point-symmetric about the centre and refuses such counts under the tiler key. bias_mirror has twice every finger count (MNR 8, MNB 20, MNV 24, MND 4), which keeps every ratio and current.
     - tests/pattern.test (an odd count one past even in two rows, two odd counts in one row in both orders, the first schematic's counts) and tests/spec.test (the spec refused under tiler). bias_mirror passes the centroid check and signoff's drc, lvs, pex and lef.
   * - 62
     - When no leaf edge inside a net's track span was free, the router grew the tracks to the strap with 0.18 um of met2 past its centre, which leaves 0.08 um past the 0.2 um via2 cut. bias_mirror and the three long-leaf test cells failed signoff's drc (via2.4a and via2.5), and the plan of the test spec lo_quad_four had seven such via2.
     - high
     - A grown track ends 0.19 um past the strap's centre, and a strap counts as inside a span only 0.19 um from its ends. The five earlier cells' layouts are unchanged.
     - route-4.6 in tests/route.test (no strap via2 with less than 0.085 um of met2 past its cut in lo_quad_four, the mirror cells, nfet_l1's test cell and gm_pair, which the old end fails in three of them), and signoff's drc on every cell.
   * - 63
     - A ``matched`` key that is no Tcl list stopped the spec checker with Tcl's own error instead of an error under the key. It was found by the spec variants that compared the checker before and after its split by key group.
     - low
     - check_matched refuses a matched key or set that is no list.
     - spec-matched-garbled and spec-matched-set-garbled in tests/spec.test.
