# Characterisation cost

## Run

`make bench` (`scripts/bench.sh`) ran the binary of commit 1c72f24 on 2026-12-21 from 01:15 to
01:42 UTC, on this 8-core machine under `taskset -c 2-7`, with six workers. It characterised the
nine cells of `cells/ci.txt` in flavour R at TT twice, each time from an empty cache: once with
`--step reference` and once with the default step (`trap/20`). Both runs sweep one transient a
toggle, so FAx1 runs 588 transients where the first slice ran 882, one a conditional arc. The
table below was read from the logs of that run by `scripts/bench.sh --tabulate`.

| cell | transients | time points, reference | time points, default | ratio | CPU s, reference | CPU s, default | ratio | reruns |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| AOI211xp5_R | 392 | 602,347 | 173,353 | 3.47 | 155.4 | 50.9 | 3.05 | 1 |
| OAI22xp5_R | 588 | 689,774 | 226,357 | 3.05 | 173.8 | 61.6 | 2.82 | 0 |
| XNOR2xp5_R | 196 | 207,973 | 86,302 | 2.41 | 69.4 | 30.6 | 2.27 | 0 |
| MAJx2_R | 294 | 345,325 | 127,629 | 2.71 | 174.9 | 65.7 | 2.66 | 0 |
| FAx1_R | 588 | 1,474,353 | 292,575 | 5.04 | 1,257.8 | 306.3 | 4.11 | 14 |
| BUFx8_R | 49 | 60,415 | 19,987 | 3.02 | 39.1 | 14.5 | 2.70 | 0 |
| TIEHIx1_R | 0 | 0 | 0 | | 1.3 | 1.4 | | 0 |
| INVx1_R | 49 | 55,539 | 17,172 | 3.23 | 6.0 | 3.2 | 1.88 | 0 |
| NAND2xp5_R | 98 | 94,986 | 32,660 | 2.91 | 14.8 | 6.6 | 2.24 | 0 |
| all | 2,254 | 3,530,712 | 976,035 | 3.62 | 1,892.5 | 540.8 | 3.50 | 15 |

The default step uses 3.62 times fewer time points and 3.50 times less CPU time than the
reference. The goal was 4 times fewer time points, so it is missed by a factor of 1.10, and the
shortfall stands on `signoff/pending` as `ibra:miss:char_cost`. FAx1_R took 306 CPU seconds here,
six jobs at once, over the goal of 300, and 276 in the CI run of 3ab21b7 (`reports/ci_budget.md`);
the same row holds it. The smaller cells gain
less, because most of their points sit at light loads, where the output edge is fast and a
twentieth of it is close to the reference step.

## Deviation from the reference

`ibra compare` compared every entry of the two libraries: delay and transition tables, pin
capacitance and leakage. Against the limit of 0.5% or 0.2 ps, whichever is larger:

| cell | entries | outside | worst relative deviation |
|---|---:|---:|---|
| AOI211xp5_R | 2,377 | 0 | 0.553%, B with A1=1 A2=0 C=0, `fall_transition` at 20 ps and 0.36 fF (0.06 ps) |
| OAI22xp5_R | 3,161 | 0 | 0.489%, A2 with A1=0 B1=1 B2=1, `fall_transition` at 20 ps and 0.36 fF (0.05 ps) |
| XNOR2xp5_R | 1,185 | 0 | 0.628%, default A arc, `rise_transition` at 20 ps and 0.36 fF (0.06 ps) |
| MAJx2_R | 1,779 | 0 | 0.556%, C with A=0 B=1, `fall_transition` at 20 ps and 1.44 fF (0.07 ps) |
| FAx1_R | 4,719 | 2 | 0.943%, default B arc of SN, `fall_transition` at 80 ps and 46.08 fF |
| BUFx8_R | 201 | 0 | 0.287%, `fall_transition` at 80 ps and 5.76 fF (0.04 ps) |
| TIEHIx1_R | 2 | 0 | 0.000% |
| INVx1_R | 201 | 0 | 0.698%, `fall_transition` at 20 ps and 0.72 fF (0.07 ps) |
| NAND2xp5_R | 793 | 0 | 0.547%, default B arc, `fall_transition` at 20 ps and 0.36 fF (0.06 ps) |

The two FAx1_R entries outside are on SN's default B arc, at (20 ps, 11.52 fF) and (80 ps,
46.08 fF). Each default arc takes delay and transition from its slowest side state. There, the
states A=0 CI=1 and A=1 CI=0 differ in delay by 0.01% (944.42 against 944.34 ps in the reference,
944.11 against 944.23 ps with the default step), so the slowest state changes between the two
runs and the default arc takes the other state's transition (714.4 against 721.1 ps). Every
conditional entry of both states is within 0.03% of the reference.

The signoff run of the CI run of 3ab21b7, on the default step, passed all 1,951 arcs items and
the reference item with a kit median error of 2.26% over 26 cells, beside 2.33% for the first
slice's three cells on the reference step.

## Estimate for three corners

The CI run of 3ab21b7 characterised the delivery list in R, L and SL at TT in about 1,500 CPU
seconds, 845 s of wall time on two cores. AOI211xp5_R and FAx1_R were run again with the default
step at SS on two cores of this machine (binary of 1c72f24): 58.7 and 273.3 CPU seconds against 58.0
and 276.4 at TT, so SS costs about as much as TT. The same two cells at FF ran their transients
and leakage (AOI211xp5_R in 54 s), but the library writer refused the corner's operating
conditions name `FF_0.77_0`, so FF has no measured total. Taking FF like TT, the whole delivery
list in three flavours at TT, SS and FF needs about 4,500 CPU seconds, about 40 minutes on two
cores with the present split of one job a cell.
