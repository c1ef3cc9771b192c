# Step study

## Run

`make step-study` (`scripts/step_study.sh`) ran the binary of commit 1c72f24 on 2026-12-21 from
01:43 to 02:33 UTC, on this 8-core machine under `taskset -c 2-7`, with six workers. Each rule
characterised the nine cells of `cells/ci.txt` in flavour R at TT from an empty cache, and
`ibra compare` compared every entry of its libraries (delay and transition tables, pin capacitance
and leakage) with the reference libraries of `make bench` at 1c72f24 (`reports/char_cost.md`).
The reference itself was run again at a quarter of its step on INVx1_R and NAND2xp5_R.

A rule `METHOD/N` takes as its largest time step the fastest output transition that the
neighbouring grid point measured, over N. With `+ramp` the input ramp counts as an edge as well.
The reference takes a twentieth of the input ramp, held between 0.05 and 1 ps, for the whole
transient, and the first point of each sweep takes it under every rule. A point that trap stops
with "timestep too small" runs again at the reference step (the reruns column). Any other failure
fails the cell.

| rule | time points | CPU s | reruns | entries | outside 0.5% or 0.2 ps | worst relative deviation | failed cells |
|---|---:|---:|---:|---:|---:|---|---|
| reference (`make bench`) | 3,530,712 | 1,892.5 | | | | | none |
| trap/20 | 976,035 | 586.0 | 15 | 14,418 | 2 | 0.943%, FAx1 SN default B arc, `fall_transition` at 80 ps and 46.08 fF | none |
| trap/14 | 641,912 without AOI211xp5 | 452.9 | 30 | 12,041 | 16 | 0.997%, same entry | AOI211xp5: singular matrix at C with A1=0 A2=1 B=0, 10 ps, 11.52 fF |
| trap/10 | 651,925 | 423.3 | 54 | 14,418 | 337 | 1.106%, OAI22xp5 A1 with A2=0 B1=0 B2=1, `fall_transition` at 320 ps and 0.72 fF | none |
| gear/20 | 968,469 | 529.8 | 13 | 14,418 | 310 | 0.987%, XNOR2xp5 A with B=0, `cell_fall` at 5 ps and 5.76 fF | none |
| gear/40 | 1,781,662 | 898.4 | 4 | 14,418 | 2 | 0.933%, FAx1 SN default B arc, `fall_transition` at 80 ps and 46.08 fF | none |
| trap/20+ramp | 2,439,257 | 1,366.7 | 0 | 14,418 | 0 | 0.698%, INVx1, `fall_transition` at 20 ps and 0.72 fF (0.07 ps) | none |
| reference/4 on INVx1_R and NAND2xp5_R | 593,177 | 70.9 | 0 | 994 | 0 | 0.788%, INVx1, `fall_transition` at 20 ps and 0.72 fF (0.07 ps) | none |

## Choice

trap/20 is the default (`ibra char --step trap/20`). It is the cheapest rule that converges on
every cell and keeps every conditional entry within 0.5% or 0.2 ps of the reference. Its two
entries outside are on FAx1's SN default B arc. A default arc takes delay and transition from its
slowest side state, and there the states A=0 CI=1 and A=1 CI=0 differ in delay by 0.01%, so the
slowest state changes between runs and the transition comes from the other state. gear/40 shows the
same two entries. trap/14 and trap/10 save a further third of the points, but trap/14 stops with a
singular matrix on AOI211xp5_R, which no rerun covers. trap/10 moves 337 entries past the limit,
mostly transitions at the two slowest slews, and gear/20 moves 310, mostly delays at the three
fastest slews. Counting
the input ramp as an edge costs 2.5 times the points of trap/20 for no entry that trap/20 gets
wrong.

The reference at a quarter of its step moved no entry of INVx1_R and NAND2xp5_R past the limit,
and its largest move, 0.07 ps on a 9.5 ps transition, is the same entry that trap/20 moves most in
those cells, so the reference has converged to about that figure.
