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
                 # the timed path, Yosys mapping, OpenSTA reading, the Liberty sample, signoff run of
                 # the sample at three corners with its faults, error histograms, the pending list

`signoff run` also plants the three faults of `signoff/asap7.toml` in copies of the project, and
each must fail its check: OAI22xp5_R with the gates of M0 and M2 swapped must fail
`ibra check function`, a `when` writer that drops a side input must fail `ibra check leakage`, and
XNOR2xp5 written as positive unate must fail signoff's liberty check.

`.ci/run` installs the system packages it needs and calls `make test`. Each stage prints its wall
time. `make test` fails when `signoff run` ends `SIGNOFF FAIL`, when the timed path misses its
bound, and when `signoff/pending` holds a row under `arcs` or `reference`, or a project miss of an
accuracy figure, because those may never stand open.

`cells/ci.txt` is the delivery list: the seven cells of the specification with INVx1 and NAND2xp5,
which ABC needs to map any design. `make lib` builds it in R, L and SL, 27 cells in all (`CELLS`,
`FLAVOURS` and `CORNERS` select others, for example `make lib CELLS=cells/slice.txt FLAVOURS=R`
for the first slice's BUFx8, AOI211xp5 and TIEHIx1).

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
| `ci` | `cells/ci_sample.txt`: each cell of the delivery list once, its flavour turning R, L, SL, at TT, SS and FF | `make signoff-libs SET=ci`, which also builds the whole list at TT for the other stages | `make test` on every landing |
| `release` | the whole delivery list in R, L and SL at TT, SS and FF | `make signoff-libs SET=release` | `make release` |

Both sets include `signoff/asap7.limits.toml` and fail on the same limits. CI carries the sample
rather than the whole list because the whole list at three corners does not fit CI's time on two
cores (`reports/ci_budget.md`). `make release` builds the whole list at three corners, runs
`signoff run --release`, which passes only when nothing stands open, and writes
`reports/release_run.md` with each cell's verdict, worst arcs item and kit median per flavour and
corner, whatever the verdict.

## Commands

| command | what it does |
|---|---|
| `ibra lint CELL \| FILE.sp [--cell NAME] [--kit asap7\|sky130] [--models FILE...]` | reports source loops, undriven gates, wrong element letters and tie outputs wired to a rail |
| `ibra discover CELL [--netlist FILE.sp] [--json]` | prints the function, every arc with its `when`, and the default arcs |
| `ibra char --cells LIST --flavours R,L,SL --corner TT,SS,FF [--out DIR] [--jobs N] [--cache DIR] [--step RULE] [--pending FILE]` | writes `build/lib/<corner>/cells/<CELL>.lib` per cell, flavour and corner (`{corner}` in `--out` stands for the corner) |
| `ibra compare REFERENCE.lib CANDIDATE.lib [--relative 0.005] [--picoseconds 0.2]` | compares two libraries entry by entry and lists the entries outside the tolerance |
| `ibra check function [CELL...] [--cells LIST --flavours R,L,SL] [--corner TT] [--netlist FILE.sp]` | compares each output's function with the shipped Liberty's, vector by vector |
| `ibra check arcs [CELL...] [--cells LIST --flavours R,L,SL] [--corner TT] [--jobs N] [--report FILE]` | simulates every single-input toggle and compares arcs, senses and non-arcs with the netlist's |
| `ibra check leakage LIB [--corner TT] [--netlist FILE.sp] [--work DIR]` | runs every leakage state of a written library again with `ngspice -b` and compares |
| `ibra check path LIB [--work DIR] [--report FILE]` | times a chain of cells with OpenSTA on the library and runs it in ngspice; the path delays must agree within 10% |
| `ibra report histogram [--signoff DIR] [--corner TT] --out FILE [--plots DIR]` | writes delay and slew error statistics and the kit median per flavour from signoff's last run |
| `ibra report release [--signoff DIR] --out FILE` | writes each cell's verdict, worst arcs item and kit median per flavour and corner from a release run |
| `ibra merge LIB... --name NAME -o OUT` | merges per-cell libraries under one header |
| `ibra pending [FILE]` | prints the pending list and fails on a row that an accuracy gate forbids |

A CELL is the full kit name (`AOI211xp5_ASAP7_75t_R`); the flavour is its suffix. LIST is a text
file of cells, one a line (`cells/brief.txt` holds the seven cells of the specification). A base
name is taken in every flavour of `--flavours`, and a full name as it is.
Exit status is 0 on success, 1 on a failed run or check, and 2 on bad input (an unknown cell,
flavour or corner, a missing kit file, a garbled netlist line), with one line naming it.

## Lint

`ibra lint` reads a kit cell by name, or a SPICE file. In a file it lints every subcircuit that the
kit names as a cell, with the subcircuits it places, and the file's top-level cards as a deck. The
kit comes from `--kit` or from the cells' names, and gives the rails and the model files that device
names are resolved against (`--models` replaces the model files). Each line names the cell, the kind
and the nodes or devices:

| kind | reported when |
|---|---|
| source loop | voltage sources and inductors close a loop, ground included (ngspice's singular matrix) |
| undriven gate | no port or source reaches a gate's net through resistors, inductors and device channels |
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
(nets joined by resistors merged, capacitors dropped, transistors as N cards without `W=`), one
circuit per input state, and runs them one after another in one `ngspice -b` with KLU. Its deck
prints every node voltage and every device's operating-point values, and its own code places them on
the terminals and sums them, as characterisation does (see Method). Every state runs with node 0 at
VSS first, and a state with a net off balance by more than 1 pA runs again with node 0 at VDD and
then at mid-supply. Each placing runs with abstol 0.01 pA and then 1 pA at ngspice's reltol of
1e-3, and a state that balances at no placing runs them all again at reltol 1e-6, as in
characterisation. When a run shows a convergence fallback, each of its states runs again alone, and
a state that falls back goes on to the next attempt with no reading. Each state that a group's `when`
admits must read within 3% or 1 pA times VDD of the stated value, whichever is larger. A state with
no balanced reading, an error or a line that ngspice ignored fails the check. The operating points start from the switch level's
seeds, which only move Newton's starting point, and every bench passes the deck lint first. `make leakage`
runs it on the merged library.

`ibra check path` times a fixed chain in flavour R at TT: BUFx8, NAND2xp5, AOI211xp5, XNOR2xp5,
MAJx2, FAx1 (through CON) and INVx1, driven by a 20 ps slew and ending in 2.88 fF, with every side
pin tied so that each stage switches (`sta/path.tcl` for OpenSTA, `decks/path.sp` for ngspice).
FAx1's SN carries INVx1's input capacitance, as CON does, because characterisation loads every
output alike. ngspice runs the kit's netlists of the same chain from a settled start. The path
delay of OpenSTA on the written library must lie within 10% of ngspice's on both edges. This is an
accuracy gate, so `make test` fails when it is missed. The kit's own library is timed beside it as
a figure, and `make path-report` writes the table per stage to `reports/timed_path_tt.md`.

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
point is run again at the reference step, the rerun is counted in the job's log, and the point's
value comes from that run only when it ends clean. ngspice names the internal nodes of a BSIM-CMG
device by their place in the model's node list after the unused thermal node `t` is removed
(shmod = 0), so `#t` is the internal drain and `#di` the internal source. A singular matrix at
`n.x1.nm3#t` is therefore at the internal drain of NM3. The step study in
`reports/step_study.md` chose the rule (`make step-study`, after `make bench`), and `make bench`
measures its cost against the reference on the delivery list in R (`reports/char_cost.md`). Speed
is judged by that benchmark, never by a timed test.

Leakage power is read from the devices' own terminal currents, not from the sources' branch
currents. BSIM-CMG places 1 mOhm resistors in series with every drain and source, so each device
stamps conductances near 1000 S and a source's branch current is the small difference of terms near
G·V. Their sum carries a round-off that grows with the device count (one `nmos_lvt` sums to
−0.11 pA and BUFx8_L at A=1 to −4.98 pA) and that no solver option moves. After the operating
point, every device's `ids`, `igd`, `igcd`, `igs`, `igcs`, `iii`, `igidl` and `igisl` are read and
placed on its terminals as `kits/asap7.toml` lists them, and the power is the sum over the rails and
inputs of each level times the current that the devices draw there. `isub` is not read, because it
equals −(`igidl` + `igisl` + `iii`). The model reports `ids`, the gate currents and `iii` in its
own frame, whose drain is the card's source while the channel runs reversed, and keeps GIDL on the
card's drain and GISL on its source. Each terminal of one `nmos_lvt` agrees with its own source
within 0.11 pA in both orientations (`tests/device_currents.rs`).

Summed over the whole cell these currents balance by construction, so the guard sits at each net
that no source fixes, where the devices' currents must sum to within 1 pA. That sum still carries
the round-off of the models' internal nodes, which is finer the nearer the net lies to node 0
(BUFx8_L at A=1: Y sums to −3.00 pA with node 0 at VSS, −1.85 pA at mid-supply, and within 1 pA
with node 0 at VDD). A state that does not balance with node 0 at VSS is therefore run again with
node 0 at VDD, and then at mid-supply, and the first reading that balances is kept. Each placing
runs a ladder of Newton tolerances, tightest first: reltol 1e-6 with abstol 0.01 pA and 1 pA, then
ngspice's reltol of 1e-3 with the same two. At reltol 1e-3 Newton can stop with a net a few pA off
balance (BUFx8_L at SS and A=0: Y at −1.81 pA at every placing, 0.75 pA at reltol 1e-6), and
ngspice's abstol of 1 pA leaves a state of tens of pA up to 1.5% off (AOI211xp5_R at A1=A2=B=C=1
reads 11.08 pW at 1 pA and 10.92 pW at 0.01 pA). A rung at which Newton falls back to gmin stepping
is left for the next, because the models' round-off can keep Newton from meeting it. A state that
balances at no placing leaves its cell and corner out of the library, and the cell stands on
`signoff/pending` with its sums.

Characterisation runs one worker process per job, each in its own folder `build/run/w<k>/` with
its own libngspice session and one thread. Its log there holds the job's progress and its counts of
transients, time points, reruns and CPU seconds. A failed job writes nothing and makes `ibra char` exit 1 after the
other jobs finish.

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
| `kits/asap7.toml` | netlist, models, LEF and shipped Liberty per flavour and corner |
| `kits/sky130.toml` | sky130_fd_sc_hd's netlist, rails, transistor models and model files, for lint |
| `tests/cases/` | test inputs written for this project |
| `tests/fixtures/` | test inputs cut from elsewhere by a committed command that names their source |
| `decks/` | SPICE deck templates filled per cell |
| `tests/faults/` | the planted faults of `signoff/asap7.toml`: a script that writes OAI22xp5_R with two gates swapped, a patch to `src/arcs.rs` and one to `src/liberty/write.rs` |
| `samples/` | a Liberty sample (BUFx8, INVx1 and TIEHIx1, R, TT) from `make sample`, which signoff compares with the build |
| `signoff/asap7.toml` | sign-off configuration; `signoff/asap7.limits.toml` is the locked part, and `signoff/sets/` holds the libraries and cells of the sets `ci` and `release` |
| `cells/` | cell lists: the delivery list `ci.txt`, CI's sample `ci_sample.txt`, and smaller lists for work |
| `signoff/pending` | every item of the specification that is not built or not met yet |
| `doc/design_review.rst` | the design review's findings, each with its fix and covering test |
| `reports/` | short reports, each naming the run that made it |
