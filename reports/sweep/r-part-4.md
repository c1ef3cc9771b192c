# Kit sweep, part 4

Made by ibra report sweep-part at commit a550117 on 2026-12-22, from the record and signoff folder of make sweep PART=4 FLAVOURS=R JOBS=7, which ran in a second checkout of commit 3ef2b35. Part 4 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-4.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 4 of 17 in `cells/sweep_parts.txt` |
| cells | 1: AO333x1 |
| commit | 3ef2b35 |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 27 |
| transients planned | 64827 |
| transients run | 64827 |
| cache hits | 64827 |
| held reruns | 2459 |
| reruns at the reference step | 0 |
| core-hours | 2.72 |
| wall hours | 0.43 |
| workers | 7 |
| longest job | AO333x1_ASAP7_75t_R.part3of26, 7.0 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-4.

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
| TT | 3.52 |
| SS | 3.58 |
| FF | 4.22 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `AO333x1_ASAP7_75t_R/tt/delay/A1-Y@(A2&A3&B1&B2&!B3&!C1&!C2&!C3)/fall/between` | 42.97 | 44.83 | -1.87 ps (-4.16%) |
| SS | `AO333x1_ASAP7_75t_R/ss/delay/A1-Y@(A2&A3&!B1&B2&!B3&!C1&C2&C3)/fall/between` | 71.19 | 73.63 | -2.43 ps (-3.31%) |
| FF | `AO333x1_ASAP7_75t_R/ff/delay/A2-Y/fall/between` | 121.89 | 112.02 to 117.17 | +4.72 ps (+4.03%) |

## Cells left out

Every cell of the part was written at every corner.
