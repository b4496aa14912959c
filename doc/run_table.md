# Run table

Every binding bench is one ngspice session on the schematic of rxfe (2029 equations, about 400 MOSFETs), with one thread. conv and twotone simulate 200 ns: 100 ns for the bias network to settle after the LO starts, then one coherent 100 ns window. op takes only the mean supply current, which settles sooner, so it simulates 130 ns with a 30 ns settle. The largest step is 10 ps in every bench. benches/window.inc puts the simulator's points on 2^13 + 1 grid points by cubic interpolation before the FFT.

A bench's `minutes` in signoff/rxfe.toml only guards against a hung run. It is 15 for every bench, more than three times the slowest run recorded below, and `python3 doc/run_table.py guards signoff/rxfe.toml doc/run_table.md` (run by tests/run_table.test) holds it there against every per-run table in this file. The 5 minutes it replaces were about twice the slowest run on the machine where the table was first made, and on a slower machine every conv run timed out.

## Where the time goes

`bash studies/profile/run.sh FOLDER` copies one run folder of signoff, adds ngspice's `rusage all` after the transient and runs it alone with one thread. The figures below are from the tt runs of op, conv and twotone of the signoff runs named under Seconds per run (before: commit 5dccf77, after: commit 46d7dab), run on 2026-12-23 with the profile pinned to cores 2 to 7 while other signoff runs loaded them.

| bench | tran | time points | rejected | Newton iterations | analysis (s) | device load (s) | factor (s) | solve (s) | netlist and subcircuit expansion (s) |
|---|---|---|---|---|---|---|---|---|---|
| conv before | 200 ns, 5 ps | 40007 | 0 | 121212 | 100.8 | 73.2 | 12.2 | 6.4 | 3.8 |
| conv after | 200 ns, 10 ps | 21793 | 1123 | 72834 | 50.8 | 37.3 | 6.8 | 3.5 | 2.4 |
| op before | 200 ns, 10 ps | 40825 | 12676 | 128831 | 101.9 | 74.7 | 12.8 | 6.7 | 2.7 |
| op after | 130 ns, 10 ps | 26532 | 8216 | 83665 | 64.9 | 48.2 | 8.1 | 4.2 | 2.6 |
| twotone (unchanged) | 200 ns, 10 ps | 21568 | 931 | 70503 | 53.8 | 39.3 | 6.8 | 3.5 | 3.5 |

A run costs 2.3 to 2.5 ms per time point, and three quarters of it is the evaluation of the device models. Every point takes about three Newton iterations. The sparse factor and solve take less than a fifth, and reading the models and expanding the subcircuits a few seconds. So the time of a run follows the number of time points, and only fewer points make it cheaper. At 10 ps most steps of conv and twotone are already at the largest step (9.2 ps on average over 200 ns). op takes about 5 ps on average and rejects about a third of its points. It has no RF tone, and that is what makes the difference: a copy of conv's tt run with its tone at -300 dBm took 40788 points and rejected 12644 over the same 200 ns, like op before, while op without its operating point and AC analyses took the same 26532 points as with them. We have left op's stimulus as it is, because a tone would change the current it measures.

## What changed

