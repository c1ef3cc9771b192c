# Kit sweep, part 1

Made by ibra report sweep-part at commit 97065ee on 2026-12-22, from the record and signoff folder of make sweep PART=1 FLAVOURS=R JOBS=7, which ran in a second checkout of commit 4104502. Part 1 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-1.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 1 of 17 in `cells/sweep_parts.txt` |
| cells | 24: A2O1A1Ixp33, A2O1A1O1Ixp25, AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2 |
| commit | 4104502 |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 45 |
| transients planned | 54243 |
| transients run | 54258 |
| cache hits | 40278 |
| held reruns | 645 |
| reruns at the reference step | 0 |
| core-hours | 1.64 |
| wall hours | 0.30 |
| workers | 7 |
| longest job | AO322x2_ASAP7_75t_R.part2of7, 6.4 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-1.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 11948 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 237 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 75 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.83 |
| SS | 4.53 |
| FF | 1.76 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `A2O1A1O1Ixp25_ASAP7_75t_R/tt/delay/D-Y/rise/between` | 33.17 | 22.26 to 31.46 | +1.71 ps (+5.45%) |
| SS | `AO222x2_ASAP7_75t_R/ss/delay/C1-Y/fall/between` | 144.48 | 129.23 to 137.96 | +6.52 ps (+4.72%) |
| FF | `AO322x2_ASAP7_75t_R/ff/delay/C2-Y/rise/between` | 38.76 | 36.40 to 36.90 | +1.85 ps (+5.03%) |

## Cells left out

Every cell of the part was written at every corner.
