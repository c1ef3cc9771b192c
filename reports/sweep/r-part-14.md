# Kit sweep, part 14

Made by make sweep-part-report PART=14 at commit 4d8285c on 2026-12-22 on vm, from the run's record and signoff's folder. Part 14 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-14.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 14 of 17 in `cells/sweep_parts.txt` |
| cells | 16: OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 37 |
| transients planned | 57477 |
| transients run | 57477 |
| cache hits | 43365 |
| held reruns | 700 |
| reruns at the reference step | 0 |
| core-hours | 1.15 |
| wall hours | 0.40 |
| workers | 3 |
| longest job | OA33x2_ASAP7_75t_R.part2of3, 4.4 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-14.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 11759 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 165 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 51 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.53 |
| SS | 3.68 |
| FF | 1.93 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `OAI32xp33_ASAP7_75t_R/tt/slew/B2-Y/rise/between` | 162.28 | 154.46 to 154.94 | +7.34 ps (+4.73%) |
| SS | `OAI222xp33_ASAP7_75t_R/ss/delay/A2-Y/fall/between` | 76.76 | 65.73 to 73.82 | +2.93 ps (+3.97%) |
| FF | `OAI222xp33_ASAP7_75t_R/ff/slew/A2-Y/rise/between` | 36.87 | 32.88 to 34.98 | +1.89 ps (+5.41%) |

## Cells left out

Every cell of the part was written at every corner.
