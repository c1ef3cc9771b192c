# Kit sweep, part 9

Made by ibra report sweep-part at commit b67bb9d on 2026-12-22, from the record and signoff folder of make sweep PART=9 FLAVOURS=R JOBS=6, which ran in a second checkout of commit 4d8285c. Part 9 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-9.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 9 of 17 in `cells/sweep_parts.txt` |
| cells | 75: AOI33xp33, BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, FAx1, HAxp5, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 90 |
| transients planned | 58800 |
| transients run | 58820 |
| cache hits | 30576 |
| held reruns | 470 |
| reruns at the reference step | 0 |
| core-hours | 1.80 |
| wall hours | 0.35 |
| workers | 6 |
| longest job | OA331x1_ASAP7_75t_R.part6of6, 6.5 minutes |

## Sign-off

signoff 1.6c gave the verdict FAIL on asap7-sweep-9.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | error | 14450 | 1 | 0 | 0 | compared only roughly, so a tighter bound is the project's to prove: capacitance, leakage |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 696 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 234 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.68 |
| SS | 4.12 |
| FF | 1.83 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `NOR3x2_ASAP7_75t_R/tt/delay/C-Y/rise/between` | 27.04 | 29.02 | -1.98 ps (-6.83%) |
| SS | `NOR4xp25_ASAP7_75t_R/ss/delay/D-Y/rise/between` | 59.18 | 61.57 | -2.39 ps (-3.89%) |
| FF | `OA331x1_ASAP7_75t_R/ff/delay/C1-Y@(!A1&!A2&A3&!B1&!B2&B3)/fall/between` | 39.75 | 41.53 | -1.78 ps (-4.29%) |

## Cells left out

Every cell of the part was written at every corner.
