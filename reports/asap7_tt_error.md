# Delay and slew errors of asap7-release at TT

Signoff 1.6c checked `build/lib/tt/ibra_asap7_tt.lib` (SHA-256 9b1feb378c5b), giving 42924 table entries beside the kit's and 1818 points beside its own ngspice runs.

The error against the kit is (own − kit) / |kit|, which keeps the kit's negative delays at the slowest slews and lightest loads, and is how signoff takes its kit median. The error against ngspice is zero when the table lies within the range that ngspice gave over the side states, and is otherwise taken to the nearer end of that range. Median and 90th percentile are nearest-rank values of the sorted absolute errors, and the worst keeps its sign. A bin holds the absolute errors from its lower edge up to, but not including, its upper edge. The bar charts of the bins are placed in `build/reports`.

The kit median at TT, every flavour, delay and slew together, is 2.26% by this report's nearest rank, and signoff's figure `kit_median_error_tt_plain_pct` is 2.26%.

## Flavour R

The kit median of flavour R at TT, delays and slews together, is 2.66% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 2.85 | 5.76 | +30.56 | `NAND2xp5_ASAP7_75t_R A-Y cell_fall 6 0` |
| kit | slew | 7154 | 2.33 | 6.01 | -72.02 | `XNOR2xp5_ASAP7_75t_R B-Y rise_transition 6 0` |
| ngspice | delay | 301 | 0.26 | 1.57 | -5.80 | `FAx1_ASAP7_75t_R/tt/delay/CI-SN@(A&B)/rise/between` |
| ngspice | slew | 301 | 0.24 | 1.02 | -2.80 | `NAND2xp5_ASAP7_75t_R/tt/slew/A-Y/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 579 | 513 | 1199 | 1542 | 2061 | 950 | 310 | `asap7-release_tt_R_delay_kit.png` |
| kit | slew | 466 | 463 | 1292 | 1879 | 2164 | 509 | 381 | `asap7-release_tt_R_slew_kit.png` |
| ngspice | delay | 219 | 34 | 30 | 13 | 4 | 1 | 0 | `asap7-release_tt_R_delay_ngspice.png` |
| ngspice | slew | 208 | 62 | 22 | 9 | 0 | 0 | 0 | `asap7-release_tt_R_slew_ngspice.png` |

## Flavour L

The kit median of flavour L at TT, delays and slews together, is 2.13% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 2.42 | 6.92 | +224.27 | `NAND2xp5_ASAP7_75t_L A-Y cell_fall 6 0` |
| kit | slew | 7154 | 1.75 | 4.68 | -70.10 | `XNOR2xp5_ASAP7_75t_L A-Y fall_transition 6 0` |
| ngspice | delay | 304 | 0.26 | 1.55 | -3.28 | `FAx1_ASAP7_75t_L/tt/delay/A-SN@(!B&!CI)/rise` |
| ngspice | slew | 304 | 0.25 | 1.06 | -2.79 | `NAND2xp5_ASAP7_75t_L/tt/slew/B-Y@A/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 781 | 617 | 1517 | 1288 | 2009 | 473 | 469 | `asap7-release_tt_L_delay_kit.png` |
| kit | slew | 790 | 740 | 2342 | 1470 | 1181 | 262 | 369 | `asap7-release_tt_L_slew_kit.png` |
| ngspice | delay | 221 | 34 | 34 | 14 | 1 | 0 | 0 | `asap7-release_tt_L_delay_ngspice.png` |
| ngspice | slew | 207 | 63 | 27 | 7 | 0 | 0 | 0 | `asap7-release_tt_L_slew_ngspice.png` |

## Flavour SL

The kit median of flavour SL at TT, delays and slews together, is 1.99% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 2.43 | 7.18 | +6525.30 | `XNOR2xp5_ASAP7_75t_SL A-Y@!B cell_fall 6 0` |
| kit | slew | 7154 | 1.58 | 6.30 | -78.54 | `XNOR2xp5_ASAP7_75t_SL A-Y fall_transition 6 0` |
| ngspice | delay | 304 | 0.23 | 1.38 | -6.61 | `NAND2xp5_ASAP7_75t_SL/tt/delay/A-Y@B/fall/between` |
| ngspice | slew | 304 | 0.24 | 0.86 | -2.11 | `AOI211xp5_ASAP7_75t_SL/tt/slew/B-Y@(!A1&A2&!C)/fall/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 597 | 680 | 1670 | 1589 | 1617 | 493 | 508 | `asap7-release_tt_SL_delay_kit.png` |
| kit | slew | 855 | 1109 | 2259 | 1215 | 722 | 581 | 413 | `asap7-release_tt_SL_slew_kit.png` |
| ngspice | delay | 220 | 40 | 32 | 7 | 4 | 1 | 0 | `asap7-release_tt_SL_delay_ngspice.png` |
| ngspice | slew | 230 | 56 | 17 | 1 | 0 | 0 | 0 | `asap7-release_tt_SL_slew_ngspice.png` |

Made by make histogram-report SET=release CORNER=TT at commit a0394a4 on 2026-12-21, from the last signoff run of set release in the build folder.
