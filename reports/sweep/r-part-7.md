# Kit sweep, part 7

Made by ibra report sweep-part at commit aaac8da on 2026-12-22, from the record and signoff folder of make sweep PART=7 FLAVOURS=R JOBS=7, which ran in a second checkout of commit c56a83c. Part 7 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-7.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 7 of 17 in `cells/sweep_parts.txt` |
| cells | 3: AOI32xp33, AOI331xp33, AOI332xp33 |
| commit | c56a83c |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 25 |
| transients planned | 49686 |
| transients run | 49686 |
| cache hits | 49686 |
| held reruns | 924 |
| reruns at the reference step | 0 |
| core-hours | 1.23 |
| wall hours | 0.18 |
| workers | 7 |
| longest job | AOI332xp33_ASAP7_75t_R.part14of14, 4.0 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-7.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 8944 | 0 | 0 | 0 |  |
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
| TT | 4.22 |
| SS | 5.84 |
| FF | 3.83 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `AOI332xp33_ASAP7_75t_R/tt/slew/B2-Y/rise/between` | 89.18 | 73.18 to 85.12 | +4.06 ps (+4.78%) |
| SS | `AOI332xp33_ASAP7_75t_R/ss/delay/A1-Y@(A2&A3&!B1&!B2&B3&!C1&!C2)/rise/between` | 43.31 | 45.15 | -1.84 ps (-4.07%) |
| FF | `AOI332xp33_ASAP7_75t_R/ff/slew/C2-Y/fall/between` | 36.76 | 31.83 to 35.01 | +1.75 ps (+5.01%) |

## Cells left out

Every cell of the part was written at every corner.
