# ibra

ibra (Inferred Boolean and Related Arcs) reads an ASAP7 cell's transistor netlist and works out the
cell's function and timing arcs from the transistors alone. It then measures each arc and each
leakage state in ngspice through libngspice, and writes NLDM Liberty that OpenSTA and Yosys read.
No arc list is written by hand: every `related_pin`, `timing_sense` and `when` comes from the
switch-level model of the netlist, and every number in a written library comes from this project's
own ngspice runs.

## Set-up

You need Rust (cargo), ngspice 45 with libngspice and its `pkg-config` file, the ASAP7 kit under
`$PDK_ROOT/asap7`, OpenROAD-flow-scripts under `$FLOW_HOME` (for the shipped Liberty headers and
grids, and the LEF), OpenSTA (`sta`), Yosys, and the sign-off command `signoff`.

`signoff` is the project's sign-off tool. It reads the written Liberty, simulates the cells again in
ngspice and compares. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed stands on `signoff/pending`.

The two commands are:

    make lib     # characterise the cell list and merge it into build/lib/tt/ibra_asap7_tt.lib
                 # (CORNERS=TT,SS,FF writes build/lib/<corner>/ibra_asap7_<corner>.lib for each)
    make test    # unit tests, lint of every ASAP7 cell, check function and arcs of the delivery list,
                 # the delivery list at TT and CI's sample at SS and FF, check leakage at each corner,
                 # the timed paths at each corner, Yosys mapping, OpenSTA reading, the Liberty sample,
                 # signoff run of the sample at three corners with its faults, error histograms, the
                 # pending list

`signoff run` also plants the three faults of `signoff/asap7.toml` in copies of the project, and
each must fail its check: OAI22xp5_R with the gates of M0 and M2 swapped must fail
`ibra check function`, a `when` writer that drops a side input must fail `ibra check leakage`, and
XNOR2xp5 written as positive unate must fail signoff's liberty check.

`.ci/run` installs the system packages it needs and calls `make test`. Each stage prints its wall
time. `make test` fails when `signoff run` ends `SIGNOFF FAIL`, when a timed path through the
library's own models misses its bound, and when `signoff/pending` holds a row under `arcs` or
`reference`, or a project miss of an accuracy figure, because those may never stand open.

`cells/ci.txt` is the delivery list: the seven cells of the specification with INVx1 and NAND2xp5,
which ABC needs to map any design. `make lib` builds it in R, L and SL, 27 cells in all, and writes
24 of them, because FAx1 is withheld (see Method). `CELLS`, `FLAVOURS` and `CORNERS` select others,
for example `make lib CELLS=cells/slice.txt FLAVOURS=R` for the first slice's BUFx8, AOI211xp5 and
TIEHIx1.

## Corners and sign-off sets

The kit ships TT (0.7 V, 25 C), SS (0.63 V, 100 C) and FF (0.77 V, 0 C), each with its own model
file and Liberty. `ibra char --corner TT,SS,FF` runs every corner of a cell in one worker. Its
libngspice session loads the OSDI file once, and each corner's model file is read once and placed
in every deck that includes it. Supply, temperature, thresholds, units and each cell's grid come
from the shipped header of that corner. The first point of each sweep starts from the same window
at every corner and is lengthened until the edge settles, and every later window is predicted from
the corner's own neighbouring point. The FF header names its operating conditions `FF_0.77_0`,
which the writer quotes because the dots are not part of a plain Liberty identifier.

signoff judges every cell of a configuration at every corner, so `signoff/asap7.toml` takes a set
by `-D set=NAME` and names the run `asap7-NAME`:

| set | cells | made by | run by |
|---|---|---|---|
| `ci` | `cells/ci_sample.txt`: each cell of the delivery list once, its flavour turning R, L, SL, with DFFHQNx1_R and DHLx1_R (`cells/ci_seq_sample.txt`), at TT, SS and FF; FAx1_L is characterised and withheld, so the set does not list it | `make signoff-libs SET=ci`, which also builds the whole list at TT for the other stages | `make test` on every landing |
| `release` | the whole delivery list in R, L and SL at TT, SS and FF | `make signoff-libs SET=release` | `make release` |
| `sweep-K` | part K of the kit sweep (`cells/sweep_parts.txt`) in R at TT, SS and FF, with XNOR2xp5_SL from the sample | `make signoff-libs SET=sweep-K` | `make sweep PART=K FLAVOURS=R` |
| `seq` | the sequential list (`cells/seq.txt`) in R, L and SL at TT, SS and FF, with XNOR2xp5_SL from the sample | `make signoff-libs SET=seq` | `make seq`, which writes `reports/seq_run.md` |

Every set includes `signoff/asap7.limits.toml` and fails on the same limits. CI carries the sample
rather than the whole list because the whole list at three corners does not fit CI's time on two
cores (`reports/ci_budget.md`). `make release` builds the whole list at three corners, runs
`signoff run --release`, which passes only when nothing stands open, and writes
`reports/release_run.md` with each cell's verdict, worst arcs item and kit median per flavour and
corner, whatever the verdict.

## The kit sweep

`cells/kit_combinational.txt` lists every combinational cell of the kit by base name. It is
generated by `make kit-cells` (`scripts/kit_combinational.sh`) and must not be edited by hand. A
cell is listed when `ibra discover` reads it as combinational in R, L and SL and the shipped TT
Liberty of each flavour holds it, because the cell's grid comes from that Liberty. Every other cell
stays in the file as a comment with its reason: 169 cells are listed, 33 sequential cells are
commented with the group and clock that discover infers, and the 6 DECAP cells are commented as
absent from the shipped Liberty. A garbled netlist line stops the script with exit status 2 and discover's line naming the
file and line, and a missing netlist or Liberty file also stops it.

