# CI budget

## Run

`.ci/run` ran on a clean clone of commit 05ea882 on 2026-12-22 (started 17:41:13 UTC), under
`taskset -c 3,4` (two cores) with an empty HOME. Other jobs ran on the machine's other cores at the
time. It ended green in 1,741 s of wall time (29 minutes), with 458
tests passed.

| stage | wall time |
|---|---|
| toolchain, crate build and unit tests (`cargo test`, all test binaries) | 466 s |
| lint of the 624 ASAP7 cells, one file each (`make lint`) | 6 s |
| `check function` on the delivery list, the sequential list and the kit's 33 sequential cells, and `check arcs` on the delivery list and the sequential list, at TT (`make checks`) | 160 s |
| characterisation (`make signoff-libs SET=ci`): the delivery list in R, L and SL at TT, the sample of `cells/ci_sample.txt` at SS and FF, DFFHQNx1_R and DHLx1_R at TT, SS and FF, two workers, and the merges | 722 s |
| `check leakage` at TT, SS and FF, the sequential cells' libraries one by one | 28 s |
| timed path (`make path`) | 8 s |
| Yosys mapping and OpenSTA reading (`make map sta-read`) | 3 s |
| Liberty sample | 0 s |
| `signoff run signoff/asap7.toml -D set=ci`, its five faults included (288 s) | 348 s |
| error histograms and the pending list | 0 s |

The signoff run ended `SIGNOFF PASS`: liberty 111 of 111, logic 36 of 36, arcs 2,060 of 2,060,
reference 3 of 3, rebuilt 1 of 1, lock 3 of 3 and faults 5 of 5 passed. signoff noted the setup and
hold of D as left out of DFFHQNx1_R and DHLx1_R, because CI's libraries carry no timing checks yet.

## What CI carries

The whole delivery list at three corners does not fit CI's time on two cores, so CI signs off the
fixed sample of `cells/ci_sample.txt` at TT, SS and FF, with DFFHQNx1_R and DHLx1_R of
`cells/ci_seq_sample.txt`. CI still characterises the whole list at TT, because the leakage check,
the timed path, the mapping and the OpenSTA reading read that library. `make release` signs off
the whole list at three corners, and `make seq` the sequential list, with the same limits file.

Setup, hold and pulse width (`ibra char --constraints`) are not in CI's libraries yet. In the
constraint benchmark (`reports/constraint_cost.md`) they took about 310 CPU s of DFFHQNx1_R's 390 s
at TT and about 180 s of DHLx1_R's 227 s. At TT, SS and FF, with SS about 1.3 times TT as in a run of
DHLx1_R at three corners, that is about 1,600 core-seconds more, or about 13 minutes on two workers, which
would bring this run to about 42 minutes.

## Cost per cell

This table is from the earlier run of commit 94b1f5d on 2026-12-21, which had the same delivery
list and sample and no sequential cells.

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
