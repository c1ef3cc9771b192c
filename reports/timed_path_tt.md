# Timed paths at TT

OpenSTA times each path on the written library, and ngspice runs the same structural netlist with the kit's transistor netlists, every net seeded from the switch level. Each path is driven by a 20 ps slew, with side pins tied to a rail so that every stage switches. The path delay of OpenSTA must lie within 10% of ngspice's on both edges. Times are arrival times in ps from the input's 50% point.

Made by make path-report at commit 0c9bf9c on 2026-12-23, on build/lib/tt/ibra_asap7_tt.lib of the last make signoff-libs SET=ci.

## Chain

The chain BUFx8, NAND2xp5, AOI211xp5, XNOR2xp5, MAJx2, INVx1 in flavour R ends in 2.88 fF. The kit's own library is timed beside the written one as a figure.

### Input rising

| stage | ngspice | written library | error | kit library | error |
|---|---:|---:|---:|---:|---:|
| BUFx8 u1/Y | 22.93 | 24.61 | +7.3% | 24.45 | +6.6% |
| NAND2xp5 u2/Y | 30.74 | 33.26 | +8.2% | 32.86 | +6.9% |
| AOI211xp5 u3/Y | 51.95 | 55.46 | +6.8% | 55.37 | +6.6% |
| XNOR2xp5 u4/Y | 75.24 | 79.38 | +5.5% | 78.24 | +4.0% |
| MAJx2 u5/Y | 96.66 | 104.27 | +7.9% | 103.23 | +6.8% |
| INVx1 u6/Y | 111.76 | 119.17 | +6.6% | 117.85 | +5.5% |

### Input falling

| stage | ngspice | written library | error | kit library | error |
|---|---:|---:|---:|---:|---:|
| BUFx8 u1/Y | 25.51 | 27.16 | +6.5% | 27.15 | +6.4% |
| NAND2xp5 u2/Y | 34.50 | 36.82 | +6.7% | 37.06 | +7.4% |
| AOI211xp5 u3/Y | 51.71 | 54.67 | +5.7% | 54.82 | +6.0% |
| XNOR2xp5 u4/Y | 77.91 | 81.09 | +4.1% | 81.45 | +4.5% |
| MAJx2 u5/Y | 104.56 | 109.15 | +4.4% | 109.50 | +4.7% |
| INVx1 u6/Y | 121.66 | 126.27 | +3.8% | 126.65 | +4.1% |

The chain's path delay is within the bound on both edges.

## Full adder CI to SN

FAx1 is timed from CI to SN at A=1 and B=0, where CI flips CON as well as SN. SN is driven from CON inside the cell, so its delay follows the load on CON, which OpenSTA cannot see when it times SN. With light CON, SN drives 16 INVx1 inputs and CON one, as in a ripple-carry adder. With heavy CON the fanouts are swapped. The path goes on through one INVx1 on SN into 1 fF, and every other inverter output is left open. Loads are the total pin capacitance on each net as OpenSTA reports it, in fF. A FAx1 model that was left out of the library is timed from its withheld file, and its figures are the measured error of a left-out cell, which fails nothing.

| path | flavour | FAx1 model | SN load | CON load | input | ngspice SN | OpenSTA SN | error | ngspice end | OpenSTA end | error | result |
|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---|
| light CON | L | withheld | 10.21 | 0.64 | rising | 91.63 | 168.57 | +84.0% | 114.10 | 186.86 | +63.8% | outside, left out |
| light CON | L | withheld | 10.21 | 0.64 | falling | 67.93 | 171.90 | +153.1% | 101.19 | 197.53 | +95.2% | outside, left out |
| heavy CON | L | withheld | 0.64 | 10.21 | rising | 96.95 | 30.25 | -68.8% | 107.52 | 40.30 | -62.5% | outside, left out |
| heavy CON | L | withheld | 0.64 | 10.21 | falling | 109.89 | 29.70 | -73.0% | 122.24 | 40.25 | -67.1% | outside, left out |
| light CON | R | withheld | 9.84 | 0.62 | rising | 95.88 | 208.97 | +117.9% | 150.12 | 245.73 | +63.7% | outside, left out |
| light CON | R | withheld | 9.84 | 0.62 | falling | 81.67 | 219.09 | +168.3% | 128.30 | 254.90 | +98.7% | outside, left out |
| heavy CON | R | withheld | 0.62 | 9.84 | rising | 118.64 | 37.65 | -68.3% | 133.46 | 51.89 | -61.1% | outside, left out |
| heavy CON | R | withheld | 0.62 | 9.84 | falling | 140.68 | 37.73 | -73.2% | 156.98 | 51.25 | -67.4% | outside, left out |
| light CON | SL | withheld | 10.58 | 0.66 | rising | 84.32 | 144.61 | +71.5% | 93.20 | 154.56 | +65.8% | outside, left out |
| light CON | SL | withheld | 10.58 | 0.66 | falling | 60.51 | 144.64 | +139.0% | 86.12 | 165.76 | +92.5% | outside, left out |
| heavy CON | SL | withheld | 0.66 | 10.58 | rising | 85.83 | 25.66 | -70.1% | 93.91 | 33.35 | -64.5% | outside, left out |
| heavy CON | SL | withheld | 0.66 | 10.58 | falling | 92.23 | 25.03 | -72.9% | 102.52 | 33.79 | -67.0% | outside, left out |

The withheld models, by flavour:

- L from `build/lib/tt/cells/withheld/FAx1_ASAP7_75t_L.lib`, pending as `asap7-release:liberty:FAx1_ASAP7_75t_L/tt/present`
- R from `build/lib/tt/cells/withheld/FAx1_ASAP7_75t_R.lib`, pending as `asap7-release:liberty:FAx1_ASAP7_75t_R/tt/present`
- SL from `build/lib/tt/cells/withheld/FAx1_ASAP7_75t_SL.lib`, pending as `asap7-release:liberty:FAx1_ASAP7_75t_SL/tt/present`

ngspice ran 7 decks in 13.1 s, one thread each.

Result: pass.
