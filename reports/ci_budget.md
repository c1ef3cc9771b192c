# CI budget

## Run

`.ci/run` ran on a clean clone of commit c1cd89c on 2026-12-20 (started 23:49:01 UTC), under
`taskset -c 0,1` with an empty HOME and `CI=true`. It ended green in 390 s of wall time, with 180
tests passed.

| stage | wall time |
|---|---|
| toolchain, crate build and unit tests (`cargo test`, all test binaries) | 215 s |
| lint of the 624 ASAP7 cells, one file each (`make lint`) | 8 s |
| characterisation of `cells/slice.txt` (two workers) and merge | 155 s |
| `signoff run signoff/asap7.toml` | 11 s |
| pending list | 1 s |

The signoff run ended `SIGNOFF OPEN`: logic 3 of 3, arcs 116 of 116 and reference 1 of 1 passed,
and liberty failed only on the cells and corners that stand on `signoff/pending`.

The same jobs ran with the same transients and time points as the run of commit 3cb9dc6 (BUFx8_R
49 and 60,415, AOI211xp5_R 392 and 602,347), but took 40.4 s and 155.4 s against 24.7 s and
107.0 s. The deck lint that every load now passes through is not the cause. BUFx8_R's job, run on
one core each for commit c3c32ff and for c1cd89c side by side on this machine, took 46.5 s and 48.2 s,
and 47.4 s and 46.2 s with the cores swapped, and wrote byte-identical libraries. This machine is
slower than the one that ran 3cb9dc6, so the per-cell costs below, which come from that one, are
low for this machine by a factor of about 1.5.

## Cost per cell

Each job runs on one core, so its wall time is its core time. The first three rows are the jobs of
the run of commit 3cb9dc6. The other rows come from single jobs of the same build (`ibra char-job`, TT, flavour
R), six at once on the 8-core machine and not under `taskset`, so they show the order of cost
rather than a CI figure. Their libraries were not signed off and are not committed.

| cell | conditional arcs | transients | time points | core-seconds | seconds a transient |
|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_R | 1 | 49 | 60,415 | 24.7 | 0.50 |
| AOI211xp5_ASAP7_75t_R | 8 | 392 | 602,347 | 107.0 | 0.27 |
| TIEHIx1_ASAP7_75t_R | 0 | 0 | 0 | 0.6 | |
| INVx1_ASAP7_75t_R | 1 | 49 | 55,539 | 5.1 | 0.10 |
| NAND2xp5_ASAP7_75t_R | 2 | 98 | 94,986 | 12.1 | 0.12 |
| XNOR2xp5_ASAP7_75t_R | 4 | 196 | 207,973 | 59.2 | 0.30 |
| MAJx2_ASAP7_75t_R | 6 | 294 | 345,325 | 125.2 | 0.43 |
| OAI22xp5_ASAP7_75t_R | 12 | 588 | 689,779 | 123.7 | 0.21 |
| FAx1_ASAP7_75t_R | 18 | 637 of 882 | | 866 for 13 arcs | 1.36 |

The FAx1 job was stopped by the 900 s limit of that probe after 13 of its 18 arcs, so its row is
partial. Each of its arcs is swept on its own, so a toggle that flips both CON and SN is simulated
twice.

## Against the plan

The plan's section on budgets gives 0.20 s for a 1 ns AOI211xp5 transient, 0.21 s for OAI22xp5,
0.32 s for XNOR2xp5, 0.39 s for BUFx8, 0.25 to 0.45 s for MAJx2 and 0.54 to 1.0 s for FAx1. The
measured means, over windows that vary with the grid point, agree for OAI22xp5, XNOR2xp5 and MAJx2.
AOI211xp5 costs 35% more and BUFx8 28% more, because their slowest points run well past 1 ns
(AOI211xp5_R at 320 ps and 23.04 fF runs 2.6 ns in `tests/windows.rs`). FAx1 costs 1.36 s a transient, above the plan's range, and dominates: one flavour of the delivery
list needs about 1,660 core-seconds at TT, of which FAx1 takes about 1,200. Three flavours come to
about 83 core-minutes, the top of the plan's 62 to 82, which is 41 minutes on two cores before the
other stages and leaves no margin under the 45-minute target. The CI sample must therefore stay
smaller than the delivery list, or FAx1's arcs must share their transients.
