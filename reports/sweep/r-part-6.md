# Kit sweep, part 6

Made by ibra report sweep-part at commit c56a83c on 2026-12-22, from the record and signoff folder of make sweep PART=6 FLAVOURS=R JOBS=7, which ran in a second checkout of commit ac2e7d8. Part 6 of `cells/sweep_parts.txt` was characterised in flavour R at TT, SS and FF in one run and signed off as asap7-sweep-6.

## Run

The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins included.

| field | value |
|---|---|
| part | 6 of 17 in `cells/sweep_parts.txt` |
| cells | 17: AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5 |
| commit | ac2e7d8 |
| characteriser hash | 7e3f3a7f5abb8cce3659792a49de4f1717272dceef66d056bc0329d92375fa86 |
| jobs | 38 |
| transients planned | 58359 |
| transients run | 58359 |
| cache hits | 43071 |
| held reruns | 546 |
| reruns at the reference step | 0 |
| core-hours | 1.34 |
| wall hours | 0.20 |
| workers | 7 |
| longest job | AO33x2_ASAP7_75t_R.part1of3, 4.8 minutes |

## Sign-off

signoff 1.6c gave the verdict PASS on asap7-sweep-6.

An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.

| check | status | passed | failed | open | absent | first note where it did not pass |
|---|---|---:|---:|---:|---:|---|
| arcs | pass | 12056 | 0 | 0 | 0 |  |
| faults | pass | 3 | 0 | 0 | 0 |  |
| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |
| liberty | pass | 174 | 0 | 0 | 0 |  |
| lock | pass | 3 | 0 | 0 | 0 |  |
| logic | pass | 54 | 0 | 0 | 0 |  |
| rebuilt | pass | 1 | 0 | 0 | 0 |  |
| reference | pass | 3 | 0 | 0 | 0 |  |
| spec | n/a | 0 | 0 | 0 | 0 | the configuration has no [[spec]] row or [[bench]] |

## Kit median

The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set carries from outside the part.

| corner | kit median % |
|---|---:|
| TT | 2.41 |
| SS | 3.67 |
| FF | 1.84 |

## Between points

The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.

| corner | worst between-points item | table ps | ngspice ps | error |
|---|---|---:|---|---:|
| TT | `AOI322xp5_ASAP7_75t_R/tt/delay/B2-Y@(A1&A2&!A3&B1&!C1&C2)/rise/between` | 40.89 | 43.03 | -2.14 ps (-4.98%) |
| SS | `AOI322xp5_ASAP7_75t_R/ss/delay/B1-Y@(!A1&A2&!A3&B2&!C1&C2)/rise/between` | 44.02 | 46.17 | -2.15 ps (-4.65%) |
| FF | `AOI222xp33_ASAP7_75t_R/ff/delay/A2-Y/rise/between` | 40.27 | 34.73 to 38.31 | +1.96 ps (+5.11%) |

## Cells left out

Every cell of the part was written at every corner.
