# Setup, hold and pulse width check

The library `build/constraints/ibra_asap7_constraints_tt.lib` was checked at corner TT against fresh ngspice searches at points that its grid never measured, and it fails at 2 of 22 points. A point passes when the library stands within 5% of the fresh value or 2 ps, whichever is larger. A point gives the constrained pin's slew and the clock's, or the clock's alone for a pulse width.

| cell | table | point (ps) | library (ps) | fresh (ps) | error (ps) | allowed (ps) | verdict | trials | ngspice (s) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 30.0 | 39.812 | 39.062 | +0.750 | 2.000 | pass | 19 | 22.1 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 240.0 | 182.896 | 183.610 | -0.714 | 9.180 | pass | 20 | 28.5 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 30.0 | 33.528 | 32.903 | +0.625 | 2.000 | pass | 19 | 17.0 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 240.0 | 159.822 | 159.447 | +0.375 | 7.972 | pass | 20 | 25.5 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 30.0, 30.0 | 9.756 | 9.631 | +0.125 | 2.000 | pass | 8 | 7.5 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 240.0, 240.0 | 9.962 | 9.712 | +0.250 | 2.000 | pass | 8 | 9.3 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 30.0, 30.0 | -2.169 | 0.015 | -2.183 | 2.000 | FAIL | 13 | 14.7 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 240.0, 240.0 | -14.570 | -11.233 | -3.337 | 2.000 | FAIL | 15 | 20.8 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 30.0, 30.0 | -4.695 | -4.695 | +0.000 | 2.000 | pass | 8 | 11.0 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 240.0, 240.0 | -5.075 | -4.825 | -0.250 | 2.000 | pass | 8 | 12.5 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 30.0, 30.0 | 13.974 | 13.974 | +0.000 | 2.000 | pass | 8 | 8.5 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 240.0, 240.0 | 36.513 | 37.763 | -1.250 | 2.000 | pass | 8 | 10.6 |
| DHLx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 30.0 | 32.880 | 32.255 | +0.625 | 2.000 | pass | 19 | 12.9 |
| DHLx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 240.0 | 183.154 | 184.012 | -0.859 | 9.201 | pass | 20 | 18.9 |
| DHLx1_ASAP7_75t_R | D setup_falling rise_constraint | 30.0, 30.0 | -1.716 | -2.091 | +0.375 | 2.000 | pass | 8 | 6.1 |
| DHLx1_ASAP7_75t_R | D setup_falling rise_constraint | 240.0, 240.0 | -13.398 | -14.148 | +0.750 | 2.000 | pass | 8 | 7.3 |
| DHLx1_ASAP7_75t_R | D setup_falling fall_constraint | 30.0, 30.0 | 14.767 | 14.392 | +0.375 | 2.000 | pass | 8 | 4.8 |
| DHLx1_ASAP7_75t_R | D setup_falling fall_constraint | 240.0, 240.0 | 24.927 | 23.927 | +1.000 | 2.000 | pass | 8 | 5.8 |
| DHLx1_ASAP7_75t_R | D hold_falling rise_constraint | 30.0, 30.0 | 5.217 | 5.342 | -0.125 | 2.000 | pass | 8 | 4.1 |
| DHLx1_ASAP7_75t_R | D hold_falling rise_constraint | 240.0, 240.0 | 19.138 | 20.013 | -0.875 | 2.000 | pass | 8 | 5.3 |
| DHLx1_ASAP7_75t_R | D hold_falling fall_constraint | 30.0, 30.0 | -9.875 | -9.750 | -0.125 | 2.000 | pass | 8 | 4.9 |
| DHLx1_ASAP7_75t_R | D hold_falling fall_constraint | 240.0, 240.0 | -14.418 | -14.043 | -0.375 | 2.000 | pass | 8 | 5.9 |

22 points, 2 failed. The searches ran 257 trials in 263.9 s of ngspice, and the check took 135.9 s of wall time.

The worst point is DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint at (240.0, 240.0) ps, where the library stands -3.337 ps from the fresh value with 2.000 ps allowed.

## Pulse widths by data value

A pulse width is the larger of its searches.

| cell | search | fresh (ps) | trials |
|---|---|---:|---:|
| DFFHQNx1_ASAP7_75t_R | high pulse with D=0 at 30.000 ps | 32.200 | 11 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=1 at 30.000 ps | 39.062 | 8 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=0 at 240.000 ps | 180.752 | 10 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=1 at 240.000 ps | 183.610 | 10 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=0 at 30.000 ps | 32.903 | 8 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=1 at 30.000 ps | 30.789 | 11 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=0 at 240.000 ps | 159.447 | 10 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=1 at 240.000 ps | 158.948 | 10 |
| DHLx1_ASAP7_75t_R | high pulse with D=0 at 30.000 ps | 32.255 | 8 |
| DHLx1_ASAP7_75t_R | high pulse with D=1 at 30.000 ps | 29.553 | 11 |
| DHLx1_ASAP7_75t_R | high pulse with D=0 at 240.000 ps | 184.012 | 10 |
| DHLx1_ASAP7_75t_R | high pulse with D=1 at 240.000 ps | 178.575 | 10 |

Made by make constraints CORNER=TT at commit ed587ef on 2026-12-22, 2 workers on 2 cores.