The sweep is signed off in parts, so that each part ends with its verdict at all three corners
within one session. `ibra parts` takes the list in its order and starts a new part where the next
cell would take the part past 60,000 transients planned at TT, SS and FF (`PART_LIMIT` in
`src/char/parts.rs`). A cell past that count on its own is a part by itself. The same `make
kit-cells` writes the parts to `cells/sweep_parts.txt` (17 parts of R, 900,228 transients) and each
part's sign-off set to `signoff/sets/sweep-K.toml` (`scripts/sweep_set.sh`). Every set also holds
XNOR2xp5_SL from CI's sample, because the planted fault `xnor2_positive_unate` must find that cell
in every set it runs on.

    make kit-cells                  # the kit list, the parts and their sets
    make sweep PART=K FLAVOURS=R    # part K at TT, SS and FF, signoff, reports/sweep/r-part-K.md
    make sweep-report               # reports/kit_sweep.md from the part reports
    make split-study                # AOI333xp33_R at TT as one job and split, build/reports/split_study.md

A part is one run of `ibra char` at three corners. It writes the per-cell libraries under
`build/sweep/r/part-K/<corner>/cells/`, a merged library for each corner beside them, and
`run.json`, the record of every job's wall and processor time and counts, of every cell and
corner's outcome, of the commit and of the characteriser hash. The characteriser hash is a digest
of the code and decks that decide a library's numbers and of libngspice itself
(`characteriser_hash` in `src/char/mod.rs`). The record is rewritten as each job ends, so a run that
is stopped leaves the jobs that had ended, marked as stopped. The next run of that part keeps it
beside its own as `stopped-<time>.json` and takes every grid point the stopped run stored from the
cache. A worker that a signal stops is recorded as failed with the signal named, because it wrote
no error of its own. Stop a run only between parts.

Each part keeps its own result cache in `build/sweep/r/part-K/cache`, apart from the `build/cache`
of CI's libraries. signoff copies the whole build folder for each planted fault, and it gave 496 s
for the faults of part 4, with the first four parts' grid points in one cache (942 MB in 233,936
files).
Part 6, the first with a cache of its own, gave 176 s. Move the cache of a part that has been
signed off out of `build/` to keep those copies small, and move it back before that part runs again.

`make sweep` then builds what CI's set builds for the faults, the Liberty sample and the cut
netlists, runs `signoff run` on `asap7-sweep-K`, and writes the part report whatever the verdict.
The report gives the run's commit and characteriser hash, signoff's verdict and counts per check,
the kit median per corner, the worst between-points item per corner, the cells left out with their
cause, and the run's core-hours, wall time and longest job. `reports/kit_sweep.md` joins only the
part reports of one characteriser hash, `SWEEP_HASH` in the Makefile, and names any other. Every
part runs under the hash of commit 4d8285c, in a second checkout held at that commit, because the
sequential cells' decks and fixture changed the characteriser after it. The binary of a later
commit has a hash of its own, which joins no part. A part
that has not run stands on `signoff/pending` as `ibra:build:sweep_r_part_K`. A cell that fails and
stands there as `asap7-sweep-K:liberty:CELL/CORNER/present`, with its measured error, is left out
of the library, and any other failure fails the run. The sweep is a review and release run, not a
landing gate, so CI keeps its sample.

The cost of a part depends on its cells. The table gives the cheapest and the costliest part run so
far, each on 7 workers of 8 cores (`reports/sweep/r-part-1.md` and `reports/sweep/r-part-5.md`).

| part | cells | transients | core-hours | CPU s a transient | wall minutes | signoff minutes |
|---|---|---:|---:|---:|---:|---:|
| 1 | 24 small cells | 54,258 | 1.64 | 0.11 | 18 | about 5 |
| 5 | AO333x2 alone | 64,827 | 3.06 | 0.17 | 29 | about 11 |

Scaled from part 5, a part of 60,000 transients of the largest cells takes about 21 minutes on 8
cores and 85 minutes on 2, before its sign-off. signoff gave 145 s for the faults of part 1 and
611 s for those of part 5, which ran with the grid points of five parts in one cache.

## Commands

