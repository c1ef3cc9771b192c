# Kit sweep, part 8

Made by ibra report sweep-part at commit 7489a59 on 2026-12-22, from the record and signoff folder of make sweep PART=8 FLAVOURS=R JOBS=5, which ran in a second checkout of commit 4d8285c. Part 8 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-8.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 8 of 17 in `cells/sweep_parts.txt` |
| cells | 1: AOI333xp33 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 27 |
| transients planned | 64827 |
| transients run | 64836 |
| cache hits | 64827 |
| held reruns | 2141 |
| reruns at the reference step | 0 |
| core-hours | 1.72 |
| wall hours | 0.41 |
| workers | 5 |
| longest job | AOI333xp33_ASAP7_75t_R.part6of26, 4.7 minutes |

## Sign-off

signoff 1.6c gave the verdict FAIL on asap7-sweep-8.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | fail | 11039 | 2 | 0 | 0 | compared only roughly, so a tighter bound is the project's to prove: capacitance, leakage |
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
| TT | 10.00 |
| SS | 8.50 |
| FF | 11.47 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `AOI333xp33_ASAP7_75t_R/tt/delay/C1-Y@(!A1&A2&!A3&!B1&B2&!B3&C2&C3)/rise/between` | 42.37 | 44.50 | -2.13 ps (-4.78%) |
| SS | `AOI333xp33_ASAP7_75t_R/ss/delay/C2-Y@(!A1&!A2&A3&!B1&!B2&B3&C1&C3)/rise/between` | 47.96 | 49.94 | -1.98 ps (-3.96%) |
| FF | `AOI333xp33_ASAP7_75t_R/ff/delay/A3-Y/rise/between` | 62.25 | 45.98 to 59.43 | +2.82 ps (+4.74%) |

## Cells left out

Every cell of the part was written at every corner.
