# Constraint search cost

`scripts/bench_constraints.sh` (the second part of `make bench`) characterised DFFHQNx1, DFFLQNx1,
DHLx1 and DLLx1 in flavour R at TT with `ibra char --constraints`, from an empty cache, on four
workers pinned to four cores, at commit 29b1430 on 2026-12-22. The run took 410 s of wall time.
Each job ran on one core, so a table's seconds are its core-seconds, the nominal runs included.

Every setup and hold entry is one nominal run and a bracketed Illinois search, which the plan
budgets at 7 trials an entry. The setup and hold tables took 5.45 to 7.82 trials an entry, 6.6 on
average over the sixteen tables, and 36 to 84 core-seconds each. The pulse width tables take more
trials an entry (8.1 to 10.3), because their seven entries give the extrapolated start fewer
neighbours. A pulse is searched once for each output edge, so each pulse width appears twice below.

| cell | check | table | entries | trials | trials per entry | nominal runs | seconds |
|---|---|---|---:|---:|---:|---:|---:|
| DFFHQNx1 | setup_rising | rise | 49 | 315 | 6.43 | 49 | 83.8 |
| DFFHQNx1 | hold_rising | rise | 49 | 337 | 6.88 | 49 | 76.1 |
| DFFHQNx1 | setup_rising | fall | 49 | 318 | 6.49 | 49 | 63.5 |
| DFFHQNx1 | hold_rising | fall | 49 | 313 | 6.39 | 49 | 60.0 |
| DFFHQNx1 | min_pulse_width | rise | 7 | 57 | 8.14 | 7 | 10.4 |
| DFFHQNx1 | min_pulse_width | rise | 7 | 65 | 9.29 | 7 | 11.2 |
| DFFHQNx1 | min_pulse_width | fall | 7 | 72 | 10.29 | 7 | 17.0 |
| DFFHQNx1 | min_pulse_width | fall | 7 | 72 | 10.29 | 7 | 17.5 |
| DFFLQNx1 | setup_falling | rise | 49 | 334 | 6.82 | 49 | 84.1 |
| DFFLQNx1 | hold_falling | rise | 49 | 328 | 6.69 | 49 | 72.7 |
| DFFLQNx1 | setup_falling | fall | 49 | 320 | 6.53 | 49 | 66.5 |
| DFFLQNx1 | hold_falling | fall | 49 | 330 | 6.73 | 49 | 64.9 |
| DFFLQNx1 | min_pulse_width | rise | 7 | 72 | 10.29 | 7 | 16.5 |
| DFFLQNx1 | min_pulse_width | rise | 7 | 72 | 10.29 | 7 | 17.4 |
| DFFLQNx1 | min_pulse_width | fall | 7 | 63 | 9.00 | 7 | 11.4 |
| DFFLQNx1 | min_pulse_width | fall | 7 | 60 | 8.57 | 7 | 11.6 |
| DHLx1 | setup_falling | rise | 49 | 356 | 7.27 | 49 | 38.7 |
| DHLx1 | hold_falling | rise | 49 | 324 | 6.61 | 49 | 58.9 |
| DHLx1 | setup_falling | fall | 49 | 320 | 6.53 | 49 | 36.8 |
| DHLx1 | hold_falling | fall | 49 | 268 | 5.47 | 49 | 43.6 |
| DHLx1 | min_pulse_width | rise | 7 | 60 | 8.57 | 7 | 7.1 |
| DHLx1 | min_pulse_width | rise | 7 | 63 | 9.00 | 7 | 6.8 |
| DLLx1 | setup_rising | rise | 49 | 308 | 6.29 | 49 | 35.5 |
| DLLx1 | hold_rising | rise | 49 | 267 | 5.45 | 49 | 51.3 |
| DLLx1 | setup_rising | fall | 49 | 383 | 7.82 | 49 | 44.7 |
| DLLx1 | hold_rising | fall | 49 | 327 | 6.67 | 49 | 48.6 |
| DLLx1 | min_pulse_width | fall | 7 | 60 | 8.57 | 7 | 7.0 |
| DLLx1 | min_pulse_width | fall | 7 | 65 | 9.29 | 7 | 7.9 |

The whole cells took 390 CPU s (DFFHQNx1), 398 s (DFFLQNx1), 227 s (DHLx1) and 229 s (DLLx1), their
clock arcs, capacitance and leakage included.