| command | what it does |
|---|---|
| `ibra lint CELL \| FILE.sp [--cell NAME] [--kit asap7\|sky130] [--models FILE...]` | reports source loops, undriven gates, wrong element letters and tie outputs wired to a rail |
| `ibra discover CELL [--netlist FILE.sp] [--json]` | prints the function, every arc with its `when`, and the default arcs; for a cell that stores a bit, its `ff`, `latch` or clock gate `statetable` and the storage nets behind it |
| `ibra char --cells LIST --flavours R,L,SL --corner TT,SS,FF [--out DIR] [--jobs N] [--cache DIR] [--step RULE] [--pending FILE] [--split N] [--record FILE] [--commit TEXT] [--constraints]` | writes `build/lib/<corner>/cells/<CELL>.lib` per cell, flavour and corner (`{corner}` in `--out` stands for the corner); a cell over N transients a job (2,500) is split by toggle, and a flip-flop or latch is one job, with its setup, hold and pulse width under `--constraints` |
| `ibra parts --cells LIST [--flavours R] [--corner TT,SS,FF] [--limit 60000]` | groups the list in its order into the kit sweep's parts and prints the parts file |
| `ibra compare REFERENCE.lib CANDIDATE.lib [--relative 0.005] [--picoseconds 0.2]` | compares two libraries entry by entry and lists the entries outside the tolerance |
| `ibra check function [CELL...] [--cells LIST --flavours R,L,SL] [--corner TT] [--netlist FILE.sp] [--liberty FILE...] [--report FILE]` | compares each output's function with the shipped Liberty's, vector by vector, and a sequential cell's model with the shipped one, state by state |
| `ibra check arcs [CELL...] [--cells LIST --flavours R,L,SL] [--corner TT] [--jobs N] [--report FILE]` | simulates every single-input toggle and compares arcs, senses and non-arcs with the netlist's; for a storing cell, every edge from every state of its machine |
| `ibra check leakage LIB [--corner TT] [--netlist FILE.sp] [--work DIR]` | runs every leakage state of a written library again with `ngspice -b` and compares |
| `ibra check constraints LIB [--corner TT] [--work DIR] [--jobs N] [--report FILE --run TEXT]` | searches setup, hold and pulse width afresh with `ngspice -b` at points the library never measured and compares within 5% or 2 ps |
| `ibra check path LIB [--corner TT] [--work DIR] [--withheld DIR] [--pending FILE] [--report FILE --run TEXT]` | times a chain of cells (at TT) and FAx1 CI to SN with unequal loads on SN and CON (in every flavour of the library) with OpenSTA on the library, runs the same netlists in ngspice, and requires the path delays to agree within 10% |
| `ibra report histogram [--signoff DIR] [--corner TT] --out FILE [--plots DIR]` | writes delay and slew error statistics and the kit median per flavour from signoff's last run |
| `ibra report release [--signoff DIR] --out FILE` | writes each cell's verdict, worst arcs item and kit median per flavour and corner from a release run |
| `ibra report sweep RECORD... [--before RECORD --after RECORD] [--signoff DIR] --out FILE` | writes cells written and left out, core-hours and longest job of each run, and one job against split jobs (`make split-study`) |
| `ibra report sweep-part --parts FILE --part K --record RECORD --signoff DIR --out FILE` | writes a sweep part's report: its run, signoff's verdict and checks, kit medians, worst between-points items and cells left out |
| `ibra report sweep-summary REPORT... --parts FILE --out FILE [--hash H]` | joins the part reports of one characteriser hash (by default the binary's) into the sweep's summary |
| `ibra merge LIB... --name NAME -o OUT` | merges per-cell libraries under one header |
| `ibra pending [FILE]` | prints the pending list and fails on a row that an accuracy gate forbids |

A CELL is the full kit name (`AOI211xp5_ASAP7_75t_R`); the flavour is its suffix. LIST is a text
file of cells, one a line (`cells/brief.txt` holds the seven cells of the specification). A base
name is taken in every flavour of `--flavours`, and a full name as it is.
Exit status is 0 on success, 1 on a failed run or check, and 2 on bad input (an unknown cell,
flavour or corner, a cell that the kit's netlist does not define, a missing kit file, a garbled
netlist line or Liberty file), with one line naming it. Bad input is refused before any worker
starts or any file is written.

## Lint

`ibra lint` reads a kit cell by name, or a SPICE file. In a file it lints every subcircuit that the
kit names as a cell, with the subcircuits it places, and the file's top-level cards as a deck. The
kit comes from `--kit` or from the cells' names, and gives the rails and the model files that device
names are resolved against (`--models` replaces the model files). Each line names the cell, the kind
and the nodes or devices:

| kind | reported when |
|---|---|
| source loop | voltage sources and inductors close a loop, ground included (ngspice's singular matrix) |
| undriven gate | no port or source reaches a gate's net through resistors, inductors and device channels; an X instance of a kit transistor model has a gate (its second node) only when it has four nodes |
| element letter | an X names a `.model`, an M, D, R, C or Q names a `.subckt`, a device's letter does not fit its model's type, or a name is declared nowhere; an M on an OSDI model is a note in the kit's netlist and a finding in a deck |
| tie to rail | a signal port reaches a rail through resistors and zero-volt sources alone |

The exit status is 0 when there are only notes, 1 with a finding, and 2 on bad input. Every deck
that ibra builds is linted before libngspice reads it, and a finding fails the job.

`make netlists` cuts the ASAP7 kit into one file per cell under `build/netlists/asap7/`, so
`ibra lint build/netlists/asap7/AOI211xp5_ASAP7_75t_SL.sp` works, and `make lint` lints all 624 of
them. `make lint-report` writes `reports/lint_kits.md` over the ASAP7 netlists and sky130_fd_sc_hd
(`kits/sky130.toml` describes sky130 for lint only).

## Checks

`ibra check function` compares the truth table of each output with the function of the shipped
Liberty of the same flavour and corner, at every input vector. A vector where the netlist gives X
(a fight) or Z (an undriven output) is a difference, and so are a pin that only one side has and a
cell that the shipped Liberty lacks. Each difference is printed with its vector, and the exit status
is 1. `--netlist` reads one cell from another file, so an edited copy can be checked.
`tests/faults/oai22_gate_swap.sh FOLDER` writes such a copy of OAI22xp5_R with the gates of M0 and
M2 swapped, and `ibra check function OAI22xp5_ASAP7_75t_R --netlist FOLDER/OAI22xp5_ASAP7_75t_R.sp`
names its four X and Z vectors.

A cell whose loops store a bit is checked as a state machine (see Sequential cells below). Its
inferred model and the shipped `ff`, `latch` or `statetable` group both run through every state,
input vector and single-input toggle, and a difference is printed as the shortest sequence of
vectors that tells them apart. `--liberty` compares with other Liberty files in place of the kit's.
`tests/faults/dhl_clock_data_swap.sh FOLDER` writes DHLx1_R with its CLK and D pins swapped, and
`check function` on it prints the sequence `CLK=1 D=0`, where the copy holds Q at 1 and the shipped
latch passes D. `make checks` runs the check on the 33 cells of the kit's sequential Liberty
(`cells/kit_sequential.txt`, written by `make kit-seq-cells`) in R, L and SL, and
`make seq-function-report` writes the table to `reports/seq_function.md`.

`ibra check arcs` runs every single-input toggle of each cell in ngspice, one worker process and
libngspice session a cell. The input rises and falls once at the fastest slew of the cell's grid,
every other input is held, and every output carries the lightest load of the grid. One circuit is
loaded per starting state, and the toggles from that state alter only the sources. The crossings,
samples and extremes of the outputs are taken in the data callback as the points arrive, and each
output is classified from the run alone:

| result | condition |
|---|---|
| arc | the output crosses 50% and is within 10% of the other rail after the input rises, and within 10% of its starting rail after it falls; the sense follows from the direction |
| non-arc | the output never crosses 50% and ends within 10% of its starting rail after each edge |
| neither | anything else, for example a dip past 50% that recovers |

An output that has not settled within 10% of a rail is run again with a window three times longer,
at most twice. The check then compares each input, output and side vector with the netlist's
prediction, including the starting level, so a lost arc of one output is seen even when another
output flips on the same toggle. Coupling lifts a held output past its rail, which is no logic
event: AOI211xp5_R with A2 toggling and A1=B=C=0 takes Y to 0.792 V and is a non-arc. The largest
move toward the other rail (dip) and past the own rail (overshoot) of each cell's non-arcs are
reported. `make checks` runs both checks on the delivery list in R, L and SL, and
`make arcs-report` writes `reports/arcs_asap7_tt.md`.

`ibra check leakage` judges every `leakage_power` group of a written library against an operating
point of its own. It writes the cell's DC netlist from the kit's `.sp` with a few lines of its own
(nets joined by resistors merged, capacitors dropped, transistors as N cards without `W=`) and the
corner's model cards at `rdsmod = 2`, as characterisation runs them (see Method). It builds one
circuit per input state and runs them one after another in one `ngspice -b` with KLU. Its deck
prints every node voltage and every device's operating-point values, and its own code places them on
the terminals and sums them, as characterisation does. Every state runs with node 0 at VSS first,
and a state with a net off balance by more than 1 pA runs again with node 0 at VDD and then at
mid-supply. The tolerances follow characterisation: reltol 1e-9 with vntol 1 pV at every placing,
then reltol 1e-6, then ngspice's reltol of 1e-3, each with abstol 0.01 pA and then 1 pA. When a run
shows a convergence fallback, each of its states runs again alone, and a state that falls back goes
on to the next attempt with no reading. Each state that a group's `when`
admits must read within 3% or 1 pA times VDD of the stated value, whichever is larger. A state with
no balanced reading, an error or a line that ngspice ignored fails the check. The operating points start from the switch level's
seeds, which only move Newton's starting point, and every bench passes the deck lint first. `make leakage`
runs it on the merged library.

`ibra check path` times paths with OpenSTA on a written library (`sta/path.tcl`) and runs the same
structural netlist in ngspice on the kit's transistor netlists (`decks/path.sp`). Every path is
driven by a 20 ps slew, every side pin is tied so that each stage switches, and every net starts
from the switch level's seed. The path delay of OpenSTA must lie within 10% of ngspice's on both
edges. This is an accuracy gate, so `make test` fails when it is missed.

At TT the chain BUFx8, NAND2xp5, AOI211xp5, XNOR2xp5, MAJx2 and INVx1 in flavour R, ending in
2.88 fF, is timed on the written library and, as a figure, on the kit's own.

At every corner, two paths run through FAx1 from CI to SN at A=1 and B=0, in each flavour whose
INVx1 the corner's library holds. CI then flips CON as well as SN, and SN's delay follows the load
on CON (see Method). The two paths load the outputs unequally:

| path | SN drives | CON drives |
|---|---|---|
| light CON, as in a ripple-carry adder | 16 INVx1 inputs, one of which drives 1 fF | one INVx1 input |
| heavy CON | one INVx1 input, which drives 1 fF | 16 INVx1 inputs |

Every other inverter output is left open. The report gives each output's load as OpenSTA sees it,
the arrivals at SN and at the end, and their errors. FAx1 is withheld from every library, so
`ibra check path` reads its model from the folder `--withheld` (by default
`build/lib/<corner>/cells/withheld`, file `FAx1_ASAP7_75t_<flavour>.lib`) and times it with the
library's INVx1. It does so only when `--pending` holds a row that covers
`asap7:liberty:FAx1_ASAP7_75t_<flavour>/<corner>/present`, and these paths then give the measured
error of the left-out cell and fail nothing. OpenSTA on the withheld models ends the light-CON
paths 60% to 102% late and the heavy-CON paths 61% to 68% early (`reports/timed_path_*.md`). A
FAx1 written to the library would be gated like the chain. A flavour whose FAx1 is neither in the
library nor withheld, or is withheld without such a row, fails the check, as does a withheld model
of another corner.

`make path` runs TT on `build/lib/tt/ibra_asap7_tt.lib` and SS and FF on CI's
`ibra_asap7_<corner>_ci.lib`, each in its own folder under `build/check/path/`, and
`make path-report` writes `reports/timed_path_<corner>.md` for each. `make path-test-lib` remakes
the SS models of INVx1_R and FAx1_R under `tests/cases/path/` that the tests time.

`make map` maps `tests/cases/small.v` (a majority, an XNOR and a 4-bit adder) with Yosys and
`abc -liberty` onto each flavour's cells of the merged library and fails when ABC fails or leaves a
cell that is not in the library; `make sta-read` reads every written Liberty file into OpenSTA and
fails on any error or warning. ABC cannot map onto a library without an inverter and a buffer, so a
flavour that lacks either fails `make map` unless `signoff/pending` lists it as `ibra:miss:map_FLAVOUR`.

`ibra report histogram` reads signoff's table of the written entries beside the kit's
(`models/reference.tt.csv`) and the delay and slew items of its own ngspice runs (`report.json`),
and writes per flavour the count, median, 90th percentile, worst and a binned histogram of the
errors, with PNG bar charts under `build/reports/`. `make histogram` runs it after `make signoff`,
and `make histogram-report SET=release CORNER=SS` writes `reports/asap7_ss_error.md` from the last
release run.

## Sequential cells

A cell stores a bit when a loop of its channel-connected components holds both levels on its
feedback nets under one input vector, each level driven back by the loop itself. Those feedback
nets are the storage nets, and the cell becomes a state machine whose state is the level of every
net. The machine starts from every settled state under every input vector and follows every
single-input toggle. A toggle settles the stages in order, so a loop sees its clock phases at their
new levels, and each loop settles by ternary simulation: the nets that may change are first raised
to X and then settled, so a race inside a loop leaves X. A feedback net that no path drives keeps its
level.

States that no sequence of toggles tells apart at the outputs are merged. A master-slave flip-flop
keeps one bit after merging, held on its slave, because its master follows D while the clock is
low. The model is inferred from the merged machine:

| form | found when |
|---|---|
| `clear`, `preset` | an input level sets the stored value whatever the other inputs do; both asserted give `clear_preset_var1/2` |
| `ff` | only one edge of one pin moves the stored value; `next_state` is the value loaded on that edge |
| `latch` | one level of one pin gives one state under every vector (the data passes), and the other level holds |
| `statetable` | a latch open while the clock is low whose output is the clock AND the stored value, written as `clock_gating_integrated_cell : latch_posedge_precontrol` (or `latch_posedge` with one data pin) |

Outputs are functions of the inputs and the stored value (`IQ`, `IQN`). Of the two ways to name the
stored value, the one whose loaded data has fewer inversions is kept, so DFFHQNx1 reads as `next_state
: "D"` with QN as `IQN`. The model is then run as a machine of its own and compared with the
cell's, and a cell whose model does not hold, or that stores more than one bit, or whose value no
clock moves, is refused with its storage nets and the reason. `ibra discover` prints the group, the
clock, and which storage nets hold `IQ` and `IQN`:

| cell | group | clock | model |
|---|---|---|---|
| DFFHQNx1 | `ff` | CLK rising | `next_state : "D"`, QN `IQN` |
| DFFLQNx1 | `ff` | CLK falling | `next_state : "D"`, QN `IQN` |
| DHLx1 | `latch` | CLK high | `data_in : "D"`, Q `IQ` |
| DLLx1 | `latch` | CLK low | `data_in : "D"`, Q `IQ` |
| SDFHx1 | `ff` | CLK rising | `next_state : "(D * !SE) + (SE * SI)"` |
| DFFASRHQNx1 | `ff` | CLK rising | `clear : "!RESETN"`, `preset : "!SETN"`, var1 H, var2 L |
| ICGx1 | `statetable` | CLK low | `latch_posedge_precontrol`, GCLK `state_function : "(CLK * IQ)"` |

`ibra check arcs` runs a storing cell's machine in ngspice: from every state, each input makes one
edge at the fastest slew and lightest load of the cell's grid while the others hold. The deck holds
every net at the state's levels (`.ic`, nets the machine leaves at Z or X at mid-supply) while the
operating point is found, because nodesets alone let DFFHQNx1_R at CLK=1 D=0 holding a 1 fall back
to gmin stepping and settle in the other state. Just before the edge every output and storage net
must be within 10% of the state's rail, and at the end within 10% of the rail of the state that the
edge leads to. An output that the machine holds must never cross 50%. `make checks` runs it on
`cells/seq.txt` in R, L and SL.

The transistors do not tell a clock gate's enable pin from its test pin, because `ENA + SE` is
symmetric in them. The kit file names the kit's scan enable (`test_pins = ["SE"]`), and the writer
marks that input `clock_gate_test_pin`, the other `clock_gate_enable_pin`, the clock
`clock_gate_clock_pin` and the output `clock_gate_out_pin`.

`ibra char` characterises a flip-flop, a latch or a clock gate from the states of its machine, as
one job a cell:

| part | how it is measured |
|---|---|
| clock to output | `rising_edge` or `falling_edge`, `non_unate`, no `when`: the clock's active edge from the first state where it moves the output up, and from the first where it moves it down, over the whole grid |
| a latch's data to output | `combinational`, its sense from the data path and the clock level as its `when`, swept as a combinational arc from the open vector |
| clear and preset | every edge of a `clear` or `preset` pin that moves an output, from every state where it does: `preset` where the output rises and `clear` where it falls, the sense from the two edges, the other inputs as its `when`, and one arc with no `when` for each kind of edge, the slowest of them per point (DFFASRHQNx1: RESETN falling raises QN under SETN; SETN falling lowers it, and SETN rising under !RESETN raises it again) |
| a clock gate's clock to output | `combinational` and `positive_unate` under each vector of the other inputs where the clock moves the output both ways, `combinational_fall` where it only lowers it (ICGx1 under `(!ENA * !SE)`, with the gate opened before), and one arc with no `when`, the slowest per point |
| pin capacitance | the charge of one rise and one fall at the grid's first point, the clock with the data held and each data pin with the clock inactive |
| leakage | one `leakage_power` for every stored state of every input vector, its `when` naming the output as the kit's do (`(!CLK * D * Q)`) |

Each clock arc starts from a state that the machine reaches by a short sequence of input edges
from a state where every net that the measured state leaves floating is driven, so those nets
carry the charge their history gives them. The run holds every net of the first state with `.ic`
while the operating point is found, then makes the sequence's edges one settling window apart, and
measures the last edge. A lead-in edge ramps in 10 ps, or as slowly as the measured edge where that
is slower, because the run's time step follows its fastest ramp: with 10 ps lead-in edges at every
slew, DFFASRHQNx1_R took 1,130 s at TT, 2,440 time points a run. Started from the measured state itself,
with its floating nets held at mid-supply, DHLx1_R's clock to Q fall came out 6% fast against a run
that wrote the state with the clock, and signoff failed it between points. Leakage starts each
operating point from nodesets on every merged net of the R-merged deck, and a net that the machine
leaves floating starts at the rail of the channels that reach it, as for combinational cells. At
mid-supply DHLx1_SL at TT and CLK=0 D=0 fell back to gmin stepping at every attempt and settled at
Q=1, and 84 of the 828 stored states of the sequential list in R, L and SL at TT, SS and FF did
the same. A state whose stored nets end more than 10% of the supply from their level is an error
that names it.

The writer adds `clock : true` to the clock pin and the model's `ff` or `latch` group. CI
characterises DFFHQNx1_R and DHLx1_R (`cells/ci_seq_sample.txt`) at TT, SS and FF into
`build/lib/<corner>/seq` and signs them off with the sample, apart from each corner's merged
library. `make leakage` checks their libraries one by one.

### Setup, hold and pulse width

A flip-flop's or a latch's timing checks are searches on an offset: between the constrained pin's
50% point and the clock's for setup and hold, and between a pulse's two 50% points for its width.
Each check starts from the first state of the machine from which its sequence moves the output as
the check needs, and each trial is one transient with PWL inputs at the first load of the delay
grid. The start is reached by the shortest lead-in in which the clock makes both of its edges, so
the keepers' stack nodes carry the charge of a clocked history. The shorter lead-in of the clock
arcs reaches DFFHQNx1_R's start by a D edge alone, which leaves its master keeper node at 0.82 V
instead of 0.18 V, and its setup for D falling came out 2.2 ps short that way. Larger offsets pass
and smaller ones fail, and the value written is the smallest offset that passed.

| check | sequence | a trial passes when |
|---|---|---|
| flip-flop setup (`setup_rising`, `setup_falling`) | the data pin moves to the new level, the clock's active edge follows | the new value is captured and the clock-to-output delay is at most 1.10 times the nominal run's |
| flip-flop hold (`hold_rising`, `hold_falling`) | the clock's active edge loads the data, the data pin moves away after it | the loaded value is kept and the clock-to-output delay is at most 1.10 times the nominal run's |
| latch setup (on the closing edge) | the data pin moves while the latch is open, the latch closes after it | the new value is captured and the data-to-output delay is at most 1.10 times the nominal run's |
| latch hold (on the closing edge) | the latch closes, the data pin moves away after it | the storage nets keep the value and the output moves no further toward the other rail than in the nominal run, plus 10% of VDD |
| `min_pulse_width` | the clock pulses high (`rise_constraint`) or low (`fall_constraint`) with the data set to move the output | the new value is captured and the output's delay from the edge that moves it is at most 1.10 times the nominal run's |

The nominal run puts the constrained edge 300 ps beyond both ramps. A latch's closing edge moves
nothing, so its setup is judged on the data pin's own delay. A latch pulsing at its closed level
moves nothing either, so a latch has only the pulse of its open level. A pulse is measured for both
output edges, and the wider width is written. Two edges of one pin closer than their ramps give a
runt pulse whose top is cut flat, and a negative width gives no pulse.

The search opens a bracket from a linear extrapolation of the two nearest entries already found in
the table, along the row and then the column, and doubles its step until the bracket opens. It
closes the bracket by a secant with the Illinois modification, and halves it where a trial missed
the capture and has no delay to go on. It stops when the bracket is under 0.1 ps, and an entry that
has no such bracket after 14 trials is an error. The time step of a trial is a quarter of its fastest
ramp, from 0.5 to 2.5 ps, and the nominal run of each entry shares it. Tables are written on
`constraint_template_7x7` (the constrained pin's slew by the clock's) and
`mpw_constraint_template_7x7` (the clock's slew), over the delay grid's slews, and each table is
cached under its deck, sequence, grid and the code that measures it. Cells with asynchronous pins or
more than one data pin have no checks measured yet.

The checks are measured only with `ibra char --constraints` (`make constraints`, `make seq` and
`make bench`). At TT, `ibra check constraints` passes all 22 unseen points of DFFHQNx1_R and
DHLx1_R, the worst 1.25 ps from its fresh search (`reports/seq_constraints.md`). CI's libraries
carry no checks yet, so signoff notes them as missing there, because signoff has not yet judged
them at TT, SS and FF.

`ibra check constraints LIB` checks the written setup, hold and pulse width tables at points the
library never measured: halfway between grid indices 2 and 3 in both axes, and halfway along the
last interval. At each point it runs its own search with one `ngspice -b` a trial, from the deck
template `decks/constraint.sp`, and compares the fresh value with the library's bilinear
interpolation. A point passes within 5% or 2 ps of the fresh value, whichever is larger. Each trial
writes its start state with a lead-in from power-up, as `check leakage` does for a sequential cell,
and the search is a bisection of its own to 0.2 ps, at most 40 trials. A search that cannot finish
fails the check, and so does a library with no constraint. `make constraints` characterises
DFFHQNx1_R and DHLx1_R at `CORNER` and writes the report.

`ibra check leakage` reads a sequential cell's `ff` or `latch` group and runs it as a machine. For
each state that it can hold, a transient drives the inputs through the shortest sequence that
brings the model there from any power-up state, with edges 100 ps apart, and the node voltages at
its end seed the operating point. Its outputs must end within 10% of the supply of the state's, and
its devices' currents are read and compared with each `when` as for a combinational cell (`when`s
name outputs too, as in `(!CLK * !D * QN)`). `signoff/pending` lists what of the
sequential list is not signed off yet.

## Method

The kit's `.sp` netlist is parsed whole. For the switch level, the cell and its `PM_*` children are
flattened, nets joined by parasitic resistors are merged and capacitors dropped. Channel-connected
groups of transistors are evaluated in order, and loops (the tie cells' feedback) are settled by
trying every state of the loop's nets. The truth table keeps X (a fight) and Z (an undriven output)
as values. An arc is a single-input toggle that flips an output, its sense is read from the two
output values, and its `when` is the side vector.

For simulation the extracted cell is written back element for element, with every M device written
with the letter N and without `W=`, because BSIM-CMG under OSDI takes only `nfin`. This is the same
netlist that signoff re-simulates. Each input is a PULSE source with straight ramps whose 10 to 90%
time is the index slew, and every output carries the swept load. A toggle of one input under one
side vector runs once per grid point, and every output that switches in it is measured from that
transient on both edges (A with B=1 CI=0 gives FAx1's CON and SN together).

A table of a cell with two outputs therefore holds only where both carry the same load, and a
netlist never promises that. Each arc of such a cell is run again at the first and the last slew of
its grid, once with its own output on the heaviest load and the others on the lightest, and once
the other way round. Every delay and transition must stand within 5% or 2 ps of its table, the
specification's bound for points that the fit never saw, and the first arc that misses ends the
probe. A cell that misses is not written to the library. Its model goes to `withheld/` beside the
per-cell files, and the cell stands on `signoff/pending` with the figure.

FAx1 misses in R, L and SL at TT, SS and FF (`ibra char` at 9c9dd43), and so does HAxp5_R at TT,
the only HAxp5 run, because the SN stage of both is driven from the CON net. SN's delay follows
CON's load, and CON's transition follows SN's load through the gates that CON drives
(`tests/fax1_direct.rs`, `tests/withheld.rs`):

| cell, corner | arc and point | table | other outputs on the other end of the grid |
|---|---|---|---|
| FAx1_R, TT | A to SN with B=1 CI=0, input falling, delay at 5 ps and 46.08 fF | 932.4 ps | 314.9 ps with CON on 0.72 fF |
| FAx1_R, TT | B to CON with A=1 CI=0, input falling, transition at 320 ps and 0.72 fF | 80.39 ps | 71.75 ps with SN on 46.08 fF |
| HAxp5_R, TT | B to CON with A=1, input falling, transition at 320 ps and 0.36 fF | 71.62 ps | 62.47 ps with SN on 23.04 fF |

Liberty can state such a dependence with a `related_output_pin` table over
`related_out_total_output_net_capacitance`, but OpenSTA 3.1.0 reads that axis at no load on the
related output, whatever the netlist hangs on it. An arc from CON to SN would carry CON's own load
into SN's arrival, but OpenSTA warns of a timing group from an output port, and every written
library must read without a warning (`tests/opensta_outputs.rs` shows both). A table made with CON
on any one fixed load misses too: at 5 ps and 46.08 fF on SN, the delay above spans 314.9 to
932.4 ps as CON goes from 0.72 to 46.08 fF, and the value nearest to both (470.8 ps) is 49.5% off
each. The timed paths through FAx1's SN (see Checks) run on the withheld model and give the error
that a user of such a model would see.

A `.nodeset` cannot be changed by `alter`, so one circuit is loaded for each starting input state.
Every run from that state then changes only source waveforms and loads, and its plot is destroyed
once it is measured. Operating points start from `.nodeset` values given by the switch-level
solution. A driven net starts at its rail and a fight at mid-supply. A net that nothing drives
starts at the rail of the devices whose channels reach it, because an off stack's inner node leaks
toward that rail; seeded at mid-supply, FAx1_R and FAx1_L at A=B=CI=1 fail plain Newton. Any gmin,
source-stepping or transient-op fallback is an error, never a value. The transient decks allow a
current tolerance of 10 pA instead of 1 pA, because the device models' terminal currents carry
round-off of a few pA on the whole extraction (FAx1_R at A=0 B=0 CI=1 falls back to gmin stepping
at 1 pA, even with every net of the cell seeded at its converged value). Leakage keeps 1 pA on its
own deck. Leakage is the DC power delivered by all sources, on the extraction with its resistors
merged.

The largest time step of a grid point is a twentieth of the fastest output transition that its
neighbour on the grid measured, under trap integration (`ibra char --step trap/20`, the default).
The first point of each sweep has no neighbour and takes the reference step, a twentieth of the
input ramp held between 0.05 and 1 ps for the whole transient (`--step reference` uses it for every
point). Trap at a large step can stop with "timestep too small" or with a singular matrix. Such a
point is run again at the same step with two guides, which a sync callback of libngspice applies.
The step is held to a twentieth of the input ramp, and never above half the refused step, from the
start of each input edge to 25 ps after its end, where a stack's inner node swings. No step may end
short of a ramp corner by less than half of itself, because ngspice would then land on the corner
with a step of attoseconds that Newton cannot take. If that run is refused too and the step was
above the reference, the point runs a third time at the reference step. Both reruns are counted in
the job's log, and the point's value comes from a run only when it ends clean.
`tests/held_step.rs` holds four refused points of the R sweep at TT, each within 0.05% of a run at
0.1 ps after its rerun. ngspice names the internal nodes of a BSIM-CMG
device by their place in the model's node list after the unused thermal node `t` is removed
(shmod = 0), so `#t` is the internal drain and `#di` the internal source. A singular matrix at
`n.x1.nm3#t` is therefore at the internal drain of NM3. The step study in
`reports/step_study.md` chose the rule (`make step-study`, after `make bench`), and `make bench`
measures its cost against the reference on the delivery list in R (`reports/char_cost.md`). Speed
is judged by that benchmark, never by a timed test.

Leakage power is read from the devices' own terminal currents, on model cards of the leakage
bench's own. The kit's cards leave `rshs` and `rshd` at 0 under `rgeomod = 0`, so BSIM-CMG clamps
every drain and source resistor at 1 mOhm and places it outside the channel, behind an internal
node that stamps about 1000 S. The round-off of those stamps grows with a net's distance from node 0
and with its device count. On the kit's cards the wide R cells kept some net several pA off balance
at every tolerance and every placing of node 0 (BUFx16f_R at A=1: Y at 11.5 pA over 32 devices with
node 0 at VSS, x1.n_4_1 at −2.72 pA over 40 with node 0 at VDD), and a source's branch current
carries the same round-off (one `nmos_lvt` is 0.10 pA off its own currents). The leakage bench
therefore runs the corner's cards with `rdsmod = 2`, which moves the same 2 mOhm into the channel
and leaves no internal node. Only that field changes, and a card that sets any other resistor is
refused. One `nmos_lvt` reads the same on both cards within 0.001 pA at every terminal, and on the
leakage cards its sources agree with its own currents within 0.001 pA (`tests/leakage_wide.rs`).

After the operating point, every device's `ids`, `igd`, `igcd`, `igs`, `igcs`, `iii`, `igidl` and
`igisl` are read and placed on its terminals as `kits/asap7.toml` lists them, and the power is the
sum over the rails and inputs of each level times the current that the devices draw there. `isub`
is not read, because it equals −(`igidl` + `igisl` + `iii`). The model reports `ids`, the gate
currents and `iii` in its own frame, whose drain is the card's source while the channel runs
reversed, and keeps GIDL on the card's drain and GISL on its source. On the kit's cards each
terminal of one `nmos_lvt` agrees with its own source within 0.11 pA in both orientations
(`tests/device_currents.rs`).

Summed over the whole cell these currents balance by construction, so the guard sits at each net
that no source fixes, where the devices' currents must sum to within 1 pA. A state runs with node 0
at VSS first. A state that does not balance runs again with node 0 at VDD and then at mid-supply,
and the first reading that balances is kept. The Newton tolerances form a ladder, and each rung runs
at all three placings before the next: reltol 1e-9 with vntol 1 pV, then reltol 1e-6 and then
ngspice's reltol of 1e-3, both at ngspice's vntol of 1 uV. Each rung takes abstol 0.01 pA and then
1 pA. At a vntol of 1 uV Newton can stop with a wide output a few pA off balance at every placing,
because a step of 1 uV still passes there (BUFx8_L at SS and A=0: Y at −1.81 pA, NAND4xp75_SL at TT
and A=B=C=D=1: Y at −2.34 pA), and the first rung balances both within 0.001 pA. On the kit's cards
ngspice's abstol of 1 pA left a state of tens of pA up to 1.5% off (AOI211xp5_R at A1=A2=B=C=1 read
11.08 pW at 1 pA and 10.92 pW at 0.01 pA), and 0.01 pA stays first, although both read 10.93 pW on
the leakage cards. A rung at which Newton falls back to gmin stepping is left for the next. A
state that balances at no placing leaves its cell and corner out of the library, and the cell
stands on `signoff/pending` with its sums.

The first rung at node 0 at VSS balanced every state of the 169 listed cells in R at TT, in L at SS
and FF and in SL at TT, SS and FF, with no net past 0.7 pA. Run in one process, the 7,876 states of
R at TT took 464 s on the kit's cards and 135 s on the leakage cards, then with reltol 1e-3 first,
and the first rung alone took 116 s for them in a later run. A reading on the
kit's cards stands off the leakage cards' by its own residual times VDD (TIEHIx1_R: 0.790 pW with a
net at −0.11 pA, 0.710 pW on the leakage cards), and 445 of the 7,868 states of R at TT that balance
on both moved by more than 1%.

Characterisation runs one worker process per job, each in its own folder `build/run/w<k>/` with
its own libngspice session and one thread. Its log there holds the job's progress and its counts of
transients, time points, reruns and CPU seconds. A failed job writes nothing to the library and
makes `ibra char` exit 1 after the other jobs finish, unless `--pending` names the cell and corner
as `asap7:liberty:CELL/CORNER/present` (or under a set's name, such as `asap7-release`), which
leaves it out. A job that withholds its cell still writes the model, to `withheld/` beside the
per-cell files.

A job is one cell at every corner of the run, unless its toggles plan more transients than
`--split` allows (2,500 by default, counted as toggles times grid points times corners). Such a
cell is split into the fewest parts of whole toggles that keep each within the limit, taken in the
cell's fixed toggle order and differing in length by one toggle at most. AOI333xp33, with 441
toggles of 49 points, makes nine parts at one corner. Each part measures its toggles into the result
cache and writes nothing. When every part has ended, a join job characterises the cell with every
grid point served from the cache, measures leakage and writes the Liberty, which is byte for byte
the one job's (`tests/split_jobs.rs` runs INVx1_R and AOI211xp5_R both ways). A grid point missing
from the cache fails the join rather than running there, so a failed part shows as that cell's
failure and is never made up in one long job. Jobs start largest first, and a join starts as soon
as its parts have ended, ahead of the jobs still waiting.

Every grid point and leakage state is kept in a result cache under `build/cache`, or in the folder
that `ibra char --cache DIR` names. An entry is stored under the SHA-256 of everything that decides
it: the deck text, the content of every file the deck includes and of the kit's OSDI file, the
ngspice version and the content of its library, the arc, slew, load and starting window, the corner's supply, temperature and
thresholds, and the source of the code that measures. Another corner or flavour therefore never
shares an entry, because its deck names other models. A grid point is stored as it ends after any
window extension, and a leakage state after any rerun with node 0 moved. Only successful
measurements are kept, so a point that failed runs again next time. When every entry of a job hits,
the job starts no transient, and its log gives the hits and misses next to the transients. An entry
that cannot be read is named in the log, run again and overwritten. `make clean`, or removing
`build/cache`, empties the cache.

Thresholds, units, `nom_voltage`, `nom_temperature` and each cell's index grid are read from the
kit's shipped Liberty of the same flavour and corner. Their values are never read. At FF the kit's
SIMPLE RVT file names its conditions `FF_0.77_0` and starts its delay template at 1.44 fF, where the
other FF files say `PVT_0P77V_0C` and 0.72 fF. `ibra merge` therefore takes the first file's header
when the others differ from it only in that name and in template indices, with the same process,
voltage and temperature, and fails on any other difference. The Liberty
header is written attribute by attribute and holds no driver waveform, so signoff drives the same
straight ramp.

## Files

| path | contents |
|---|---|
| `kits/asap7.toml` | netlist, models, LEF and shipped Liberty per flavour and corner, with the sequential Liberty read for its models |
| `kits/sky130.toml` | sky130_fd_sc_hd's netlist, rails, transistor models and model files, for lint |
| `tests/cases/` | test inputs written for this project |
| `tests/fixtures/` | test inputs cut from elsewhere by a committed command that names their source |
| `decks/` | SPICE deck templates filled per cell |
| `tests/faults/` | the planted faults of `signoff/asap7.toml`: a script that writes OAI22xp5_R with two gates swapped, a patch to `src/arcs.rs` and one to `src/liberty/write.rs`; patches to `src/seq/infer.rs` (DHLx1's enable written as `!CLK`) and `src/seq/machine.rs` (a flip-flop open while its clock is low); and a script that writes DHLx1_R with CLK and D swapped, for `tests/seq.rs` |
| `samples/` | a Liberty sample (BUFx8, INVx1 and TIEHIx1, R, TT) from `make sample`, which signoff compares with the build |
| `signoff/asap7.toml` | sign-off configuration; `signoff/asap7.limits.toml` is the locked part, and `signoff/sets/` holds the libraries and cells of the sets `ci`, `release` and `sweep` (generated) |
| `cells/` | cell lists: the delivery list `ci.txt`, CI's sample `ci_sample.txt`, the kit's combinational cells `kit_combinational.txt` and sequential cells `kit_sequential.txt` (both generated), the sequential list `seq.txt`, and smaller lists for work |
| `signoff/pending` | every item of the specification that is not built or not met yet |
| `doc/design_review.rst` | the design review's findings, each with its fix and covering test |
| `reports/` | short reports, each naming the run that made it |
