# Timed paths at SS

OpenSTA times each path on the written library, and ngspice runs the same structural netlist with the kit's transistor netlists, every net seeded from the switch level. Each path is driven by a 20 ps slew, with side pins tied to a rail so that every stage switches. The path delay of OpenSTA must lie within 10% of ngspice's on both edges. Times are arrival times in ps from the input's 50% point.

Made by make path-report at commit 0c9bf9c on 2026-12-23, on build/lib/ss/ibra_asap7_ss_ci.lib of the last make signoff-libs SET=ci.

## Full adder CI to SN

FAx1 is timed from CI to SN at A=1 and B=0, where CI flips CON as well as SN. SN is driven from CON inside the cell, so its delay follows the load on CON, which OpenSTA cannot see when it times SN. With light CON, SN drives 16 INVx1 inputs and CON one, as in a ripple-carry adder. With heavy CON the fanouts are swapped. The path goes on through one INVx1 on SN into 1 fF, and every other inverter output is left open. Loads are the total pin capacitance on each net as OpenSTA reports it, in fF. A FAx1 model that was left out of the library is timed from its withheld file, and its figures are the measured error of a left-out cell, which fails nothing.

| path | flavour | FAx1 model | SN load | CON load | input | ngspice SN | OpenSTA SN | error | ngspice end | OpenSTA end | error | result |
|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---|
| light CON | L | withheld | 9.50 | 0.59 | rising | 120.89 | 234.02 | +93.6% | 167.54 | 267.62 | +59.7% | outside, left out |
| light CON | L | withheld | 9.50 | 0.59 | falling | 95.10 | 249.09 | +161.9% | 140.36 | 283.74 | +102.1% | outside, left out |
| heavy CON | L | withheld | 0.59 | 9.50 | rising | 129.66 | 40.76 | -68.6% | 146.14 | 56.48 | -61.4% | outside, left out |
| heavy CON | L | withheld | 0.59 | 9.50 | falling | 161.60 | 41.65 | -74.2% | 180.68 | 56.92 | -68.5% | outside, left out |

The withheld models, by flavour:

- L from `build/lib/ss/cells/withheld/FAx1_ASAP7_75t_L.lib`, pending as `asap7-release:liberty:FAx1_ASAP7_75t_L/ss/present`

ngspice ran 2 decks in 5.1 s, one thread each.

Result: pass.
