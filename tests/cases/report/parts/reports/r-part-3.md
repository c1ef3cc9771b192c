# Kit sweep, part 3

Made by a test. Part 3 of `tests/cases/report/parts/parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-3.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 3 of 3 in `tests/cases/report/parts/parts.txt` |
| cells | 2: BUFx8, NOR2xp33 |
| commit | 4104502 with uncommitted changes |
| characteriser hash | fedcba9876543210fedcba9876543210fedcba9876543210fedcba9876543210 |
| jobs | 3 |
| transients planned | 300 |
| transients run | 290 |
| cache hits | 0 |
| held reruns | 12 |
| reruns at the reference step | 0 |
| core-hours | 0.40 |
| wall hours | 0.10 |
| workers | 7 |
| longest job | NOR2xp33_ASAP7_75t_R, 5.5 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-3.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 40 | 0 | 0 | 0 |  |
| liberty | pass | 13 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.10 |
| SS | none |
| FF | 1.50 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `NOR2xp33_ASAP7_75t_R/tt/slew/A1-Y/fall/between` | 100.00 | 103.00 to 104.00 | -3.00 ps (-2.91%) |
| SS | `NOR2xp33_ASAP7_75t_R/ss/delay/A1-Y/rise/between` | 33.00 | 29.50 to 30.00 | +3.00 ps (+10.00%) |
| FF | none | – | – | – |

## Cells left out

Every cell of the part was written at every corner.
