# Setup, hold and pulse width check

The library `build/constraints/ibra_asap7_constraints_tt.lib` was checked at corner TT against fresh ngspice searches at points that its grid never measured, and it passes. A point passes when the library stands within 5% of the fresh value or 2 ps, whichever is larger. A point gives the constrained pin's slew and the clock's, or the clock's alone for a pulse width.

| cell | table | point (ps) | library (ps) | fresh (ps) | error (ps) | allowed (ps) | verdict | trials | ngspice (s) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 30.0 | 39.750 | 39.125 | +0.625 | 2.000 | pass | 19 | 23.6 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 240.0 | 182.895 | 183.609 | -0.714 | 9.180 | pass | 20 | 30.1 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 30.0 | 33.444 | 32.944 | +0.500 | 2.000 | pass | 19 | 19.0 |
| DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 240.0 | 159.744 | 159.494 | +0.250 | 7.975 | pass | 20 | 26.4 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 30.0, 30.0 | 9.808 | 9.683 | +0.125 | 2.000 | pass | 8 | 9.7 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 240.0, 240.0 | 10.066 | 9.691 | +0.375 | 2.000 | pass | 8 | 8.9 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 30.0, 30.0 | 0.252 | 0.002 | +0.250 | 2.000 | pass | 8 | 7.4 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 240.0, 240.0 | -10.550 | -11.175 | +0.625 | 2.000 | pass | 8 | 9.4 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 30.0, 30.0 | -4.707 | -4.707 | +0.000 | 2.000 | pass | 8 | 8.0 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 240.0, 240.0 | -5.053 | -4.803 | -0.250 | 2.000 | pass | 8 | 9.8 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 30.0, 30.0 | 13.993 | 13.993 | +0.000 | 2.000 | pass | 8 | 7.4 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 240.0, 240.0 | 36.514 | 37.764 | -1.250 | 2.000 | pass | 8 | 9.3 |
| DHLx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 30.0 | 32.859 | 32.234 | +0.625 | 2.000 | pass | 19 | 11.8 |
| DHLx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 240.0 | 183.153 | 184.011 | -0.859 | 9.201 | pass | 20 | 20.5 |
| DHLx1_ASAP7_75t_R | D setup_falling rise_constraint | 30.0, 30.0 | -1.672 | -2.047 | +0.375 | 2.000 | pass | 8 | 6.3 |
| DHLx1_ASAP7_75t_R | D setup_falling rise_constraint | 240.0, 240.0 | -13.398 | -14.148 | +0.750 | 2.000 | pass | 8 | 6.3 |
| DHLx1_ASAP7_75t_R | D setup_falling fall_constraint | 30.0, 30.0 | 14.767 | 14.392 | +0.375 | 2.000 | pass | 8 | 5.3 |
| DHLx1_ASAP7_75t_R | D setup_falling fall_constraint | 240.0, 240.0 | 24.927 | 23.927 | +1.000 | 2.000 | pass | 8 | 9.8 |
| DHLx1_ASAP7_75t_R | D hold_falling rise_constraint | 30.0, 30.0 | 5.169 | 5.419 | -0.250 | 2.000 | pass | 8 | 4.0 |
| DHLx1_ASAP7_75t_R | D hold_falling rise_constraint | 240.0, 240.0 | 19.115 | 19.990 | -0.875 | 2.000 | pass | 8 | 5.4 |
| DHLx1_ASAP7_75t_R | D hold_falling fall_constraint | 30.0, 30.0 | -9.875 | -9.750 | -0.125 | 2.000 | pass | 8 | 6.5 |
| DHLx1_ASAP7_75t_R | D hold_falling fall_constraint | 240.0, 240.0 | -14.418 | -14.043 | -0.375 | 2.000 | pass | 8 | 6.3 |

22 points, 0 failed. The searches ran 245 trials in 251.2 s of ngspice, and the check took 127.2 s of wall time.

The worst point is DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint at (240.0, 240.0) ps, where the library stands -1.250 ps from the fresh value with 2.000 ps allowed.

## Pulse widths by data value

A pulse width is the larger of its searches.

| cell | search | fresh (ps) | trials |
|---|---|---:|---:|
| DFFHQNx1_ASAP7_75t_R | high pulse with D=0 at 30.000 ps | 32.294 | 11 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=1 at 30.000 ps | 39.125 | 8 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=0 at 240.000 ps | 180.752 | 10 |
| DFFHQNx1_ASAP7_75t_R | high pulse with D=1 at 240.000 ps | 183.609 | 10 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=0 at 30.000 ps | 32.944 | 8 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=1 at 30.000 ps | 30.707 | 11 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=0 at 240.000 ps | 159.494 | 10 |
| DFFHQNx1_ASAP7_75t_R | low pulse with D=1 at 240.000 ps | 158.995 | 10 |
| DHLx1_ASAP7_75t_R | high pulse with D=0 at 30.000 ps | 32.234 | 8 |
| DHLx1_ASAP7_75t_R | high pulse with D=1 at 30.000 ps | 29.533 | 11 |
| DHLx1_ASAP7_75t_R | high pulse with D=0 at 240.000 ps | 184.011 | 10 |
| DHLx1_ASAP7_75t_R | high pulse with D=1 at 240.000 ps | 178.574 | 10 |

Made by make constraints CORNER=TT at commit 371a43b on 2026-12-22, 2 workers on 2 cores.
