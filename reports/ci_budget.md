# CI budget

## Run

`.ci/run` ran on a clean clone of commit 193c1f5 on 2026-12-21 (started 06:52:52 UTC), under
`taskset -c 0,1` with an empty HOME and `CI=true`, with nothing else running on the machine. It
ended green in 2,145 s of wall time (36 minutes), with 269 tests passed.

| stage | wall time |
|---|---|
| toolchain, crate build and unit tests (`cargo test`, all test binaries) | 321 s |
| lint of the 624 ASAP7 cells, one file each (`make lint`) | 8 s |
| `check function` and `check arcs` on the 27 cells of the delivery list at TT (`make checks`) | 74 s |
| characterisation (`make signoff-libs SET=ci`): the delivery list in R, L and SL at TT, then the sample of `cells/ci_sample.txt` at SS and FF, two workers, and the merges | 1,375 s |
| `check leakage` at TT, SS and FF | 31 s |
| timed path (`make path`) | 13 s |
| Yosys mapping and OpenSTA reading (`make map sta-read`) | 4 s |
| Liberty sample | 1 s |
| `signoff run signoff/asap7.toml -D set=ci`, its three faults included (226 s) | 317 s |
| error histograms and the pending list | 0 s |

The signoff run ended `SIGNOFF OPEN`: logic 28 of 28, arcs 1,746 of 1,746, reference 3 of 3,
rebuilt 1 of 1 and faults 3 of 3 passed. The kit medians were 2.32% at TT, 3.48% at SS and 1.70% at
FF. Liberty failed only on FAx1_L at FF, which stands on `signoff/pending` because its leakage state
A=1 B=0 CI=0 balances at no placing of node 0. BUFx8_L at TT was left out of the TT library as
well, under its row of the release set.

## What CI carries

The whole delivery list at three corners does not fit under 45 minutes on two cores, so CI signs
off the fixed sample of `cells/ci_sample.txt` at TT, SS and FF. The sample holds each cell of
`cells/ci.txt` once, with its flavour turning R, L, SL down the list. CI still characterises the
whole list at TT, because the leakage check, the timed path, the mapping and the OpenSTA reading
read that library. `make release` signs off the whole list at three corners with the same limits
file.

The estimate comes from this run. The 26 cells characterised at TT took 1,511 CPU seconds. The
sample took 521 CPU seconds at SS against 510 at TT for the same cells, and about 466 at FF, where
FAx1_L ran all its transients before its leakage failed. The whole list at three corners would
take about 1,511 × (1 + 1.02 + 0.91) ≈ 4,430 CPU seconds, or 2,215 s on two fully loaded workers.
The stages other than characterisation and signoff took 453 s here. Signoff of the release set
judges 81 cells and corners instead of 27. Its checks other than the faults took 91 s of wall time
here for 27, which gives about 270 s for 81, with about 230 s of faults on top. The total comes to
about 3,170 s, or 53 minutes.

## Cost per cell

Each job ran on one core, so its wall time is its core time. Every job ran with the default step
(`trap/20`) from an empty cache. Reruns are grid points that trap stopped with "timestep too
small" and that ran again at the reference step. At SS and FF one job ran both corners of a cell in
one session.

| cell | flavour | corner | transients | time points | CPU s | reruns |
|---|---|---|---:|---:|---:|---:|
| AOI211xp5 | R | TT | 392 | 173,353 | 50.8 | 1 |
| AOI211xp5 | L | TT | 392 | 160,539 | 50.4 | 0 |
| AOI211xp5 | SL | TT | 392 | 163,461 | 48.2 | 3 |
| AOI211xp5 | R | SS | 392 | 212,676 | 63.4 | 6 |
| AOI211xp5 | R | FF | 392 | 178,839 | 53.7 | 5 |
| OAI22xp5 | R | TT | 588 | 226,357 | 69.4 | 0 |
| OAI22xp5 | L | TT | 588 | 217,348 | 66.8 | 0 |
| OAI22xp5 | SL | TT | 588 | 204,356 | 66.0 | 1 |
| OAI22xp5 | L | SS | 588 | 236,346 | 64.5 | 4 |
| OAI22xp5 | L | FF | 588 | 213,224 | 57.4 | 0 |
| XNOR2xp5 | R | TT | 196 | 86,302 | 34.6 | 0 |
| XNOR2xp5 | L | TT | 196 | 86,189 | 33.3 | 0 |
| XNOR2xp5 | SL | TT | 196 | 82,993 | 33.7 | 0 |
| XNOR2xp5 | SL | SS | 196 | 75,799 | 23.1 | 0 |
| XNOR2xp5 | SL | FF | 196 | 87,223 | 31.7 | 0 |
| MAJx2 | R | TT | 294 | 127,629 | 73.7 | 0 |
| MAJx2 | L | TT | 294 | 128,620 | 71.4 | 0 |
| MAJx2 | SL | TT | 294 | 126,679 | 69.2 | 1 |
| MAJx2 | R | SS | 294 | 117,305 | 53.3 | 0 |
| MAJx2 | R | FF | 294 | 138,923 | 62.4 | 0 |
| FAx1 | R | TT | 588 | 292,575 | 283.8 | 14 |
| FAx1 | L | TT | 588 | 264,002 | 261.0 | 8 |
| FAx1 | SL | TT | 588 | 254,490 | 240.4 | 7 |
| FAx1 | L | SS | 588 | 288,198 | 294.8 | 10 |
| BUFx8 | R | TT | 49 | 19,987 | 14.1 | 0 |
| BUFx8 | SL | TT | 49 | 19,430 | 14.2 | 0 |
| BUFx8 | SL | SS | 49 | 18,220 | 11.8 | 0 |
| BUFx8 | SL | FF | 49 | 20,110 | 11.1 | 0 |
| TIEHIx1 | R, L, SL | TT | 0 | 0 | 1.2 to 1.4 | 0 |
| TIEHIx1 | R | SS, FF | 0 | 0 | 1.3 and 1.0 | 0 |
| INVx1 | R | TT | 49 | 17,172 | 2.7 | 0 |
| INVx1 | L | TT | 49 | 16,800 | 2.6 | 0 |
| INVx1 | SL | TT | 49 | 15,928 | 3.1 | 0 |
| INVx1 | L | SS | 49 | 16,806 | 2.1 | 0 |
| INVx1 | L | FF | 49 | 16,804 | 2.3 | 0 |
| NAND2xp5 | R | TT | 98 | 32,660 | 5.7 | 0 |
| NAND2xp5 | L | TT | 98 | 32,149 | 5.9 | 0 |
| NAND2xp5 | SL | TT | 98 | 30,678 | 5.9 | 1 |
| NAND2xp5 | SL | SS | 98 | 32,651 | 6.7 | 1 |
| NAND2xp5 | SL | FF | 98 | 30,878 | 6.5 | 0 |

BUFx8_L at TT and FAx1_L at FF ran their transients and then failed on leakage, so they have no
row. FAx1_L's job took 535 CPU seconds for both corners, which leaves about 240 for FF. FAx1 is
listed first in the sample, so its job starts at once and the other worker takes the rest.

## Against the plan

The plan's section on budgets put the conditional arcs of `cells/ci.txt` at 62 to 82 core-minutes
at TT in three flavours. This run needed about 25 core-minutes at TT, and about 8.7 core-minutes
for the sample at SS. The step study (`reports/step_study.md`) and the benchmark
(`reports/char_cost.md`) give the gain per cell against the reference step.
