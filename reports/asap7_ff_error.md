# Delay and slew errors of asap7-release at FF

Signoff 1.6c checked `build/lib/ff/ibra_asap7_ff.lib` (SHA-256 e4a590adc7a1), giving 42924 table entries beside the kit's and 1824 points beside its own ngspice runs.

The error against the kit is (own − kit) / |kit|, which keeps the kit's negative delays at the slowest slews and lightest loads, and is how signoff takes its kit median. The error against ngspice is zero when the table lies within the range that ngspice gave over the side states, and is otherwise taken to the nearer end of that range. Median and 90th percentile are nearest-rank values of the sorted absolute errors, and the worst keeps its sign. A bin holds the absolute errors from its lower edge up to, but not including, its upper edge. The bar charts of the bins are placed in `build/reports`.

The kit median at FF, every flavour, delay and slew together, is 1.69% by this report's nearest rank, and signoff's figure `kit_median_error_ff_plain_pct` is 1.69%.

## Flavour R

The kit median of flavour R at FF, delays and slews together, is 1.90% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 2.05 | 5.96 | +48.63 | `NAND2xp5_ASAP7_75t_R A-Y cell_fall 6 0` |
| kit | slew | 7154 | 1.68 | 5.80 | -67.16 | `XNOR2xp5_ASAP7_75t_R B-Y rise_transition 4 0` |
| ngspice | delay | 304 | 0.25 | 1.71 | -4.67 | `FAx1_ASAP7_75t_R/ff/delay/CI-SN@(A&B)/rise/between` |
| ngspice | slew | 304 | 0.25 | 0.92 | -2.87 | `NAND2xp5_ASAP7_75t_R/ff/slew/B-Y@A/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 794 | 785 | 1895 | 1553 | 1253 | 495 | 379 | `asap7-release_ff_R_delay_kit.png` |
| kit | slew | 758 | 961 | 2340 | 1583 | 652 | 478 | 382 | `asap7-release_ff_R_slew_kit.png` |
| ngspice | delay | 218 | 29 | 42 | 12 | 3 | 0 | 0 | `asap7-release_ff_R_delay_ngspice.png` |
| ngspice | slew | 217 | 58 | 20 | 9 | 0 | 0 | 0 | `asap7-release_ff_R_slew_ngspice.png` |

## Flavour L

The kit median of flavour L at FF, delays and slews together, is 1.60% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 1.85 | 6.82 | +824.82 | `OAI22xp5_ASAP7_75t_L B2-Y cell_fall 6 0` |
| kit | slew | 7154 | 1.40 | 5.46 | -76.24 | `XNOR2xp5_ASAP7_75t_L A-Y fall_transition 6 0` |
| ngspice | delay | 304 | 0.27 | 1.32 | -4.34 | `FAx1_ASAP7_75t_L/ff/delay/CI-SN@(!A&!B)/fall/between` |
| ngspice | slew | 304 | 0.21 | 0.91 | -2.13 | `OAI22xp5_ASAP7_75t_L/ff/slew/A2-Y@(!A1&!B1&B2)/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 861 | 927 | 2063 | 1533 | 852 | 454 | 464 | `asap7-release_ff_L_delay_kit.png` |
| kit | slew | 1168 | 1766 | 1934 | 517 | 909 | 468 | 392 | `asap7-release_ff_L_slew_kit.png` |
| ngspice | delay | 212 | 43 | 39 | 5 | 5 | 0 | 0 | `asap7-release_ff_L_delay_ngspice.png` |
| ngspice | slew | 233 | 44 | 25 | 2 | 0 | 0 | 0 | `asap7-release_ff_L_slew_ngspice.png` |

## Flavour SL

The kit median of flavour SL at FF, delays and slews together, is 1.57% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 1.86 | 6.75 | +13122.64 | `OAI22xp5_ASAP7_75t_SL B2-Y@(A1&A2&!B1) cell_fall 5 1` |
| kit | slew | 7154 | 1.24 | 7.62 | -82.86 | `XNOR2xp5_ASAP7_75t_SL A-Y fall_transition 6 0` |
| ngspice | delay | 304 | 0.19 | 1.43 | -6.18 | `XNOR2xp5_ASAP7_75t_SL/ff/delay/B-Y@!A/fall/between` |
| ngspice | slew | 304 | 0.20 | 0.74 | -1.69 | `MAJx2_ASAP7_75t_SL/ff/slew/C-Y@(A&!B)/fall/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 826 | 1011 | 1958 | 1365 | 1050 | 457 | 487 | `asap7-release_ff_SL_delay_kit.png` |
| kit | slew | 1313 | 1687 | 1533 | 585 | 771 | 774 | 491 | `asap7-release_ff_SL_slew_kit.png` |
| ngspice | delay | 217 | 37 | 41 | 6 | 2 | 1 | 0 | `asap7-release_ff_SL_delay_ngspice.png` |
| ngspice | slew | 230 | 58 | 16 | 0 | 0 | 0 | 0 | `asap7-release_ff_SL_slew_ngspice.png` |

Made by make histogram-report SET=release CORNER=FF at commit a0394a4 on 2026-12-21, from the last signoff run of set release in the build folder.
