# Sweep of the kit's combinational cells

Made by ibra report sweep on 2026-12-21 at 22:35 UTC, with the binary of commit 9573177. The two R runs at TT are make sweep FLAVOURS=R CORNERS=TT JOBS=7 at commits 3fe121e (stopped after 19 jobs to change the scheduler) and f5e140b (ended), from one result cache, before the held rerun and the leakage cards; a first start at 20bb82d, stopped after 14 jobs, wrote no record. The seven cells that run left out were put on signoff/pending under asap7-sweep after it ended, so its record gives them as not listed. The R run at SS is make sweep-libs FLAVOURS=R CORNERS=SS JOBS=6, started at 99981d3 and stopped after 53 jobs by killing its workers, so its last 13 jobs show as failed without an error line of their own and the join of OA333x2_R failed for want of its parts; it was started again at 7e54dce, which changed only the leakage benches, took the stopped run's grid points from the cache, and ended. The one-job and split runs of AOI333xp33_R are the two halves of make split-study, each from its own empty cache, the one-job run made with the binary of 20bb82d in another folder; their libraries are identical byte for byte.

Each run characterises the cell list in one flavour at one corner. Core-hours are the processor time of every worker, parts and joins included. A grid point or leakage state found in the result cache is served without a run, so the transients run and the cache hits are given beside the time. A grid point whose step ngspice refuses runs again with its step held through the input edges, and if refused again, at the reference step. Both reruns are counted. A run whose record is not final, because it was stopped or was still going when this report was made, gives only the jobs that had ended, and its cells are not counted.

| flavour | corner | final | cells | written | left out | jobs | split cells | transients run | reruns held / at reference | cache hits | core-hours | wall hours | longest job | its minutes |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|
| R | TT | no | – | – | – | 19 | 0 | 4758 | 0 / 223 | 40861 | 0.41 | 0.13 | AOI333xp33_ASAP7_75t_R.part3of9 | 7.2 |
| R | TT | yes | 169 | 162 | 7 | 282 | 25 | 247658 | 0 / 5906 | 297402 | 16.49 | 2.87 | AO332x2_ASAP7_75t_R.part2of5 | 20.9 |
| R | SS | no | – | – | – | 53 | 5 | 86445 | 1131 / 0 | 88545 | 5.27 | 0.90 | AO333x1_ASAP7_75t_R.part3of9 | 12.4 |
| R | SS | yes | 169 | 169 | 0 | 282 | 25 | 205785 | 1455 / 1 | 343674 | 10.12 | 1.71 | OA332x2_ASAP7_75t_R.part1of5 | 10.1 |

## Failed jobs

| flavour | corner | record final | job | cause |
|---|---|---|---|---|
| R | TT | yes | OA333x1_ASAP7_75t_R.part8of9 | not kept in this record; see the job's log |
| R | TT | yes | OA333x1_ASAP7_75t_R.join | not kept in this record; see the job's log |
| R | TT | yes | NAND4xp75_ASAP7_75t_R | not kept in this record; see the job's log |
| R | TT | yes | NOR3x2_ASAP7_75t_R | not kept in this record; see the job's log |
| R | TT | yes | NAND3x2_ASAP7_75t_R | not kept in this record; see the job's log |
| R | TT | yes | BUFx12f_ASAP7_75t_R | not kept in this record; see the job's log |
| R | TT | yes | BUFx16f_ASAP7_75t_R | not kept in this record; see the job's log |
| R | TT | yes | BUFx24_ASAP7_75t_R | not kept in this record; see the job's log |
| R | SS | no | OA333x2_ASAP7_75t_R.part1of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part2of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part3of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part4of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part5of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part6of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part7of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part8of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.part9of9 | ibra: no error line in the log |
| R | SS | no | OAI333xp33_ASAP7_75t_R.part1of9 | ibra: no error line in the log |
| R | SS | no | OAI333xp33_ASAP7_75t_R.part2of9 | ibra: no error line in the log |
| R | SS | no | OAI333xp33_ASAP7_75t_R.part3of9 | ibra: no error line in the log |
| R | SS | no | OA333x2_ASAP7_75t_R.join | ibra: OA333x2_ASAP7_75t_R at ss: OA333x2_ASAP7_75t_R toggle C2 -> Y when [("A1", true), ("A2", false), ("A3", false), ("B1", true), ("B2", true), ("B3", false), ("C1", false), ("C3", false)] at slew 5.0 ps, load 5.76 fF: no stored nldm point under 563066d2d89f335def0271396e1bf55a74dc0fdf2b9cb76b15dea2779aa25081 in /work/sweep/build/cache; the job that measures it has not stored it |

The cells of a run whose record is not final are not counted.

## Cells left out

