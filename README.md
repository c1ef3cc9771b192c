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
    make test    # unit tests, the cell list afresh, signoff run, then the pending list

`.ci/run` installs the system packages it needs and calls `make test`.

## Commands

| command | what it does |
|---|---|
| `ibra discover CELL [--netlist FILE.sp] [--json]` | prints the function, every arc with its `when`, and the default arcs |
| `ibra char --cells LIST --flavours R,L,SL --corner TT [--jobs N]` | writes `build/lib/<corner>/cells/<CELL>.lib` per cell and flavour |
| `ibra merge LIB... --name NAME -o OUT` | merges per-cell libraries under one header |
| `ibra pending [FILE]` | prints the pending list and fails on a row that an accuracy gate forbids |

A CELL is the full kit name (`AOI211xp5_ASAP7_75t_R`); the flavour is its suffix. LIST is a text
file of base names, one a line (`cells/brief.txt` holds the seven cells of the specification,
`cells/slice.txt` the three cells built so far). Exit status is 0 on success, 1 on a failed run or
check, and 2 on bad input (an unknown cell, flavour or corner, a missing kit file, a garbled netlist
line), with one line naming it.

## Method

The kit's `.sp` netlist is parsed whole. For the switch level, the cell and its `PM_*` children are
flattened, nets joined by parasitic resistors are merged and capacitors dropped. Channel-connected
groups of transistors are evaluated in order, and loops (the tie cells' feedback) are settled by
trying every state of the loop's nets. The truth table keeps X (a fight) and Z (an undriven output)
as values. An arc is a single-input toggle that flips an output, its sense is read from the two
output values, and its `when` is the side vector.

For simulation the extracted cell is written back element for element, with every M device written
with the letter N and without `W=`, because BSIM-CMG under OSDI takes only `nfin`. This is the same
netlist that signoff re-simulates. Each input is driven by a straight ramp whose 10 to 90% time is
the index slew, every output carries the swept load, and both edges of an arc come from one
transient. Operating points start from `.nodeset` values given by the switch-level solution, and
any gmin, source-stepping or transient-op fallback is an error, never a value. Leakage is the DC
power delivered by all sources, on the extraction with its resistors merged, and the sources'
currents must sum to within 1 pA of zero.

Thresholds, units, `nom_voltage`, `nom_temperature` and each cell's index grid are read from the
kit's shipped Liberty of the same flavour and corner. Their values are never read. The Liberty
header is written attribute by attribute and holds no driver waveform, so signoff drives the same
straight ramp.

## Files

| path | contents |
|---|---|
| `kits/asap7.toml` | netlist, models, LEF and shipped Liberty per flavour and corner |
| `decks/` | SPICE deck templates filled per cell |
| `signoff/asap7.toml` | sign-off configuration; `signoff/asap7.limits.toml` is the locked part |
| `signoff/pending` | every item of the specification that is not built or not met yet |
| `reports/` | short reports, each naming the run that made it |
