# Timed paths at FF

OpenSTA times each path on the written library, and ngspice runs the same structural netlist with the kit's transistor netlists, every net seeded from the switch level. Each path is driven by a 20 ps slew, with side pins tied to a rail so that every stage switches. The path delay of OpenSTA must lie within 10% of ngspice's on both edges. Times are arrival times in ps from the input's 50% point.

Made by make path-report at commit 0c9bf9c on 2026-12-23, on build/lib/ff/ibra_asap7_ff_ci.lib of the last make signoff-libs SET=ci.

## Full adder CI to SN

FAx1 is timed from CI to SN at A=1 and B=0, where CI flips CON as well as SN. SN is driven from CON inside the cell, so its delay follows the load on CON, which OpenSTA cannot see when it times SN. With light CON, SN drives 16 INVx1 inputs and CON one, as in a ripple-carry adder. With heavy CON the fanouts are swapped. The path goes on through one INVx1 on SN into 1 fF, and every other inverter output is left open. Loads are the total pin capacitance on each net as OpenSTA reports it, in fF. A FAx1 model that was left out of the library is timed from its withheld file, and its figures are the measured error of a left-out cell, which fails nothing.

| path | flavour | FAx1 model | SN load | CON load | input | ngspice SN | OpenSTA SN | error | ngspice end | OpenSTA end | error | result |
|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---|
| light CON | L | withheld | 11.30 | 0.71 | rising | 74.53 | 132.52 | +77.8% | 84.92 | 143.28 | +68.7% | outside, left out |
| light CON | L | withheld | 11.30 | 0.71 | falling | 54.90 | 131.58 | +139.7% | 78.78 | 150.24 | +90.7% | outside, left out |
| heavy CON | L | withheld | 0.71 | 11.30 | rising | 78.63 | 24.19 | -69.2% | 85.89 | 31.17 | -63.7% | outside, left out |
| heavy CON | L | withheld | 0.71 | 11.30 | falling | 82.94 | 23.22 | -72.0% | 91.51 | 30.91 | -66.2% | outside, left out |

The withheld models, by flavour:

- L from `build/lib/ff/cells/withheld/FAx1_ASAP7_75t_L.lib`, pending as `asap7-release:liberty:FAx1_ASAP7_75t_L/ff/present`

ngspice ran 2 decks in 4.2 s, one thread each.

Result: pass.
