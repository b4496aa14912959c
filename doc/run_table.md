# Run table

Each binding bench simulates 200 ns: 100 ns of settling and one coherent 100 ns window, which ngspice linearizes onto 2^13 points. op and twotone step at 10 ps at most. conv steps at 5 ps, because it reads tones on the RF bins and linearize loses 0.017 dB there from 10 ps steps (review row 44). Each deck reads the kit's models once and runs all its analyses in that session, with one thread.

## Seconds per run

The table below was written by `python3 doc/run_table.py build/signoff/rxfe/spec` after `signoff run signoff/rxfe.toml -j 8` on the tree of commit 1645a9e, 2026-12-23 10:00 UTC. Eight runs shared the eight cores of this machine, so each figure is the wall time of one run under full load, from its deck being written to its log's last line.

| bench | corner | simulated | largest step | seconds |
|---|---|---|---|---|
| conv | ff | 200n | 5p | 116 |
| conv | fs | 200n | 5p | 126 |
| conv | sf | 200n | 5p | 117 |
| conv | ss | 200n | 5p | 117 |
| conv | tt | 200n | 5p | 118 |
| op | ff | 200n | 10p | 101 |
| op | fs | 200n | 10p | 120 |
| op | sf | 200n | 10p | 96 |
| op | ss | 200n | 10p | 109 |
| op | tt | 200n | 10p | 120 |
| twotone | ff | 200n | 10p | 70 |
| twotone | fs | 200n | 10p | 61 |
| twotone | sf | 200n | 10p | 65 |
| twotone | ss | 200n | 10p | 71 |
| twotone | tt | 200n | 10p | 67 |
| twotone | tt sample 1 | 200n | 10p | 64 |
| twotone | tt sample 10 | 200n | 10p | 62 |
| twotone | tt sample 2 | 200n | 10p | 58 |
| twotone | tt sample 3 | 200n | 10p | 60 |
| twotone | tt sample 4 | 200n | 10p | 61 |
| twotone | tt sample 5 | 200n | 10p | 59 |
| twotone | tt sample 6 | 200n | 10p | 58 |
| twotone | tt sample 7 | 200n | 10p | 60 |
| twotone | tt sample 8 | 200n | 10p | 61 |
| twotone | tt sample 9 | 200n | 10p | 64 |

25 runs, 34.7 CPU-min

The spec check took 278 s of wall time on 8 cores. drc, lvs, pex, lef and the two ring faults add about half a minute. Each bench has `minutes = 5` in signoff/rxfe.toml, more than twice the slowest run above.

## Step check

`studies/steps/check.sh` runs op and twotone again with 5 ps steps and conv with 2.5 ps, at tt and over twotone's ten mismatch samples, through `signoff sim`. It was run on the tree of commit 113ce79 with the script as committed beside this table, 2026-12-23. An earlier version of the script changed every step to 2.5 ps, because its second substitution also caught the first one's result, and its figures were quoted here before.

| figure | bench step | half step | difference |
|---|---|---|---|
| conv.gain_db at tt | 9.0941 dB (5 ps) | 9.0914 dB (2.5 ps) | 0.003 dB |
| twotone.iip3_dbm at tt | 2.0381 dBm (10 ps) | 2.0221 dBm (5 ps) | 0.016 dB |
| twotone.iip3_dbm, least of ten samples | 1.7758 dBm (10 ps) | 1.7659 dBm (5 ps) | 0.010 dB |
| op.core_ma at tt | 3.0801 mA (10 ps) | 3.0798 mA (5 ps) | 0.01 % |

Every difference is inside the 0.1 dB that the benches' steps must hold.
