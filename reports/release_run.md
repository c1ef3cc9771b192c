# Release run of asap7-release

Made by make release at commit a0394a4 on 2026-12-21, 8 workers on 8 cores of vm. Its grid points came from the result cache of the make release run at 8fb807e, whose measuring code (nldm, step, fixture, measure, session) is the same; its leakage states were measured again, and the Liberty sample was remade between the two runs. signoff 1.6c gave the verdict PASS on the whole delivery list.

| check | status | signoff's first note where it did not pass |
|---|---|---|
| arcs | pass |  |
| faults | pass |  |
| goals | n/a | no [[goal]] has a bound |
| liberty | pass |  |
| lock | pass |  |
| logic | pass |  |
| rebuilt | pass |  |
| reference | pass |  |
| spec | n/a | the configuration has no [[spec]] row or [[bench]] |

| corner | kit median % (signoff) | cells judged | pass | open | absent | fail |
|---|---:|---:|---:|---:|---:|---:|
| TT | 2.26 | 27 | 27 | 0 | 0 | 0 |
| SS | 3.41 | 27 | 27 | 0 | 0 | 0 |
| FF | 1.69 | 27 | 27 | 0 | 0 | 0 |

The worst arcs item of a cell and corner is the delay or slew entry that uses the largest share of the bound of 5% or 2 ps against ngspice's range over the side states. The kit median is the median of |own − kit| / |kit| over the cell's entries beside the kit's table at that corner.

