# Timed path at TT

The chain BUFx8, NAND2xp5, AOI211xp5, XNOR2xp5, MAJx2, FAx1, INVx1 in flavour R is driven by a 20 ps slew and ends in 2.88 fF; side pins are tied to a rail and FAx1's SN carries the same load as CON. OpenSTA times it on the written library and on the kit's, and ngspice runs it with the kit's netlists. The path delay of the written library must lie within 10% of ngspice's on both edges. Times are arrival times at each stage's output in ps, from the input's 50% point.

Made by make path-report at commit f1a6bd2 on 2026-12-21, on the library of the last make lib.

## Input rising

| stage | ngspice | written library | error | kit library | error |
|---|---:|---:|---:|---:|---:|
| BUFx8 u1/Y | 22.93 | 24.61 | +7.3% | 24.45 | +6.6% |
| NAND2xp5 u2/Y | 30.74 | 33.26 | +8.2% | 32.86 | +6.9% |
| AOI211xp5 u3/Y | 51.95 | 55.46 | +6.8% | 55.37 | +6.6% |
| XNOR2xp5 u4/Y | 75.24 | 79.38 | +5.5% | 78.24 | +4.0% |
| MAJx2 u5/Y | 100.28 | 107.28 | +7.0% | 106.45 | +6.2% |
| FAx1 u6/CON | 116.15 | 123.94 | +6.7% | 122.69 | +5.6% |
| INVx1 u7/Y | 138.42 | 145.15 | +4.9% | 144.64 | +4.5% |

## Input falling

| stage | ngspice | written library | error | kit library | error |
|---|---:|---:|---:|---:|---:|
| BUFx8 u1/Y | 25.51 | 27.16 | +6.5% | 27.15 | +6.4% |
| NAND2xp5 u2/Y | 34.50 | 36.82 | +6.7% | 37.06 | +7.4% |
| AOI211xp5 u3/Y | 51.71 | 54.67 | +5.7% | 54.82 | +6.0% |
| XNOR2xp5 u4/Y | 77.91 | 81.09 | +4.1% | 81.45 | +4.5% |
| MAJx2 u5/Y | 108.38 | 111.88 | +3.2% | 112.48 | +3.8% |
| FAx1 u6/CON | 127.99 | 132.47 | +3.5% | 133.77 | +4.5% |
| INVx1 u7/Y | 149.93 | 154.53 | +3.1% | 156.15 | +4.2% |

Result: pass.