| flavour | corner | cell | cause | pending row |
|---|---|---|---|---|
| R | TT | BUFx12f_ASAP7_75t_R | ibra: BUFx12f_ASAP7_75t_R at tt: BUFx12f_ASAP7_75t_R leakage state A=0: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -1.315 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -1.315 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 2.245 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 6.010 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 3.696 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -1.315 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -1.315 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 2.245 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: the devices' currents at net y sum to 6.010 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 6.010 pA, over the 1 pA limit | not listed |
| R | TT | BUFx16f_ASAP7_75t_R | ibra: BUFx16f_ASAP7_75t_R at tt: BUFx16f_ASAP7_75t_R leakage state A=1: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 11.523 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 11.523 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -2.721 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -2.721 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 4.433 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 4.433 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: the devices' currents at net y sum to 11.523 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 11.523 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -2.721 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -2.721 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 4.433 pA, over the 1 pA limit | not listed |
| R | TT | BUFx24_ASAP7_75t_R | ibra: BUFx24_ASAP7_75t_R at tt: BUFx24_ASAP7_75t_R leakage state A=0: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -2.913 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -2.913 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to -7.511 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to -7.511 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 7.902 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 7.902 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: the devices' currents at net x1.n_4_1 sum to -2.801 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-12: the devices' currents at net x1.n_4_1 sum to -2.913 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-14: the devices' currents at net y sum to -7.511 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to -7.511 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 7.902 pA, over the 1 pA limit | not listed |
| R | TT | NAND3x2_ASAP7_75t_R | ibra: NAND3x2_ASAP7_75t_R at tt: NAND3x2_ASAP7_75t_R leakage state A=0,B=1,C=1: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to -3.847 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to -3.847 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_7_1 sum to 3.692 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to -2.060 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to -1.748 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: the devices' currents at net y sum to -3.847 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to -3.847 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-6, abstol 1e-12: the devices' currents at net x1.n_7_1 sum to 3.692 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to -1.748 pA, over the 1 pA limit | not listed |
| R | TT | NAND4xp75_ASAP7_75t_R | ibra: NAND4xp75_ASAP7_75t_R at tt: NAND4xp75_ASAP7_75t_R leakage state A=0,B=1,C=0,D=0: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 3.656 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 3.656 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_8_1 sum to 1.035 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 1.606 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 1.867 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VSS, reltol 1e-6, abstol 1e-12: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at VDD, reltol 1e-6, abstol 1e-12: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping | not listed |
| R | TT | NOR3x2_ASAP7_75t_R | ibra: NOR3x2_ASAP7_75t_R at tt: NOR3x2_ASAP7_75t_R leakage state A=1,B=0,C=0: node 0 at VSS, reltol 1e-3, abstol 1e-14: the devices' currents at net x1.n_7_1 sum to -2.136 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-3, abstol 1e-12: the devices' currents at net x1.n_7_1 sum to -1.012 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 2.062 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 2.062 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-14: the devices' currents at net y sum to 1.109 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-3, abstol 1e-12: the devices' currents at net y sum to 1.056 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-14: the devices' currents at net x1.n_7_1 sum to -2.136 pA, over the 1 pA limit; node 0 at VSS, reltol 1e-6, abstol 1e-12: the devices' currents at net x1.n_7_1 sum to -1.012 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-14: the devices' currents at net y sum to 2.030 pA, over the 1 pA limit; node 0 at VDD, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 2.062 pA, over the 1 pA limit; node 0 at mid-supply, reltol 1e-6, abstol 1e-14: op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping; node 0 at mid-supply, reltol 1e-6, abstol 1e-12: the devices' currents at net y sum to 1.417 pA, over the 1 pA limit | not listed |
| R | TT | OA333x1_ASAP7_75t_R | ibra: OA333x1_ASAP7_75t_R at tt: OA333x1_ASAP7_75t_R toggle B2 -> Y when [("A1", false), ("A2", true), ("A3", true), ("B1", false), ("B3", false), ("C1", false), ("C2", true), ("C3", true)] at slew 160.0 ps, load 1.44 fF: tran 7.736943719196362e-13 5.355951728051207e-10 0 7.736943719196362e-13: stderr doAnalyses: TRAN:  Timestep too small; time = 2.05e-10, timestep = 9.67118e-25: trouble with node "x1.noxref_14" | not listed |

## Split jobs

A cell run as one job, beside the same cell split into parts and joined, each run from an empty cache.

| cell | corner | one job: minutes | one job: core-minutes | parts | longest part: minutes | join: minutes | all parts and join: core-minutes |
|---|---|---:|---:|---:|---:|---:|---:|
| AOI333xp33_ASAP7_75t_R | TT | 90.2 | 79.2 | 9 | 16.2 | 0.7 | 75.3 |