| cell | flavour | corner | verdict | worst arcs item | table ps | ngspice ps | error | kit median % |
|---|---|---|---|---|---:|---|---:|---:|
| AOI211xp5 | R | TT | pass | `slew/B-Y@(!A1&!A2&!C)/fall/between` | 55.29 | 56.86 | -1.56 ps (-2.75%) | 2.33 |
| AOI211xp5 | R | SS | pass | `slew/C-Y@(!A1&!A2&!B)/fall/between` | 47.01 | 48.09 | -1.08 ps (-2.24%) | 3.61 |
| AOI211xp5 | R | FF | pass | `slew/B-Y@(!A1&!A2&!C)/fall/between` | 76.97 | 79.07 | -2.10 ps (-2.66%) | 1.71 |
| AOI211xp5 | L | TT | pass | `slew/B-Y/fall/between` | 88.79 | 91.05 to 92.15 | -2.26 ps (-2.48%) | 1.73 |
| AOI211xp5 | L | SS | pass | `delay/A2-Y/fall/between` | 108.06 | 110.32 | -2.25 ps (-2.04%) | 2.74 |
| AOI211xp5 | L | FF | pass | `delay/A2-Y/fall/between` | 49.33 | 50.43 | -1.10 ps (-2.18%) | 1.55 |
| AOI211xp5 | SL | TT | pass | `slew/B-Y@(!A1&A2&!C)/fall/between` | 79.80 | 81.52 | -1.72 ps (-2.11%) | 1.89 |
| AOI211xp5 | SL | SS | pass | `slew/B-Y@(A1&!A2&!C)/fall/between` | 42.93 | 43.79 | -0.85 ps (-1.95%) | 2.51 |
| AOI211xp5 | SL | FF | pass | `slew/B-Y/fall/between` | 38.80 | 39.34 to 41.25 | -0.54 ps (-1.38%) | 1.64 |
| BUFx8 | R | TT | pass | `slew/A-Y/fall` | 19.80 | 19.95 | -0.16 ps (-0.78%) | 2.56 |
| BUFx8 | R | SS | pass | `slew/A-Y/fall/between` | 33.60 | 34.27 | -0.67 ps (-1.96%) | 4.05 |
| BUFx8 | R | FF | pass | `delay/A-Y/rise` | 148.43 | 149.36 | -0.94 ps (-0.63%) | 1.68 |
| BUFx8 | L | TT | pass | `delay/A-Y/fall/between` | 128.77 | 129.44 | -0.67 ps (-0.52%) | 1.95 |
| BUFx8 | L | SS | pass | `slew/A-Y/fall/between` | 38.96 | 39.61 | -0.66 ps (-1.66%) | 3.30 |
| BUFx8 | L | FF | pass | `delay/A-Y/fall` | 70.09 | 70.30 | -0.20 ps (-0.29%) | 1.20 |
| BUFx8 | SL | TT | pass | `delay/A-Y/fall/between` | 119.28 | 120.12 | -0.85 ps (-0.71%) | 1.58 |
| BUFx8 | SL | SS | pass | `delay/A-Y/fall/between` | 43.49 | 43.83 | -0.33 ps (-0.76%) | 2.65 |
| BUFx8 | SL | FF | pass | `slew/A-Y/rise` | 133.72 | 133.09 | +0.63 ps (+0.47%) | 0.93 |
| FAx1 | R | TT | pass | `delay/CI-SN@(A&B)/rise/between` | 29.81 | 31.64 | -1.83 ps (-5.80%) | 3.12 |
| FAx1 | R | SS | pass | `delay/B-SN@(A&CI)/rise/between` | 43.83 | 44.95 | -1.12 ps (-2.50%) | 4.73 |
| FAx1 | R | FF | pass | `delay/A-SN@(!B&!CI)/rise` | 24.98 | 26.13 | -1.15 ps (-4.41%) | 2.04 |
| FAx1 | L | TT | pass | `delay/A-SN@(!B&!CI)/rise` | 40.00 | 41.36 | -1.36 ps (-3.28%) | 2.49 |
| FAx1 | L | SS | pass | `delay/A-SN@(!B&!CI)/rise` | 33.15 | 34.52 | -1.37 ps (-3.97%) | 3.67 |
| FAx1 | L | FF | pass | `delay/A-SN@(!B&!CI)/rise` | 28.24 | 29.38 | -1.14 ps (-3.87%) | 1.68 |
| FAx1 | SL | TT | pass | `delay/A-SN@(!B&!CI)/fall/between` | 31.58 | 32.32 | -0.74 ps (-2.28%) | 2.05 |
| FAx1 | SL | SS | pass | `delay/A-CON@(!B&CI)/fall/between` | 37.40 | 38.12 | -0.73 ps (-1.90%) | 3.08 |
| FAx1 | SL | FF | pass | `delay/A-SN@(!B&!CI)/rise/between` | 58.06 | 59.13 | -1.07 ps (-1.81%) | 1.52 |
| INVx1 | R | TT | pass | `slew/A-Y/fall/between` | 51.09 | 52.34 | -1.24 ps (-2.38%) | 2.58 |
| INVx1 | R | SS | pass | `slew/A-Y/rise` | 93.40 | 94.12 | -0.72 ps (-0.77%) | 3.56 |
| INVx1 | R | FF | pass | `slew/A-Y/fall/between` | 24.23 | 24.84 | -0.61 ps (-2.46%) | 2.28 |
| INVx1 | L | TT | pass | `delay/A-Y/rise/between` | 34.99 | 35.16 | -0.17 ps (-0.49%) | 2.15 |
| INVx1 | L | SS | pass | `delay/A-Y/fall/between` | 25.16 | 25.75 | -0.59 ps (-2.30%) | 2.79 |
| INVx1 | L | FF | pass | `delay/A-Y/rise/between` | 93.72 | 96.22 | -2.50 ps (-2.60%) | 1.56 |
| INVx1 | SL | TT | pass | `delay/A-Y/rise/between` | 27.14 | 27.60 | -0.46 ps (-1.68%) | 2.13 |
| INVx1 | SL | SS | pass | `slew/A-Y/rise/between` | 27.20 | 27.78 | -0.58 ps (-2.10%) | 2.41 |
| INVx1 | SL | FF | pass | `slew/A-Y/fall/between` | 45.15 | 45.89 | -0.75 ps (-1.62%) | 1.53 |
| MAJx2 | R | TT | pass | `delay/B-Y@(!A&C)/fall/between` | 40.78 | 42.05 | -1.27 ps (-3.01%) | 2.77 |
| MAJx2 | R | SS | pass | `delay/C-Y@(!A&B)/fall/between` | 69.72 | 71.61 | -1.90 ps (-2.65%) | 4.40 |
| MAJx2 | R | FF | pass | `delay/C-Y@(!A&B)/fall/between` | 34.86 | 35.85 | -1.00 ps (-2.78%) | 1.64 |
| MAJx2 | L | TT | pass | `delay/C-Y@(!A&B)/fall` | 36.11 | 36.60 | -0.49 ps (-1.34%) | 2.02 |
| MAJx2 | L | SS | pass | `slew/A-Y@(!B&C)/fall` | 38.30 | 38.82 | -0.52 ps (-1.34%) | 3.50 |
| MAJx2 | L | FF | pass | `delay/B-Y@(!A&C)/fall/between` | 23.73 | 24.33 | -0.60 ps (-2.46%) | 1.24 |
| MAJx2 | SL | TT | pass | `delay/A-Y@(!B&C)/rise/between` | 32.71 | 33.24 | -0.53 ps (-1.58%) | 1.73 |
| MAJx2 | SL | SS | pass | `delay/A-Y@(!B&C)/rise/between` | 49.97 | 50.71 | -0.73 ps (-1.45%) | 2.79 |
| MAJx2 | SL | FF | pass | `delay/A-Y@(B&!C)/rise/between` | 28.35 | 28.87 | -0.52 ps (-1.81%) | 1.16 |
| NAND2xp5 | R | TT | pass | `slew/A-Y@B/rise/between` | 59.93 | 61.63 | -1.70 ps (-2.76%) | 2.90 |
| NAND2xp5 | R | SS | pass | `slew/A-Y@B/rise/between` | 63.84 | 65.73 | -1.89 ps (-2.88%) | 3.56 |
| NAND2xp5 | R | FF | pass | `slew/B-Y@A/rise/between` | 31.92 | 32.86 | -0.94 ps (-2.87%) | 2.28 |
| NAND2xp5 | L | TT | pass | `delay/B-Y/fall/between` | 59.42 | 60.90 | -1.48 ps (-2.43%) | 2.47 |
| NAND2xp5 | L | SS | pass | `slew/A-Y/rise/between` | 93.29 | 95.88 | -2.59 ps (-2.70%) | 2.96 |
| NAND2xp5 | L | FF | pass | `slew/A-Y@B/rise/between` | 41.82 | 42.69 | -0.87 ps (-2.04%) | 1.88 |
| NAND2xp5 | SL | TT | pass | `delay/A-Y@B/fall/between` | 5.20 | 5.57 | -0.37 ps (-6.61%) | 2.32 |
| NAND2xp5 | SL | SS | pass | `slew/B-Y/rise/between` | 48.61 | 49.36 | -0.75 ps (-1.52%) | 2.95 |
| NAND2xp5 | SL | FF | pass | `delay/B-Y@A/rise/between` | 69.68 | 71.14 | -1.46 ps (-2.05%) | 2.05 |
| OAI22xp5 | R | TT | pass | `delay/B2-Y@(A1&!A2&!B1)/rise/between` | 101.88 | 104.75 | -2.87 ps (-2.74%) | 2.39 |
| OAI22xp5 | R | SS | pass | `slew/A1-Y@(!A2&!B1&B2)/fall/between` | 59.06 | 60.39 | -1.33 ps (-2.20%) | 3.60 |
| OAI22xp5 | R | FF | pass | `delay/A2-Y@(!A1&!B1&B2)/fall/between` | 92.57 | 95.06 | -2.49 ps (-2.62%) | 1.92 |
| OAI22xp5 | L | TT | pass | `delay/B2-Y@(A1&A2&!B1)/fall/between` | 38.55 | 39.50 | -0.96 ps (-2.42%) | 2.04 |
| OAI22xp5 | L | SS | pass | `slew/B2-Y@(A1&!A2&!B1)/rise/between` | 62.17 | 63.45 | -1.28 ps (-2.02%) | 2.84 |
| OAI22xp5 | L | FF | pass | `slew/A2-Y@(!A1&!B1&B2)/fall/between` | 50.38 | 51.39 | -1.00 ps (-1.95%) | 1.76 |
| OAI22xp5 | SL | TT | pass | `delay/B2-Y@(A1&A2&!B1)/fall/between` | 28.31 | 29.10 | -0.78 ps (-2.69%) | 2.16 |
| OAI22xp5 | SL | SS | pass | `delay/A1-Y@(!A2&B1&B2)/fall/between` | 55.07 | 56.20 | -1.13 ps (-2.00%) | 2.72 |
| OAI22xp5 | SL | FF | pass | `delay/B2-Y@(A1&!A2&!B1)/fall/between` | 20.34 | 21.12 | -0.79 ps (-3.72%) | 1.93 |
| TIEHIx1 | R | TT | pass | none | – | – | – | – |
| TIEHIx1 | R | SS | pass | none | – | – | – | – |
| TIEHIx1 | R | FF | pass | none | – | – | – | – |
| TIEHIx1 | L | TT | pass | none | – | – | – | – |
| TIEHIx1 | L | SS | pass | none | – | – | – | – |
| TIEHIx1 | L | FF | pass | none | – | – | – | – |
| TIEHIx1 | SL | TT | pass | none | – | – | – | – |
| TIEHIx1 | SL | SS | pass | none | – | – | – | – |
| TIEHIx1 | SL | FF | pass | none | – | – | – | – |
| XNOR2xp5 | R | TT | pass | `slew/B-Y@!A/rise/between` | 54.89 | 56.23 | -1.34 ps (-2.38%) | 2.93 |
| XNOR2xp5 | R | SS | pass | `slew/B-Y/rise/between` | 23.23 | 23.64 to 75.28 | -0.42 ps (-1.76%) | 4.35 |
| XNOR2xp5 | R | FF | pass | `slew/B-Y@!A/fall/between` | 35.70 | 36.53 | -0.83 ps (-2.26%) | 2.00 |
| XNOR2xp5 | L | TT | pass | `delay/A-Y@!B/fall/between` | 78.10 | 79.57 | -1.47 ps (-1.84%) | 2.21 |
| XNOR2xp5 | L | SS | pass | `slew/A-Y/fall/between` | 30.77 | 31.21 to 67.82 | -0.45 ps (-1.43%) | 3.24 |
| XNOR2xp5 | L | FF | pass | `delay/A-Y@!B/rise/between` | 31.82 | 32.23 | -0.41 ps (-1.27%) | 1.67 |
| XNOR2xp5 | SL | TT | pass | `slew/B-Y@!A/fall/between` | 63.60 | 64.22 | -0.62 ps (-0.97%) | 2.15 |
| XNOR2xp5 | SL | SS | pass | `delay/A-Y@!B/rise/between` | 72.98 | 73.95 | -0.97 ps (-1.31%) | 3.02 |
| XNOR2xp5 | SL | FF | pass | `delay/B-Y@!A/fall/between` | 7.40 | 7.88 | -0.49 ps (-6.18%) | 1.68 |
