# Sweep of the kit's combinational cells

Made by ibra report sweep at commit 27b8d2d on 2026-12-21 at 16:37 UTC. The two R runs at TT are make sweep FLAVOURS=R CORNERS=TT JOBS=7 at commits 3fe121e (stopped after 19 jobs to change the scheduler) and f5e140b (still going when this report was made), in a clone of the project on this 8-core machine, from one result cache; a first start at 20bb82d, stopped after 14 jobs, wrote no record, and its grid points were served to the later runs from that cache. The one-job and split runs of AOI333xp33_R are the two halves of make split-study, each from its own empty cache, the one-job run made with the binary of 20bb82d in another folder; their libraries are identical byte for byte.

Each run characterises the cell list in one flavour at one corner. Core-hours are the processor time of every worker, parts and joins included. A grid point or leakage state found in the result cache is served without a run, so the transients run and the cache hits are given beside the time. A run whose record is not final, because it was stopped or was still going when this report was made, gives only the jobs that had ended, and its cells are not counted.

| flavour | corner | final | cells | written | left out | jobs | split cells | transients run | cache hits | core-hours | wall hours | longest job | its minutes |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|
| R | TT | no | – | – | – | 19 | 0 | 4758 | 40861 | 0.41 | 0.13 | AOI333xp33_ASAP7_75t_R.part3of9 | 7.2 |
| R | TT | no | – | – | – | 110 | 15 | 167680 | 237573 | 12.87 | 2.32 | AO332x2_ASAP7_75t_R.part2of5 | 20.9 |

## Failed jobs

| flavour | corner | record final | job | cause |
|---|---|---|---|---|
| R | TT | no | OA333x1_ASAP7_75t_R.part8of9 | not kept in this record; see the job's log |
| R | TT | no | OA333x1_ASAP7_75t_R.join | not kept in this record; see the job's log |

The cells of a run whose record is not final are not counted.

## Split jobs

A cell run as one job, beside the same cell split into parts and joined, each run from an empty cache.

| cell | corner | one job: minutes | one job: core-minutes | parts | longest part: minutes | join: minutes | all parts and join: core-minutes |
|---|---|---:|---:|---:|---:|---:|---:|
| AOI333xp33_ASAP7_75t_R | TT | 90.2 | 79.2 | 9 | 16.2 | 0.7 | 75.3 |
