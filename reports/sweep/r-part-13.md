# Kit sweep, part 13

Made by ibra report sweep-part at commit 6df6ec0 on 2026-12-22, from the record and signoff folder of make sweep PART=13 FLAVOURS=R JOBS=6, which ran in a second checkout of commit 4d8285c. Part 13 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-13.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 13 of 17 in `cells/sweep_parts.txt` |
| cells | 1: OA333x2 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 27 |
| transients planned | 64827 |
| transients run | 64827 |
| cache hits | 64827 |
| held reruns | 973 |
| reruns at the reference step | 0 |
| core-hours | 2.60 |
| wall hours | 0.51 |
| workers | 6 |
| longest job | OA333x2_ASAP7_75t_R.part7of26, 6.6 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-13.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 11035 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 30 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 6 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 3.44 |
| SS | 3.49 |
| FF | 4.20 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `OA333x2_ASAP7_75t_R/tt/delay/B3-Y/rise/between` | 159.81 | 145.25 to 152.36 | +7.45 ps (+4.89%) |
| SS | `OA333x2_ASAP7_75t_R/ss/delay/A1-Y/fall/between` | 131.41 | 121.88 to 125.72 | +5.69 ps (+4.53%) |
| FF | `OA333x2_ASAP7_75t_R/ff/delay/B1-Y/rise/between` | 144.19 | 130.95 to 138.21 | +5.98 ps (+4.33%) |

## Cells left out

Every cell of the part was written at every corner.
