# Arcs of ASAP7 at TT

Every single-input toggle of each cell was simulated in ngspice at the fastest slew and lightest load of the cell's grid, with every output loaded. An arc is confirmed when its output crosses 50% the predicted way on both edges and settles within 10% of the rail. A non-arc is confirmed when no output crosses 50% and every output ends within 10% of its own rail. The dip is the largest move of a non-arc's output toward the other rail, and the overshoot the largest move past its own rail, both in mV. 27 of 27 cells passed.

Made by make arcs-report at commit 9635df5 on 2026-12-21, 6 workers on 6 cores.

| cell | arcs found | arcs confirmed | non-arcs found | non-arcs confirmed | worst dip | worst overshoot | transients | result |
|---|---:|---:|---:|---:|---|---|---:|---|
| AOI211xp5_ASAP7_75t_R | 8 | 8 | 24 | 24 | 94.1 (13.4%) A2 -> Y with A1=0 B=0 C=0 | 92.3 (13.2%) A2 -> Y with A1=0 B=0 C=0 | 32 | pass |
| AOI211xp5_ASAP7_75t_L | 8 | 8 | 24 | 24 | 93.8 (13.4%) A2 -> Y with A1=0 B=0 C=0 | 90.7 (13.0%) A2 -> Y with A1=0 B=0 C=0 | 32 | pass |
| AOI211xp5_ASAP7_75t_SL | 8 | 8 | 24 | 24 | 94.1 (13.4%) A2 -> Y with A1=0 B=0 C=0 | 90.2 (12.9%) A2 -> Y with A1=0 B=0 C=0 | 32 | pass |
| OAI22xp5_ASAP7_75t_R | 12 | 12 | 20 | 20 | 100.9 (14.4%) A2 -> Y with A1=1 B1=0 B2=0 | 90.6 (12.9%) A2 -> Y with A1=1 B1=0 B2=0 | 32 | pass |
| OAI22xp5_ASAP7_75t_L | 12 | 12 | 20 | 20 | 102.5 (14.6%) A2 -> Y with A1=1 B1=0 B2=0 | 91.6 (13.1%) A2 -> Y with A1=1 B1=0 B2=0 | 32 | pass |
| OAI22xp5_ASAP7_75t_SL | 12 | 12 | 20 | 20 | 103.9 (14.8%) A2 -> Y with A1=1 B1=0 B2=0 | 92.7 (13.2%) A2 -> Y with A1=1 B1=0 B2=0 | 32 | pass |
| XNOR2xp5_ASAP7_75t_R | 4 | 4 | 0 | 0 | none | none | 4 | pass |
| XNOR2xp5_ASAP7_75t_L | 4 | 4 | 0 | 0 | none | none | 4 | pass |
| XNOR2xp5_ASAP7_75t_SL | 4 | 4 | 0 | 0 | none | none | 4 | pass |
| MAJx2_ASAP7_75t_R | 6 | 6 | 6 | 6 | 5.3 (0.8%) B -> Y with A=1 C=1 | 5.1 (0.7%) B -> Y with A=1 C=1 | 12 | pass |
| MAJx2_ASAP7_75t_L | 6 | 6 | 6 | 6 | 4.8 (0.7%) B -> Y with A=1 C=1 | 4.6 (0.7%) B -> Y with A=1 C=1 | 12 | pass |
| MAJx2_ASAP7_75t_SL | 6 | 6 | 6 | 6 | 4.5 (0.6%) B -> Y with A=1 C=1 | 4.2 (0.6%) B -> Y with A=1 C=1 | 12 | pass |
| FAx1_ASAP7_75t_R | 18 | 18 | 6 | 6 | 69.8 (10.0%) CI -> CON with A=0 B=0 | 59.7 (8.5%) B -> CON with A=0 CI=0 | 12 | pass |
| FAx1_ASAP7_75t_L | 18 | 18 | 6 | 6 | 64.0 (9.1%) B -> CON with A=0 CI=0 | 52.7 (7.5%) B -> CON with A=0 CI=0 | 12 | pass |
| FAx1_ASAP7_75t_SL | 18 | 18 | 6 | 6 | 59.8 (8.5%) B -> CON with A=0 CI=0 | 45.7 (6.5%) B -> CON with A=0 CI=0 | 12 | pass |
| BUFx8_ASAP7_75t_R | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| BUFx8_ASAP7_75t_L | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| BUFx8_ASAP7_75t_SL | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| TIEHIx1_ASAP7_75t_R | 0 | 0 | 1 held | 1 | 0.0 (0.0%) H | 0.0 (0.0%) H | 1 | pass |
| TIEHIx1_ASAP7_75t_L | 0 | 0 | 1 held | 1 | 0.0 (0.0%) H | 0.0 (0.0%) H | 1 | pass |
| TIEHIx1_ASAP7_75t_SL | 0 | 0 | 1 held | 1 | 0.0 (0.0%) H | 0.0 (0.0%) H | 1 | pass |
| INVx1_ASAP7_75t_R | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| INVx1_ASAP7_75t_L | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| INVx1_ASAP7_75t_SL | 1 | 1 | 0 | 0 | none | none | 1 | pass |
| NAND2xp5_ASAP7_75t_R | 2 | 2 | 2 | 2 | 50.1 (7.2%) B -> Y with A=0 | 53.3 (7.6%) B -> Y with A=0 | 4 | pass |
| NAND2xp5_ASAP7_75t_L | 2 | 2 | 2 | 2 | 44.6 (6.4%) B -> Y with A=0 | 46.2 (6.6%) B -> Y with A=0 | 4 | pass |
| NAND2xp5_ASAP7_75t_SL | 2 | 2 | 2 | 2 | 40.7 (5.8%) B -> Y with A=0 | 39.5 (5.6%) B -> Y with A=0 | 4 | pass |
