# Kit sweep, part 17

Made by make sweep-part-report PART=17 at commit 4d8285c on 2026-12-22 on vm, from the run's record and signoff's folder. Part 17 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-17.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 17 of 17 in `cells/sweep_parts.txt` |
| cells | 19: OAI33xp33, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 |
| commit | 4d8285c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 22 |
| transients planned | 14553 |
| transients run | 14561 |
| cache hits | 6174 |
| held reruns | 149 |
| reruns at the reference step | 1 |
| core-hours | 0.32 |
| wall hours | 0.11 |
| workers | 3 |
| longest job | OAI33xp33_ASAP7_75t_R.part3of3, 2.3 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-17.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 4419 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 192 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 60 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.59 |
| SS | 4.07 |
| FF | 1.69 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `OAI33xp33_ASAP7_75t_R/tt/slew/B1-Y/fall/between` | 22.29 | 13.09 to 20.35 | +1.94 ps (+9.52%) |
| SS | `OR5x1_ASAP7_75t_R/ss/delay/E-Y/fall/between` | 97.88 | 102.20 | -4.32 ps (-4.22%) |
| FF | `OR5x1_ASAP7_75t_R/ff/delay/D-Y/fall/between` | 36.05 | 37.75 | -1.70 ps (-4.51%) |

## Cells left out

Every cell of the part was written at every corner.
