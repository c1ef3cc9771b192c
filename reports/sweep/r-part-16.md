# Kit sweep, part 16

Made by make sweep-part-report PART=16 at commit 4d8285c on 2026-12-22 on vm, from the run's record and signoff's folder. Part 16 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-16.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 16 of 17 in `cells/sweep_parts.txt` |
| cells | 1: OAI333xp33 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 27 |
| transients planned | 64827 |
| transients run | 64995 |
| cache hits | 64827 |
| held reruns | 1273 |
| reruns at the reference step | 0 |
| core-hours | 2.12 |
| wall hours | 1.03 |
| workers | 3 |
| longest job | OAI333xp33_ASAP7_75t_R.part7of26, 8.6 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-16.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 11058 | 0 | 0 | 0 |  |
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
| TT | 9.70 |
| SS | 8.18 |
| FF | 11.21 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `OAI333xp33_ASAP7_75t_R/tt/slew/B2-Y/rise/between` | 41.67 | 43.26 to 48.77 | -1.58 ps (-3.66%) |
| SS | `OAI333xp33_ASAP7_75t_R/ss/slew/A2-Y/rise/between` | 232.41 | 211.69 to 221.90 | +10.51 ps (+4.74%) |
| FF | `OAI333xp33_ASAP7_75t_R/ff/delay/B1-Y/fall/between` | 66.92 | 41.96 to 64.43 | +2.49 ps (+3.86%) |

## Cells left out

Every cell of the part was written at every corner.
