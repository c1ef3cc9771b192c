# Kit sweep, part 15

Made by make sweep-part-report PART=15 at commit 4d8285c on 2026-12-22 on vm, from the run's record and signoff's folder. Part 15 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-15.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 15 of 17 in `cells/sweep_parts.txt` |
| cells | 2: OAI331xp33, OAI332xp33 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 22 |
| transients planned | 46305 |
| transients run | 46323 |
| cache hits | 46305 |
| held reruns | 643 |
| reruns at the reference step | 0 |
| core-hours | 1.12 |
| wall hours | 0.44 |
| workers | 3 |
| longest job | OAI332xp33_ASAP7_75t_R.part11of14, 5.0 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-15.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 8225 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 39 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 9 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 4.48 |
| SS | 5.43 |
| FF | 4.60 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `OAI331xp33_ASAP7_75t_R/tt/delay/B1-Y/fall/between` | 72.17 | 62.86 to 68.81 | +3.35 ps (+4.88%) |
| SS | `OAI332xp33_ASAP7_75t_R/ss/delay/A2-Y/fall/between` | 88.79 | 60.29 to 84.98 | +3.81 ps (+4.48%) |
| FF | `OAI331xp33_ASAP7_75t_R/ff/slew/B3-Y/fall/between` | 41.50 | 30.16 to 39.93 | +1.57 ps (+3.94%) |

## Cells left out

Every cell of the part was written at every corner.
