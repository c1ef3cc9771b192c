# Kit sweep, part 2

Made by ibra report sweep-part at commit 29a7dc0 on 2026-12-22, from the record and signoff folder of make sweep PART=2 FLAVOURS=R JOBS=7, which ran in a second checkout of commit 9d9cfe1. Part 2 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-2.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 2 of 17 in `cells/sweep_parts.txt` |
| cells | 3: AO331x1, AO331x2, AO332x1 |
| commit | 9d9cfe1 |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 29 |
| transients planned | 59682 |
| transients run | 59682 |
| cache hits | 59682 |
| held reruns | 1525 |
| reruns at the reference step | 0 |
| core-hours | 2.14 |
| wall hours | 0.37 |
| workers | 7 |
| longest job | AO332x1_ASAP7_75t_R.part1of14, 6.2 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-2.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 10570 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 48 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 12 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.92 |
| SS | 4.11 |
| FF | 2.06 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `AO332x1_ASAP7_75t_R/tt/delay/A1-Y@(A2&A3&!B1&B2&!B3&!C1&C2)/fall/between` | 40.68 | 42.54 | -1.86 ps (-4.37%) |
| SS | `AO331x1_ASAP7_75t_R/ss/delay/C-Y/fall/between` | 246.02 | 219.91 to 236.28 | +9.75 ps (+4.13%) |
| FF | `AO332x1_ASAP7_75t_R/ff/delay/B1-Y/fall/between` | 60.22 | 44.22 to 57.61 | +2.61 ps (+4.53%) |

## Cells left out

Every cell of the part was written at every corner.
