Design review table
===================

This table follows every finding of the plan's design review (rows 1 to 12), the cases of the second review of the plan (rows 13 and 14) and what we found ourselves while building (row 15). A row whose part is not built yet names the part and the step of the order of work that will cover it, and the part stays on signoff/pending until then.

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
     - Every window is linearized to exactly 2^k points with the last point dropped, and ``specwindow=none`` is set.
     - The FFT self-test on ideal sources (a tone within 0.01 dB, a -40 dBc product within 0.1 dB). Not built yet: comes with the benches in step 3 (nitile:independent:fft_self_test).
   * - 2
     - The first bench plan cost about 265 min on 2 cores against a 60 min CI.
     - high
     - 100 ns windows at 10 ps, three VLOAD points in one run, five IIP2 samples, 40 min for signoff, ``minutes`` set per bench from a measured table.
     - The run table comes with the benches in step 3. CI time on a clean clone is measured from this landing on.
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
     - The band switch study's tests. Not built yet: the next issue (nitile:study:band_switch_sizing).
   * - 10
     - The S11 cross-check left out the switch, whose off-state capacitance moves the reflection by 0.02 to 0.04, and compared minima at a sweep end.
     - medium
     - The scikit-rf network includes the switch as Ron and Cp. Complex reflection within 0.02, minimum from a 1.5 to 3.5 GHz sweep, failing at a sweep end.
     - The S11 cross-check and its sweep-end case. Not built yet: step 3 (nitile:independent:s11_vs_scikit_rf).
   * - 11
     - With a 3 mA tail, 1 mA bleeders, R_L near 400 ohm and unity match gain the schematic reached only 5.1 to 6.3 dB at ss, and the DAC gave 18.6 mV at R_L of 150 ohm.
     - high
     - At least 2 dB of gain margin at ss and ff on the schematic before layout, IIP3 at ff of 0 dBm or more, and a DAC full scale of at least 25 mV at the lowest R_L.
     - The schematic three-corner check in step 3 and the trim bench in step 4.
   * - 12
     - One transient at 1 us and 5 ps took about 14.5 min on a 454-finger deck.
     - high
     - 3 min per run, about 400 ns at 10 ps, remeasured as the netlist grows.
     - The run table and ``minutes`` per bench. Not built yet: step 3.
   * - 13
     - A bare voltage on VLOAD sets the VLOAD device's current while mirrors set the load current, so the share of 70 to 90 % moves with the corner. The plan names no source for VLOAD and leaves it out of fixture.inc, so a deck could retune it per corner.
     - high
     - VLOAD comes from a PMOS reference in fal_load fed by a third tail_mirror sink leg. Only the loadbias bench overrides it, and every other bias setting is in fixture.inc, equal for every binding bench and corner.
     - The case held for the plan, though by less than its square-law estimate. doc/review/vload_corners.sp (pfet_01v8, W = 20 um, L = 0.5 um, VSG = 1.3 V, VSD = 0.8 V) gave 145.1 uA at tt, 130.0 uA at ss and 161.4 uA at ff (0.90 and 1.11 of tt; commit 2bfc614, 2026-12-23, ``sed s/CORNER/$c/ doc/review/vload_corners.sp`` run with ``ngspice -b`` for c in tt, ss, ff). The same deck at tt with VSG = VSD = 1.8 V gives 0.86 mA, as in the plan's own run, and at VSG = 1.2 V it gives 78 uA against the plan's 89 uA. An 80 % share at tt becomes 72 % at ss and 89 % at ff, and the diode current goes from 20 % to 28 % and 11 %. Not built yet: fal_load and tail_mirror in step 3 (nitile:case:vload_reference).
   * - 14
     - core_current is taken from an operating point with the LO at its common mode, while its row says LO on. With the LO running, the quad source nodes (the gm drains) rise by about 0.2 V and the gm pair conducts more, so 4.8 mA in op could exceed 5 mA in use.
     - high
     - op takes core_ma as the mean current into the supply and bias pins over a whole coherent window with the LO running and the DAC at mid code. The operating point serves gm_ms and rout_ohm only.
     - Not built yet: the op bench in step 3 (nitile:case:core_current_lo_running). Nothing was simulated for it.
   * - 15
     - The plan's four-device cross_quad pattern, A B C D over C D A B, puts A and C at one centroid and B and D at another, one column apart, so the quad is common-centroid only in pairs.
     - medium
     - cross_quad puts A B C D over D C B A. The pattern maps onto itself under a half turn, so all four centroids coincide, and lo_quad matches all four devices as one set.
     - tests/pattern.test (both patterns), the spec checker's refusal of a set whose pattern centroids differ, and ``make check`` on lo_quad.
