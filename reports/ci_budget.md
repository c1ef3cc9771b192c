# CI budget

## Run

`.ci/run` ran on a clean clone of commit 94b1f5d on 2026-12-21 (started 11:17:14 UTC), under
`taskset -c 0,1` with an empty HOME, with nothing else running on the machine. It ended green in
1,976 s of wall time (33 minutes), with 285 tests passed.

| stage | wall time |
|---|---|
| toolchain, crate build and unit tests (`cargo test`, all test binaries) | 354 s |
| lint of the 624 ASAP7 cells, one file each (`make lint`) | 8 s |
| `check function` and `check arcs` on the 27 cells of the delivery list at TT (`make checks`) | 79 s |
| characterisation (`make signoff-libs SET=ci`): the delivery list in R, L and SL at TT, then the sample of `cells/ci_sample.txt` at SS and FF, two workers, and the merges | 1,230 s |
| `check leakage` at TT, SS and FF | 37 s |
| timed path (`make path`) | 9 s |
| Yosys mapping and OpenSTA reading (`make map sta-read`) | 5 s |
| Liberty sample | 0 s |
| `signoff run signoff/asap7.toml -D set=ci`, its three faults included (168 s) | 254 s |
| error histograms and the pending list | 0 s |

The signoff run ended `SIGNOFF PASS`: liberty 93 of 93, logic 30 of 30, arcs 1,957 of 1,957,
reference 3 of 3, rebuilt 1 of 1 and faults 3 of 3 passed. The clone has no lock beside it, so the
lock check had nothing to compare. Every cell of the delivery list was written at TT, and every cell
of the sample at SS and FF.

## What CI carries

The whole delivery list at three corners does not fit under 45 minutes on two cores, so CI signs
off the fixed sample of `cells/ci_sample.txt` at TT, SS and FF. The sample holds each cell of
`cells/ci.txt` once, with its flavour turning R, L, SL down the list. CI still characterises the
whole list at TT, because the leakage check, the timed path, the mapping and the OpenSTA reading
read that library. `make release` signs off the whole list at three corners with the same limits
file.

The estimate comes from this run. The 27 cells characterised at TT took 1,420 CPU seconds. The
sample took 423 CPU seconds at SS and 434 at FF, against 444 at TT for the same cells. The whole list
at three corners would take about 1,420 × (1 + 0.95 + 0.98) ≈ 4,160 CPU seconds, or 2,080 s on two
fully loaded workers. The stages other than characterisation and signoff took 492 s here. Signoff
of the release set judges 81 cells and corners instead of 27. Its checks other than the faults took
86 s of wall time here for 27, which gives about 260 s for 81, with about 170 s of faults on top.
The total comes to about 3,000 s, or 50 minutes.

## Cost per cell

Each job ran on one core, so its wall time is its core time. Every job ran with the default step
(`trap/20`) from an empty cache. Reruns are grid points that trap stopped with "timestep too
small" or a singular matrix and that ran again at the reference step. At SS and FF one job ran both
corners of a cell in one session, and the CPU seconds of a corner are its own share of the job.

| cell | flavour | corner | transients | time points | CPU s | reruns |
|---|---|---|---:|---:|---:|---:|
| AOI211xp5 | R | TT | 392 | 173,353 | 52.2 | 1 |
| AOI211xp5 | L | TT | 392 | 160,539 | 51.8 | 0 |
| AOI211xp5 | SL | TT | 392 | 163,461 | 44.4 | 3 |
| AOI211xp5 | R | SS | 392 | 212,676 | 55.3 | 6 |
| AOI211xp5 | R | FF | 392 | 178,839 | 42.0 | 5 |
| OAI22xp5 | R | TT | 588 | 226,357 | 58.7 | 0 |
| OAI22xp5 | L | TT | 588 | 217,348 | 53.5 | 0 |
| OAI22xp5 | SL | TT | 588 | 204,356 | 51.2 | 1 |
| OAI22xp5 | L | SS | 588 | 236,346 | 45.6 | 4 |
| OAI22xp5 | L | FF | 588 | 213,224 | 54.4 | 0 |
| XNOR2xp5 | R | TT | 196 | 86,302 | 28.3 | 0 |
| XNOR2xp5 | L | TT | 196 | 86,189 | 24.1 | 0 |
| XNOR2xp5 | SL | TT | 196 | 82,993 | 24.2 | 0 |
| XNOR2xp5 | SL | SS | 196 | 75,799 | 23.5 | 0 |
| XNOR2xp5 | SL | FF | 196 | 87,223 | 28.2 | 0 |
| MAJx2 | R | TT | 294 | 127,629 | 49.4 | 0 |
| MAJx2 | L | TT | 294 | 128,620 | 67.2 | 0 |
| MAJx2 | SL | TT | 294 | 126,679 | 59.5 | 1 |
| MAJx2 | R | SS | 294 | 117,305 | 64.7 | 0 |
| MAJx2 | R | FF | 294 | 138,923 | 81.4 | 0 |
| FAx1 | R | TT | 588 | 292,575 | 294.9 | 14 |
| FAx1 | L | TT | 588 | 264,002 | 243.8 | 8 |
| FAx1 | SL | TT | 588 | 254,490 | 248.8 | 7 |
| FAx1 | L | SS | 588 | 288,198 | 215.3 | 10 |
| FAx1 | L | FF | 588 | 269,847 | 210.9 | 8 |
| BUFx8 | R | TT | 49 | 19,987 | 13.6 | 0 |
| BUFx8 | L | TT | 49 | 20,070 | 9.3 | 0 |
| BUFx8 | SL | TT | 49 | 19,430 | 9.2 | 0 |
| BUFx8 | SL | SS | 49 | 18,220 | 9.2 | 0 |
| BUFx8 | SL | FF | 49 | 20,110 | 9.1 | 0 |
| TIEHIx1 | R | TT | 0 | 0 | 0.9 | 0 |
| TIEHIx1 | L | TT | 0 | 0 | 1.4 | 0 |
| TIEHIx1 | SL | TT | 0 | 0 | 1.6 | 0 |
| TIEHIx1 | R | SS | 0 | 0 | 1.6 | 0 |
| TIEHIx1 | R | FF | 0 | 0 | 1.0 | 0 |
| INVx1 | R | TT | 49 | 17,172 | 3.0 | 0 |
| INVx1 | L | TT | 49 | 16,800 | 2.8 | 0 |
| INVx1 | SL | TT | 49 | 15,928 | 2.7 | 0 |
| INVx1 | L | SS | 49 | 16,806 | 3.1 | 0 |
| INVx1 | L | FF | 49 | 16,804 | 2.1 | 0 |
| NAND2xp5 | R | TT | 98 | 32,660 | 7.8 | 0 |
| NAND2xp5 | L | TT | 98 | 32,149 | 8.5 | 0 |
| NAND2xp5 | SL | TT | 98 | 30,678 | 7.7 | 0 |
| NAND2xp5 | SL | SS | 98 | 32,651 | 4.8 | 1 |
| NAND2xp5 | SL | FF | 98 | 30,878 | 4.6 | 0 |

FAx1 is listed first in the sample, so its job starts at once and the other worker takes the rest.

## Against the plan

The plan's section on budgets put the conditional arcs of `cells/ci.txt` at 62 to 82 core-minutes
at TT in three flavours. This run needed about 24 core-minutes at TT, and about 7 core-minutes for
the sample at SS. The step study (`reports/step_study.md`) and the benchmark
(`reports/char_cost.md`) give the gain per cell against the reference step.
