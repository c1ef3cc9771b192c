# CI budget

## Run

`.ci/run` ran on a clean clone of commit f1a6bd2 on 2026-12-21 (started 04:02:01 UTC), under
`taskset -c 0,1` with an empty HOME and `CI=true`. It ended green in 1,460 s of wall time
(24 minutes), with 253 tests passed.

| stage | wall time |
|---|---|
| toolchain, crate build and unit tests (`cargo test`, all test binaries) | 315 s |
| lint of the 624 ASAP7 cells, one file each (`make lint`) | 8 s |
| `check function` and `check arcs` on the 27 cells of the delivery list (`make checks`) | 75 s |
| characterisation of the delivery list in R, L and SL (two workers) and merge | 791 s |
| `check leakage` on the merged library | 16 s |
| timed path (`make path`) | 9 s |
| Yosys mapping and OpenSTA reading (`make map sta-read`) | 4 s |
| Liberty sample | 0 s |
| `signoff run signoff/asap7.toml`, its three faults included (144 s) | 242 s |
| error histograms and the pending list | 0 s |

The signoff run ended `SIGNOFF OPEN`: logic 29 of 29, arcs 1,951 of 1,951, reference 1 of 1,
rebuilt 1 of 1 and faults 3 of 3 passed, with a kit median error of 2.26%. Liberty failed only on
BUFx8_L, ss and ff, which stand on `signoff/pending`. BUFx8_L was left out because its A=1 leakage
state does not balance. Every arcs item passed, so no point was added between the kit's grid
points. Each fault rebuilds ibra in its copy and remakes the library from the copied cache.

The whole delivery list fits, so `make test` characterises all 27 cells and no smaller CI sample
is needed. The run leaves 21 minutes under the 45-minute target.

The per-cell figures below come from the earlier clean-clone run of commit 3ab21b7 (2026-12-21,
1,382 s in all, characterisation 845 s), whose jobs ran the same characterisation code; the jobs of
f1a6bd2 took 1,398 CPU seconds in all.

## Cost per cell

Each job ran on one core, so its wall time is its core time. Every job ran with the default step
(`trap/20`) from an empty cache. Reruns are grid points that trap stopped with "timestep too
small" and that ran again at the reference step.

| cell | flavour | transients | time points | CPU s | reruns |
|---|---|---:|---:|---:|---:|
| AOI211xp5 | R | 392 | 173,353 | 58.0 | 1 |
| AOI211xp5 | L | 392 | 160,539 | 49.3 | 0 |
| AOI211xp5 | SL | 392 | 163,461 | 51.0 | 3 |
| OAI22xp5 | R | 588 | 226,357 | 69.1 | 0 |
| OAI22xp5 | L | 588 | 217,348 | 65.2 | 0 |
| OAI22xp5 | SL | 588 | 204,356 | 62.6 | 1 |
| XNOR2xp5 | R | 196 | 86,302 | 35.1 | 0 |
| XNOR2xp5 | L | 196 | 86,189 | 34.4 | 0 |
| XNOR2xp5 | SL | 196 | 82,993 | 29.6 | 0 |
| MAJx2 | R | 294 | 127,629 | 70.5 | 0 |
| MAJx2 | L | 294 | 128,620 | 63.8 | 0 |
| MAJx2 | SL | 294 | 126,679 | 51.2 | 1 |
| FAx1 | R | 588 | 292,575 | 276.4 | 14 |
| FAx1 | L | 588 | 264,002 | 261.1 | 8 |
| FAx1 | SL | 588 | 254,490 | 266.3 | 7 |
| BUFx8 | R | 49 | 19,987 | 13.3 | 0 |
| BUFx8 | SL | 49 | 19,430 | 13.5 | 0 |
| TIEHIx1 | R, L, SL | 0 | 0 | 1.3 to 1.4 | 0 |
| INVx1 | R | 49 | 17,172 | 3.3 | 0 |
| INVx1 | L | 49 | 16,800 | 3.0 | 0 |
| INVx1 | SL | 49 | 15,928 | 3.2 | 0 |
| NAND2xp5 | R | 98 | 32,660 | 6.2 | 0 |
| NAND2xp5 | L | 98 | 32,149 | 5.9 | 0 |
| NAND2xp5 | SL | 98 | 30,678 | 6.7 | 0 |

BUFx8_L ran all its transients and then failed on leakage, so it has no row. The cells sum to
about 1,500 CPU seconds, of which FAx1 takes 800. A job is one cell, so the two workers finished
unevenly, and that run's stage took 845 s for 750 s of work a core.

## Against the plan

The plan's section on budgets put the conditional arcs of `cells/ci.txt` at 62 to 82 core-minutes
at TT in three flavours. With one transient a toggle and the default step the run of 3ab21b7
needed about 25 core-minutes, and that of f1a6bd2 about 23. The step study (`reports/step_study.md`) and the benchmark
(`reports/char_cost.md`) give the gain per cell against the reference step.