- conv steps at 10 ps instead of 5 ps. It stepped at 5 ps because `linearize` joins the points with straight lines, which reads a 2.45 GHz tone 0.017 dB low from 10 ps steps (Design review table, row 44). window.inc now interpolates with cubics (`interpolate` with `polydegree` 3), which reads the same tone within 0.0001 dB from 10 ps steps. tests/fft.test runs the window on ideal tones at 10 ps and keeps a window with straight lines as a case that must misread them.
- op settles for 30 ns instead of 100 ns. Its mean current after 30 ns reads 0.11 % below the mean after 300 ns of settling at tt (3.0770 mA in signoff's run against 3.0805 mA in a run by hand with the longer settle), inside the 0.5 % that core_ma may move, and the step check below runs it with 50 ns more.
- Every bench saves only the vectors its window reads. This made no difference to the time that we could measure, but it keeps the memory of a run small.
- The LO bias of commit e4ba17f settles within the same 100 ns, so no bench settles longer, but the schematic has 62 more MOSFETs (MLS 72 fingers instead of 16, MPL nine units instead of three). conv at tt took 51.6 s against 44.2 s for the design before, a run folder of each run side by side with `/usr/bin/time taskset -c N ngspice -b run.sp` on cores 2 and 3 of an otherwise idle machine (2026-12-24 06:48 UTC), so every transient run costs about 17 % more. Applied to the loaded runs below, the spec stage on 2 loaded cores would take about 1150 s and `.ci/run` about 24 minutes. `.ci/run` on a clean clone of commit c66cbd2 (empty HOME, `CI=true`, `taskset -c 0,1`, 2026-12-24 06:50 to 07:05 UTC) took 904 s with a spec stage of 641 s, but the other six cores were loaded only by busy loops, which take less from the two pinned cores than the signoff runs that loaded them below, so that run is no like-for-like figure. The tables below are from the design before.

These were tried and not kept. Their figures come from runs by hand on the decks of commit 5dccf77 at tt, 2026-12-23, and no script of them is kept:

- KLU in place of the default sparse solver. The factor and solve are less than a fifth of the run, and the time did not change measurably.
- `.options bypass=1`, which skips the evaluation of a device whose terminals have not moved. It cut the device load time by about 30 %, but moved IIP3 by +0.15 dB, gain by -0.02 dB and core_ma by +0.12 % at tt, so it changes what the benches measure.
- twotone at 20 ps. IIP3 at tt read 2.0727 dBm against 2.0370 dBm at 10 ps (and 2.0216 dBm at 5 ps), which would spend most of the 0.05 dB it may move on one corner. At 40 ps it read -0.73 dBm.
- A shorter settle for twotone. With the window starting between 50 and 90 ns, IIP3 at tt read 1.55 to 1.81 dBm, against 2.00 to 2.04 dBm for every start from 100 to 300 ns, because VLOB is still moving early on (Design review table, row 47).
- Starting the transient from an initial state, to skip the settling. The transient already starts from the operating point, which cannot include the LO. What settles is VLOB, which moves from 1.558 V to about 1.50 V at tt once the LO runs.

## Seconds per run

Each table below was written by `python3 doc/run_table.py runs build/signoff/rxfe/spec` after a signoff run on a clean clone pinned to cores 0 and 1 (`taskset -c 0,1`, two runs at a time) while six more runs, `taskset -c 2-7 signoff run signoff/rxfe.toml --only spec -j 6` over and over, loaded the other six cores of the machine. Each figure is the wall time of one run, from its deck being written to its log's last line.

Before: `signoff run signoff/rxfe.toml --only spec -j 2` on commit 5dccf77, 2026-12-23 19:25 UTC, with `minutes` raised to 30 in that clone so that no run could time out (none came near 5 minutes on this machine). From 19:35 to 19:41 the load was missing, and op at tt and ss and twotone samples 4 to 10 ran partly in that gap. The spec stage took 1137 s.

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | ff | 200n | 5p | 126 |
| conv | fs | 200n | 5p | 121 |
| conv | sf | 200n | 5p | 124 |
| conv | ss | 200n | 5p | 118 |
| conv | tt | 200n | 5p | 124 |
| op | ff | 200n | 10p | 114 |
| op | fs | 200n | 10p | 139 |
| op | sf | 200n | 10p | 105 |
| op | ss | 200n | 10p | 129 |
| op | tt | 200n | 10p | 125 |
| twotone | ff | 200n | 10p | 74 |
| twotone | fs | 200n | 10p | 68 |
| twotone | sf | 200n | 10p | 65 |
| twotone | ss | 200n | 10p | 64 |
| twotone | tt | 200n | 10p | 63 |
| twotone | tt sample 1 | 200n | 10p | 65 |
| twotone | tt sample 10 | 200n | 10p | 61 |
| twotone | tt sample 2 | 200n | 10p | 61 |
| twotone | tt sample 3 | 200n | 10p | 60 |
| twotone | tt sample 4 | 200n | 10p | 57 |
| twotone | tt sample 5 | 200n | 10p | 58 |
| twotone | tt sample 6 | 200n | 10p | 62 |
| twotone | tt sample 7 | 200n | 10p | 70 |
| twotone | tt sample 8 | 200n | 10p | 66 |
| twotone | tt sample 9 | 200n | 10p | 63 |

| bench | runs | fastest (s) | slowest (s) | guard of 3 x slowest (min) |
|---|---|---|---|---|
| conv | 5 | 118 | 126 | 7 |
| op | 5 | 105 | 139 | 7 |
| twotone | 15 | 57 | 74 | 4 |

25 runs, 36.4 CPU-min

After: `.ci/run` with an empty HOME and `CI=true` on commit 46d7dab, 2026-12-23 19:51 UTC, which runs `signoff run signoff/rxfe.toml -j 2` inside `make test`. The spec stage took 878 s.

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | ff | 200n | 10p | 86 |
| conv | fs | 200n | 10p | 73 |
| conv | sf | 200n | 10p | 96 |
| conv | ss | 200n | 10p | 72 |
| conv | tt | 200n | 10p | 97 |
| op | ff | 130n | 10p | 68 |
| op | fs | 130n | 10p | 72 |
| op | sf | 130n | 10p | 61 |
| op | ss | 130n | 10p | 73 |
| op | tt | 130n | 10p | 68 |
| twotone | ff | 200n | 10p | 67 |
| twotone | fs | 200n | 10p | 62 |
| twotone | sf | 200n | 10p | 63 |
| twotone | ss | 200n | 10p | 62 |
| twotone | tt | 200n | 10p | 65 |
| twotone | tt sample 1 | 200n | 10p | 61 |
| twotone | tt sample 10 | 200n | 10p | 61 |
| twotone | tt sample 2 | 200n | 10p | 72 |
| twotone | tt sample 3 | 200n | 10p | 73 |
| twotone | tt sample 4 | 200n | 10p | 69 |
| twotone | tt sample 5 | 200n | 10p | 58 |
| twotone | tt sample 6 | 200n | 10p | 64 |
| twotone | tt sample 7 | 200n | 10p | 61 |
| twotone | tt sample 8 | 200n | 10p | 69 |
| twotone | tt sample 9 | 200n | 10p | 60 |

| bench | runs | fastest (s) | slowest (s) | guard of 3 x slowest (min) |
|---|---|---|---|---|
| conv | 5 | 72 | 97 | 5 |
| op | 5 | 61 | 73 | 4 |
| twotone | 15 | 58 | 73 | 4 |

25 runs, 28.9 CPU-min

conv went from 118 to 126 s a run to 72 to 97 s and op from 105 to 139 s to 61 to 73 s. twotone, 15 of the 25 runs, is unchanged at 57 to 74 s, so the whole spec stage gained only about a fifth.

With the S-parameter benches: `taskset -c 0,1 signoff run signoff/rxfe.toml --only spec -j 2` on a clean clone of commit cfce037, 2026-12-23 22:18 UTC, with the same load on cores 2 to 7. Our own work ran unpinned beside it for part of the time (a tcltest run and scratch ngspice runs, at most two at a time), which is why conv took up to 166 s. The spec stage took 984 s. sparam and sparam5 run no transient, so the table gives `sp` for them, and each took 1 to 2 s.

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | ff | 200n | 10p | 166 |
| conv | fs | 200n | 10p | 100 |
| conv | sf | 200n | 10p | 124 |
| conv | ss | 200n | 10p | 135 |
| conv | tt | 200n | 10p | 117 |
| op | ff | 130n | 10p | 57 |
| op | fs | 130n | 10p | 63 |
| op | sf | 130n | 10p | 42 |
| op | ss | 130n | 10p | 57 |
| op | tt | 130n | 10p | 54 |
| sparam | ff | sp | - | 2 |
| sparam | fs | sp | - | 1 |
| sparam | sf | sp | - | 2 |
| sparam | ss | sp | - | 2 |
| sparam | tt | sp | - | 1 |
| sparam5 | ff | sp | - | 2 |
| sparam5 | fs | sp | - | 2 |
| sparam5 | sf | sp | - | 2 |
| sparam5 | ss | sp | - | 2 |
| sparam5 | tt | sp | - | 1 |
| twotone | ff | 200n | 10p | 69 |
| twotone | fs | 200n | 10p | 65 |
| twotone | sf | 200n | 10p | 64 |
| twotone | ss | 200n | 10p | 70 |
| twotone | tt | 200n | 10p | 87 |
| twotone | tt sample 1 | 200n | 10p | 67 |
| twotone | tt sample 10 | 200n | 10p | 69 |
| twotone | tt sample 2 | 200n | 10p | 65 |
| twotone | tt sample 3 | 200n | 10p | 61 |
| twotone | tt sample 4 | 200n | 10p | 60 |
| twotone | tt sample 5 | 200n | 10p | 63 |
| twotone | tt sample 6 | 200n | 10p | 59 |
| twotone | tt sample 7 | 200n | 10p | 59 |
| twotone | tt sample 8 | 200n | 10p | 65 |
| twotone | tt sample 9 | 200n | 10p | 75 |

| bench | runs | fastest (s) | slowest (s) | guard of 3 x slowest (min) |
|---|---|---|---|---|
| conv | 5 | 100 | 166 | 9 |
| op | 5 | 42 | 63 | 4 |
| sparam | 5 | 1 | 2 | 1 |
| sparam5 | 5 | 1 | 2 | 1 |
| twotone | 15 | 59 | 87 | 5 |

35 runs, 32.2 CPU-min

The figures of this run were the same to the last digit as those of `signoff run signoff/rxfe.toml -j 6` on the same tree (`python3 doc/run_table.py figures`).

## Whole runs

All ran on 2026-12-23. The first four ran on clean clones of this repository. The before run's clone was built with `make`, and the two later signoff runs of commit 46d7dab used the clone that `.ci/run` had built, with build/signoff removed first. The runs with the S-parameter benches are those of the section above. The `-j 2` run used a clean clone built with `make`. The `-j 6` run used the working tree, whose benches, fixture and configuration were those of commit cfce037, with a scratch ngspice sweep of ours running beside it for part of the time. The loaded runs share the load described under Seconds per run. signoff runs its stages side by side, so the whole run on 2 cores takes less than the sum of its stages.

| run | commit | cores | wall time |
|---|---|---|---|
| `signoff run signoff/rxfe.toml --only spec -j 2`, before (spec stage only) | 5dccf77 | 0 and 1, the rest loaded | 1138 s (19.0 min) |
| `.ci/run`, empty HOME, `CI=true` | 46d7dab | 0 and 1, the rest loaded | 1245 s (20.7 min) |
| `signoff run signoff/rxfe.toml -j 2` | 46d7dab | 0 and 1, the rest loaded | 898 s (15.0 min) |
| `signoff run signoff/rxfe.toml -j 8` | 46d7dab | all 8, nothing else running | 295 s (4.9 min) |
| `signoff run signoff/rxfe.toml --only spec -j 2`, with the S-parameter benches (spec stage only) | cfce037 | 0 and 1, the rest loaded | 986 s (16.4 min) |
| `signoff run signoff/rxfe.toml -j 6`, with the S-parameter benches | cfce037 | all 8, other work beside it | 352 s (5.9 min) |

## Figures before and after

`python3 doc/run_table.py figures BEFORE/values.csv AFTER/values.csv` compares the row figures of the before and after runs above (signoff's spec/values.csv). A dB figure may move by 0.05 dB and any other figure by 0.5 %. The before run gave the same figures, to every digit that doc/front_end.md quotes, as the signoff run of commit 1645a9e there, because the decks differ only in a comment. The after figures were the same to the last digit in a second run, `taskset -c 2-7 signoff run signoff/rxfe.toml --only spec -j 6` on the tree of commit a992ad5.

| row | where | before | after | difference | limit |
|---|---|---|---|---|---|
| conversion_gain | tt | 9.0941 | 9.0867 | -0.0074 dB | 0.05 dB |
| conversion_gain | ss | 9.2373 | 9.2247 | -0.0126 dB | 0.05 dB |
| conversion_gain | ff | 8.6593 | 8.6583 | -0.0010 dB | 0.05 dB |
| conversion_gain | sf | 8.9324 | 8.9220 | -0.0104 dB | 0.05 dB |
| conversion_gain | fs | 9.3266 | 9.3205 | -0.0062 dB | 0.05 dB |
| gain_sign | tt | 0.9668 | 0.9663 | -0.051 % | 0.5 % |
| gain_sign | ss | 0.9635 | 0.9630 | -0.053 % | 0.5 % |
| gain_sign | ff | 0.9700 | 0.9695 | -0.053 % | 0.5 % |
| gain_sign | sf | 0.9688 | 0.9683 | -0.054 % | 0.5 % |
| gain_sign | fs | 0.9642 | 0.9637 | -0.057 % | 0.5 % |
| iip3 | tt | 2.0381 | 2.0379 | -0.0002 dBm | 0.05 dBm |
| iip3 | ss | 1.3055 | 1.3045 | -0.0011 dBm | 0.05 dBm |
| iip3 | ff | 2.9545 | 2.9538 | -0.0007 dBm | 0.05 dBm |
| iip3 | sf | 2.1874 | 2.1863 | -0.0010 dBm | 0.05 dBm |
| iip3 | fs | 2.2200 | 2.2196 | -0.0005 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 1 | 2.0554 | 2.0551 | -0.0003 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 2 | 1.7758 | 1.7759 | +0.0001 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 3 | 2.1854 | 2.1848 | -0.0006 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 4 | 2.3021 | 2.3010 | -0.0011 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 5 | 2.5230 | 2.5219 | -0.0012 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 6 | 3.1583 | 3.1565 | -0.0017 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 7 | 3.1634 | 3.1622 | -0.0012 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 8 | 2.0925 | 2.0915 | -0.0010 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 9 | 2.6354 | 2.6338 | -0.0016 dBm | 0.05 dBm |
| iip3_mismatch | tt sample 10 | 1.8109 | 1.8104 | -0.0004 dBm | 0.05 dBm |
| core_current | tt | 3.0801 | 3.0770 | -0.103 % | 0.5 % |
| core_current | ss | 3.0144 | 3.0108 | -0.121 % | 0.5 % |
| core_current | ff | 3.1674 | 3.1652 | -0.071 % | 0.5 % |
| core_current | sf | 3.0612 | 3.0575 | -0.119 % | 0.5 % |
| core_current | fs | 3.1027 | 3.1001 | -0.082 % | 0.5 % |

The largest moves are conv's gain at ss (-0.013 dB) and core_ma at ss (-0.12 %). gain_db divides by the RF tone, which the old window read about 0.004 dB low from 5 ps steps, so about 0.004 dB of conv's -0.007 dB at tt is that loss gone. The rest is the larger step: with the cubic window, conv read 9.0898 dB at 5 ps and 9.0868 dB at 10 ps. The core_ma shift is the 30 ns settle.

## Step check

`studies/steps/check.sh` runs op, conv and twotone at tt (twotone also over its ten mismatch samples) twice more through `signoff sim`: once with the largest step halved to 5 ps, and once with 50 ns more settling before the same window. It was run with `JOBS=8 bash studies/steps/check.sh` on the tree of commit 46d7dab, 2026-12-23 20:41 UTC, and the figures of the benches are those of the after run above.

| figure | benches | half step | difference | 50 ns more settling | difference |
|---|---|---|---|---|---|
| conv gain_db at tt | 9.0867 dB | 9.0898 dB | +0.003 dB | 9.0908 dB | +0.004 dB |
| conv gain_sign at tt | 0.96631 | 0.96680 | +0.05 % | 0.96626 | -0.01 % |
| twotone iip3_dbm at tt | 2.0379 dBm | 2.0213 dBm | -0.017 dB | 2.0125 dBm | -0.025 dB |
| twotone iip3_dbm, least of ten samples (sample 2) | 1.7759 dBm | 1.7653 dBm | -0.011 dB | 1.7751 dBm | -0.001 dB |
| op core_ma at tt | 3.0770 mA | 3.0767 mA | -0.01 % | 3.0798 mA | +0.09 % |

Every difference is inside the 0.05 dB and 0.5 % that the figures may move.

## With the cells extracted

The netlist of `make extracted-cells` is rxfe.spice with each of the five built cells replaced by its `signoff extract` netlist (C only). It has 852 lines against 447 for the schematic's cells, and most of the difference is the cells' wiring capacitors. We ran conv at tt on both netlists at the same time, each pinned to a core of its own (`taskset -c 6 signoff sim signoff/rxfe.toml conv --schematic --corner tt -j 1` and `taskset -c 7 signoff sim signoff/rxfe_cells.toml conv --schematic --corner tt -j 1`), on commit 261294b, 2026-12-24 01:47 UTC, while two more ngspice runs loaded other cores. The seconds come from `python3 doc/run_table.py runs` on each run folder.

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | tt | 200n | 10p | 63 |

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | tt | 200n | 10p | 115 |

The first table is the schematic and the second the extracted cells, 1.8 times slower. In the whole `make extracted-cells` run (`signoff sim ... -j 3` with a `signoff run -j 4` beside it, same commit, 01:17 to 01:43 UTC) conv took 119 to 148 s, twotone 107 to 143 s and op 66 to 85 s a run. The top layout step plans its run list from this factor. The rc extraction of the top for sparam, and a C-only extraction of the whole of rxfe, have not been timed yet.
