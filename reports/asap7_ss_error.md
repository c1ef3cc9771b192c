# Delay and slew errors of asap7-release at SS

Signoff 1.6c checked `build/lib/ss/ibra_asap7_ss.lib` (SHA-256 7f8e74be9435), giving 42924 table entries beside the kit's and 1812 points beside its own ngspice runs.

The error against the kit is (own − kit) / |kit|, which keeps the kit's negative delays at the slowest slews and lightest loads, and is how signoff takes its kit median. The error against ngspice is zero when the table lies within the range that ngspice gave over the side states, and is otherwise taken to the nearer end of that range. Median and 90th percentile are nearest-rank values of the sorted absolute errors, and the worst keeps its sign. A bin holds the absolute errors from its lower edge up to, but not including, its upper edge. The bar charts of the bins are placed in `build/reports`.

The kit median at SS, every flavour, delay and slew together, is 3.41% by this report's nearest rank, and signoff's figure `kit_median_error_ss_plain_pct` is 3.41%.

## Flavour R

The kit median of flavour R at SS, delays and slews together, is 3.89% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 4.25 | 8.20 | +24.64 | `NAND2xp5_ASAP7_75t_R A-Y cell_fall 6 0` |
| kit | slew | 7154 | 3.69 | 7.29 | -70.29 | `XNOR2xp5_ASAP7_75t_R B-Y rise_transition 6 1` |
| ngspice | delay | 304 | 0.23 | 1.17 | -2.66 | `NAND2xp5_ASAP7_75t_R/ss/delay/A-Y/rise/between` |
| ngspice | slew | 304 | 0.25 | 0.86 | -2.88 | `NAND2xp5_ASAP7_75t_R/ss/slew/A-Y@B/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 400 | 349 | 776 | 722 | 2011 | 2685 | 211 | `asap7-release_ss_R_delay_kit.png` |
| kit | slew | 274 | 242 | 641 | 768 | 2484 | 2473 | 272 | `asap7-release_ss_R_slew_kit.png` |
| ngspice | delay | 240 | 28 | 27 | 9 | 0 | 0 | 0 | `asap7-release_ss_R_delay_ngspice.png` |
| ngspice | slew | 221 | 63 | 15 | 5 | 0 | 0 | 0 | `asap7-release_ss_R_slew_ngspice.png` |

## Flavour L

The kit median of flavour L at SS, delays and slews together, is 3.09% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 3.62 | 7.02 | +63.39 | `NAND2xp5_ASAP7_75t_L A-Y cell_fall 6 0` |
| kit | slew | 7154 | 2.83 | 5.29 | -67.72 | `XNOR2xp5_ASAP7_75t_L B-Y rise_transition 5 0` |
| ngspice | delay | 298 | 0.23 | 1.15 | -4.54 | `FAx1_ASAP7_75t_L/ss/delay/CI-SN@(A&B)/rise` |
| ngspice | slew | 298 | 0.23 | 1.05 | -2.70 | `NAND2xp5_ASAP7_75t_L/ss/slew/A-Y/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 525 | 443 | 840 | 908 | 2016 | 2004 | 418 | `asap7-release_ss_L_delay_kit.png` |
| kit | slew | 490 | 443 | 1053 | 2226 | 1526 | 1145 | 271 | `asap7-release_ss_L_slew_kit.png` |
| ngspice | delay | 220 | 40 | 32 | 4 | 2 | 0 | 0 | `asap7-release_ss_L_delay_ngspice.png` |
| ngspice | slew | 211 | 53 | 30 | 4 | 0 | 0 | 0 | `asap7-release_ss_L_slew_ngspice.png` |

## Flavour SL

The kit median of flavour SL at SS, delays and slews together, is 2.83% over 14308 entries.

| against | kind | count | median % | 90th % | worst % | worst at |
|---|---|---:|---:|---:|---:|---|
| kit | delay | 7154 | 3.38 | 7.38 | +5298.73 | `NAND2xp5_ASAP7_75t_SL A-Y cell_fall 6 1` |
| kit | slew | 7154 | 2.20 | 5.27 | -74.11 | `XNOR2xp5_ASAP7_75t_SL A-Y fall_transition 6 0` |
| ngspice | delay | 304 | 0.23 | 1.03 | -5.42 | `NAND2xp5_ASAP7_75t_SL/ss/delay/A-Y/fall/between` |
| ngspice | slew | 304 | 0.20 | 0.89 | -2.33 | `OAI22xp5_ASAP7_75t_SL/ss/slew/A2-Y@(!A1&!B1&B2)/rise/between` |

| against | kind | 0–0.5 | 0.5–1 | 1–2 | 2–3 | 3–5 | 5–10 | ≥ 10 | plot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| kit | delay | 389 | 389 | 923 | 1437 | 2221 | 1270 | 525 | `asap7-release_ss_SL_delay_kit.png` |
| kit | slew | 557 | 664 | 1438 | 1826 | 1879 | 492 | 298 | `asap7-release_ss_SL_slew_kit.png` |
| ngspice | delay | 233 | 40 | 28 | 2 | 0 | 1 | 0 | `asap7-release_ss_SL_delay_ngspice.png` |
| ngspice | slew | 224 | 56 | 22 | 2 | 0 | 0 | 0 | `asap7-release_ss_SL_slew_ngspice.png` |

Made by make histogram-report SET=release CORNER=SS at commit a0394a4 on 2026-12-21, from the last signoff run of set release in the build folder.
