Design review
=============

The tables hold the findings of the plan's design review and of its second round, the cases found
while building, and two cases from a second reading of the plan and the specification. Each row gives the
failing case, its severity, the fix, and the test or run of this project that covers it. A row whose
part is not built yet names the pending row that holds it open.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A default arc taken as the entrywise maximum pairs one state's delay with another's slew
       (XNOR2xp5_R A to Y rise at 5 ps, 0.36 fF: 16.1 ps with 16.0 ps, from two states).
     - high
     - Per point and output edge, delay and transition of the slowest side state, together.
     - ``char::tests::default_arc_pairs_delay_and_slew_of_one_state`` (both orders);
       ``signoff run`` arcs on AOI211xp5_R and XNOR2xp5_SL. FAx1 is withheld (row 3).
   * - 2
     - A non-arc judged "within 10% of its rail" fails AOI211xp5_R A2 with A1=B=C=0, where Y
       overshoots to 0.792 V by coupling.
     - high
     - A non-arc moves no output past 50% toward its other rail and ends within 10% of its own.
     - ``tests/check.rs``: ``ibra check arcs`` on AOI211xp5_R confirms that toggle as a non-arc
       with Y 92 mV over VDD; ``char::confirm::tests`` (an overshoot passes, a dip past 50% fails,
       each 10% limit just inside and just past); ``make checks`` on all 27 cells.
   * - 3
     - FAx1's SN delay follows CON's load (A to SN with B=1 CI=0, input falling, at 5 ps and
       46.08 fF: 314.9 ps with CON at 0.72 fF, 932.4 ps at 46.08 fF), and CON's transition follows
       SN's. Equal loads hold only where a netlist loads both alike.
     - critical
     - Each arc of a cell with two outputs runs again with the other outputs at the grid's other
       end, and a table outside 5% or 2 ps withholds the cell. OpenSTA reads no related-output
       load, so FAx1 is withheld in R, L and SL at TT, SS and FF.
     - ``char::other_loads`` tests (each limit, both orders, a garbled figure);
       ``tests/fax1_direct.rs`` (the probe's point against ``ngspice -b`` within 2%);
       ``tests/withheld.rs`` (HAxp5_R withheld, and left out only when listed);
       ``tests/opensta_outputs.rs``; the timed paths through FAx1's SN on the withheld model;
       FAx1's ``present`` rows.
   * - 4
     - The kit's cell cannot be loaded as written (``M`` on an OSDI model, then ``W=``).
     - high
     - Decks write the letter N and drop ``W=``; leakage runs on a DC netlist with R merged and
       C dropped.
     - ``spice::flatten`` tests (no ``W=``, no ``M`` card, reparse of all 208 R cells);
       ``tests/leakage.rs``; ``tests/check_leakage.rs``: ``check leakage`` writes its own DC
       netlist and reads INVx1_R at A=0 and A=1 and AOI211xp5_R at 0000, 1000, 1100, 1101 and
       1111 within 1% of the hand-run values, and a garbled or missing bench fails;
       ``make leakage`` on the whole library.
   * - 5
     - Deck lint cannot read ``NM0`` and never flags an ``M`` on an OSDI model.
     - medium
     - The reader takes N cards; the letter rule knows model kinds.
     - ``lint::tests::m_on_osdi_model_is_a_note_in_the_kit_and_a_finding_in_a_deck`` and
       ``lint::tests::deck_lint_reads_includes_and_fails_on_findings`` (``M0`` flagged, ``NM0``
       clean); ``tests/lint_deck.rs``: every deck of ``ibra char`` is linted before it is loaded,
       and a planted loop stops the deck with no circuit loaded.
   * - 6
     - Planted fault 1 cannot fail while the tools read only the kit's file.
     - high
     - ``--netlist`` on discover and check; X and Z kept in the truth table.
     - ``tests/check.rs``: ``tests/faults/oai22_gate_swap.sh`` writes OAI22xp5_R with the gates
       of M0 and M2 swapped into a temporary folder, and ``ibra check function --netlist`` on it
       exits 1 naming two X and two Z vectors; ``check::function::tests`` (X and Z rows); the
       ``[[fault]]`` ``oai22_gate_swap`` of ``signoff/asap7.toml`` writes the copy over the
       build's cut of the cell and runs ``ibra check function --netlist`` on it.
   * - 7
     - A ``when`` built in two places lets a discovery fault miss the leakage states.
     - medium
     - One writer, ``arcs::when``, for arcs and leakage states.
     - ``char::characterise`` calls ``arcs::when`` for both. ``tests/check_leakage.rs``: a
       ``when`` of 1100 that lost A2 also admits 1000 and fails, naming it (71.96 against
       77.9 pW); ``check::leakage::tests`` (one state passes, the pair fails); the ``[[fault]]``
       ``tests/faults/when_drops_side_input.patch`` remakes the library and runs
       ``ibra check leakage`` on it.
   * - 8
     - Lint knows only VDD and VSS, so sky130's ``conb_1`` passes.
     - medium
     - ``--kit`` rails; in a cell with no transistors every signal port is an output.
     - ``tests/lint.rs``: both ``conb_1`` cuts of the chat thread are flagged naming R0 and R1,
       V0 and V1 (``--kit sky130`` rails); a 1 mV source is no wire; ASAP7 TIEHIx1 is clean.
       ``reports/lint_kits.md`` lints all 437 cells of sky130_fd_sc_hd.
   * - 9
     - FAx1 and MAJx2 operating points stall or fall back with the default solver.
     - critical
     - KLU in every deck, ``.nodeset`` from the switch level (a net nothing drives starts at
       mid-supply), any fallback an error.
     - ``tests/operating_points.rs``: all 16 states of AOI211xp5_R and both of BUFx8_R, on the
       whole extraction and on the merged one, and a forced fallback that fails; ``make checks``
       loads every starting state of the 27 cells of the delivery list on the whole extraction.
       The nodeset alone was not enough for FAx1 (row 20).
   * - 10
     - The CI budget was 1.6 to 3.5 times low.
     - critical
     - Sample sized by measured cost; stage times printed. One transient a toggle and a step
       that follows the neighbour's edges cut the cost, so the whole delivery list fits.
     - ``reports/ci_budget.md``: the clean-clone run of 3ab21b7 characterised all 27 cells on two
       cores in 845 s and ended green in 23 minutes; ``reports/char_cost.md`` and
       ``reports/step_study.md`` give the gain against the reference step.
   * - 11
     - A 1 ns window misses FAx1_R's slowest points.
     - high
     - Windows predicted from the neighbouring point, at most two extensions.
     - ``tests/windows.rs``: AOI211xp5_R at (5 ps, 0.36 fF) and (320 ps, 23.04 fF), and FAx1_R's
       slowest row at TT and SS with CON and SN from one toggle (at 320 ps and 46.08 fF, SN's
       delay is 935 ps at TT and 1.45 ns at SS, in windows of 2.45 and 4.20 ns).
   * - 12
     - libngspice keeps every plot (146 MB after 40 FAx1 runs).
     - high
     - Each plot is destroyed after its measurement; only the watched vectors are saved.
     - ``tests/memory.rs``: 200 transients, one plot held, resident size printed and bounded.
   * - 13
     - One job a cell does not fit AOI333xp33 (441 arcs).
     - medium
     - Jobs split by toggle: a cell whose toggles plan more than 2,500 transients a job runs as
       parts of whole toggles, and a join writes it from the grid points the parts stored in the
       result cache, where a missing point fails the join.
     - ``tests/split_jobs.rs`` (INVx1_R and AOI211xp5_R split and whole give the same bytes, a join
       without its parts fails); ``char::job::tests`` (AOI211xp5_R at its limit and one toggle
       past). ``make split-study``: AOI333xp33_R at TT took 90 minutes of wall time as one job
       (4,755 CPU s), and as nine parts the longest took 16 minutes and the join 42 s, with
       libraries identical byte for byte (the sweep report as committed at 1f55aad; ``make
       split-study`` now writes its table to ``build/reports/split_study.md``).
   * - 14
     - The kit's FF tables hold negative delays.
     - note
     - The delay measurement accepts an output crossing first.
     - ``sim::measure::tests::accepts_a_negative_delay``.
   * - 15
     - On the whole extraction the supply's branch current is round-off in the parasitic
       resistors.
     - critical
     - Leakage on the R-merged extraction, as the power that all sources deliver, read from the
       devices' own currents (row 2-19).
     - ``tests/leakage.rs`` (AOI211xp5_R 0000, 1000, 1100, 1101 and 1111 within 1% of 62.3,
       71.7, 77.9, 16.4 and 11.0 pW); ``check leakage`` on the R-merged netlist of its own
       (``tests/check_leakage.rs``, the same states and INVx1_R).
   * - 16
     - With the kit's header copied whole, its ``normalized_driver_waveform`` moved BUFx8_R's fall
       delay by 5.8%.
     - high
     - Header written attribute by attribute, with no driver waveform.
     - ``liberty::write::tests::library_has_our_content_only``; ``signoff run`` arcs on BUFx8_R.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - On the R-merged extraction the sources of BUFx8_R at A=1 sum to -3.3 pA with node 0 at
       VSS, past the 1 pA limit. The device model computes terminal currents through small
       internal resistances, so each terminal away from node 0 adds round-off of about 1e-16 of
       its voltage over that resistance (a 14-fin pmos_rvt with every terminal at 0.7 V reads
       -0.22 pA; at 0 V it reads nothing). Solver options do not move it.
     - high
     - A state that does not balance is run again with node 0 at VDD, then at mid-supply, and
       only a balanced reading is kept. The limit is not changed. Since row 2-19 the balance is
       judged on the devices' own currents at each net that no source fixes, which carries the
       same round-off of the models' internal nodes (BUFx8_R at A=1: Y sums to -4.07 pA with node
       0 at VSS). In the kit sweep six wide R cells balanced at no placing on the kit's cards
       (BUFx16f_R at A=1: Y at 11.5 pA). The leakage benches of characterisation and of
       ``check leakage`` now run the corner's cards at ``rdsmod = 2``, which puts the same 1 mOhm
       clamp inside the channel and leaves no internal node, and their first Newton rung is
       reltol 1e-9 with vntol 1 pV. Each bench rewrites the cards with its own code.
     - ``tests/operating_points.rs``: BUFx8_R at A=1 leaves Y off balance with node 0 at VSS on
       the kit's cards and balances with node 0 at VDD; FAx1_R at A=0 B=0 CI=1 balances at every
       placing within 0.5%; both BUFx8_R states and all AOI211xp5_R states balance.
       ``tests/leakage_wide.rs``: the eight wide states, off balance on the kit's cards at every
       rung and placing, balance on the leakage cards. ``check::leakage::tests::the_checks_cards_match_characterisations``.
   * - 18
     - Lint counted any transistor channel as a driver of its net. sky130's
       ``lpflow_decapkapwr_3`` with its KAPWR port cut leaves the nmos gate on a net whose only
       channel runs from that net back to itself, and no finding was given.
     - medium
     - A gate is driven when a port or a source reaches its net through resistors, inductors and
       channels; a bulk or a capacitor joins nothing.
     - ``lint::tests::channel_that_leads_back_to_its_own_net_drives_nothing``.
   * - 19
     - Linting the top cells of a file skipped sky130's ``conb_1``, because
       ``macro_sparecell`` places it.
     - medium
     - Every subcircuit that the kit names as a cell is linted as well as every top cell.
     - ``reports/lint_kits.md``: 437 cells of sky130_fd_sc_hd, ``conb_1`` among them.
   * - 20
     - FAx1_R at A=0 B=0 CI=1 falls back to gmin stepping on the whole extraction, with KLU and
       the switch-level nodeset, and still with every net of the cell seeded at the value that
       the transient-op fallback found. Newton cannot meet the default current tolerance of
       1 pA, because the device models' terminal currents carry round-off of a few pA there.
       It converges at 5 pA.
     - critical
     - The transient decks allow 10 pA, which is far below any switching current. Leakage keeps
       1 pA on the R-merged deck, where every state converges.
     - ``tests/operating_points.rs``: the state converges with the deck as written and falls
       back with the tolerance at 1 pA; ``make checks`` on FAx1 in R, L and SL.
   * - 21
     - With the largest time step set from the neighbour's edges, trap stops with "timestep too
       small" on some points (AOI211xp5_R A1 at 10 ps and 11.52 fF with 5 and 8 ps, at 10 ps and
       1.44 fF with 10 ps; XNOR2xp5_R at 20 ps and 11.52 fF with 7.96 ps). With ``ngspice -b``
       the XNOR2xp5_R point stopped with its input as a PWL and ran with it as a PULSE.
     - high
     - Inputs are PULSE sources. A point that stops this way is run again at its step, held through
       the input edges and kept off slivers before the ramp corners, and if refused again, at the
       reference step when its step was above it. Each rerun is counted and logged, and any other
       failure stays an error.
     - ``tests/step_rules.rs``: the three trap cases stop, and the rule reruns each once with the
       held step; at 11.52 fF its value is within 0.5% of the reference run's. At 1.44 fF the
       test's 10 ps step is 5.6 times what the default rule gives, and the held rerun's rise
       transition is 2.2% off, which is printed and not asserted. Gear at 5 ps and 0.36 fF runs but
       its transition is 3.6% off. ``tests/held_step.rs``: four refused points of the R sweep at
       TT, each within 0.05% of a run at 0.1 ps.
   * - 22
     - Seeded at mid-supply, the inner nodes of off stacks make FAx1_R and FAx1_L at A=B=CI=1
       fall back to gmin stepping on the R-merged leakage deck, with current tolerances up to 1 nA.
     - high
     - A net that nothing drives is seeded at the rail of the channels that reach it.
     - ``char::fixture::tests::seeds_follow_level_and_the_kind_of_channel``; every state of
       FAx1 in R, L and SL converges without a fallback in ``make lib``.
   * - 23
     - A stored state set by nodesets alone misses its operating point on the extracted netlist:
       DFFHQNx1_R at CLK=1 D=0 holding a 1 falls back to gmin stepping and settles in the other
       state, with nodesets on every cell-level and nested net, and Z nets at mid-supply or at
       the rail of their channels. Held by ``.ic`` on its storage nets alone it still falls back.
     - high
     - A sequential transient holds every net at the state's levels with ``.ic`` while the
       operating point is found, and checks the state just before the edge, after the hold is
       released. Leakage needs a true operating point, and there the R-merged deck converges
       with nodesets (finding 2-18).
     - ``ibra check arcs`` on ``cells/seq.txt`` in R, L and SL at TT, SS and FF, every edge from
       every state with no fallback (``make checks`` at TT in CI);
       ``tests/seq.rs``: ``check_arcs_runs_every_edge_from_every_state``.
   * - 24
     - A clock arc timed from a state held by ``.ic`` keeps the mid-supply charge of the nets
       that the state leaves floating: DHLx1_R's clock to Q fall at TT came out 6% fast against a
       run that wrote the state with the clock (39.94 against 42.73 ps at 20 ps and 1.44 fF), and
       signoff failed it between points at TT and SS.
     - high
     - Each clock arc starts from a state where those nets are driven and reaches the measured
       state by the machine's shortest sequence of input edges, then times the clock's edge.
     - ``tests/seq_direct.rs``: DFFHQNx1_R's clock to QN, both edges, within 0.01 ps of a direct
       ``ngspice -b`` run that writes the state with the clock (``tests/cases/seq``), and
       DHLx1_R's D to Q within 0.03 ps; CI's ``signoff run`` passes every arcs item of both cells
       at TT, SS and FF.

Second round of the design review
----------------------------------

The second round read the plan with its sequential cells and the new leakage reading. Its findings
keep the review's numbers, marked 2- here. The rows of the sequential cells that are not built yet
name the pending rows that hold them open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2-17
     - The pushout criterion has no clock-to-output delay for a latch (DHLx1_R: Q follows D by
       22.3 ps whatever the setup), and ICGx1 with GCLK held low and removal have no output edge.
     - critical
     - The criterion is chosen from the state machine.
     - ``seq::constraint`` picks the pushout on the clock for a flip-flop's setup, hold and pulse
       width, the pushout on the data pin for a latch's setup, and the excursion for a latch's hold.
       ``make constraints`` at TT checks DHLx1_R's and DFFHQNx1_R's tables against
       ``ibra check constraints`` (``reports/seq_constraints.md``). They are not in CI's libraries,
       and ICGx1, recovery and removal are not built: ``ibra:build:seq_constraints``.
   * - 2-18
     - Stored states of DFFHQNx1_R miss their operating point with nodesets on driven nets only
       (four of eight fall back to gmin stepping, three settle in the other state).
     - critical
     - Every net gets a nodeset, and ``check leakage`` writes the state with a short transient.
     - ``tests/seq_leakage.rs``: on the R-merged leakage deck, with every merged net seeded and Z
       nets at mid-supply, all eight states of DFFHQNx1_R converge on the first attempt (node 0 at
       VSS, the finest tolerance) in their own state, 190.13 and 163.15 pW at CLK=0 D=0, and each
       of those two seeded for the other value settles there and fails, naming the state;
       ``char::leakage::tests::stored_nets_are_judged_within_ten_percent_of_their_rail``.
       ``ibra char`` writes a ``leakage_power`` group for each of them.
       ``tests/check_stored.rs``: ``check leakage`` writes each of DFFHQNx1_R's eight states with
       its own transient, seeds the operating point from its end and reads 190.13 and 163.15 pW at
       CLK=0 D=0 as ``ibra char`` does, and a library with those two ``when``\ s swapped fails,
       naming both; ``check::stored::tests``; ``make leakage`` on CI's sequential libraries at TT,
       SS and FF.
   * - 2-19
     - The sources' 1 pA balance cannot hold on wide cells (BUFx8_L at A=1: -4.98 pA with node 0
       at VSS, 1.11 pA at VDD, -1.49 pA at mid-supply), which left BUFx8_L at TT and FF, BUFx8_R at
       SS and FAx1_L at FF out of the library. Reading the devices' values instead counts the body
       current twice with ``isub`` and misplaces currents when the channel runs reversed.
     - high
     - Leakage in ``ibra char`` and in ``check leakage`` is read from the devices' own ``ids``,
       ``igd``, ``igcd``, ``igs``, ``igcs``, ``iii``, ``igidl`` and ``igisl``, placed on the
       terminals by the sign of V(d) - V(s) as the kit file lists them, without ``isub``. The
       guard is a 1 pA balance at each net that no source fixes. Newton's reltol of 1e-3 can stop
       with such a net a few pA off (BUFx8_L at SS, A=0: -1.81 pA at every placing), so a state
       runs again at 1e-6 before it is given up.
     - ``tests/device_currents.rs``: ``nmos_terminal_currents_match_their_sources_in_both_orientations``
       (one ``nmos_lvt`` with its drain high and then its source high, every terminal within
       0.2 pA of its source's branch current, and ``igd`` with its sign swapped, ``isub`` counted
       or the values read in the card's frame each more than 1 pA off);
       ``tests/leakage_wide.rs``: ``one_device_reads_the_same_on_the_kit_and_leakage_cards`` (the
       same device on the leakage cards, every terminal within 0.001 pA of its source);
       ``tests/leakage.rs``: ``leakage_from_the_devices_own_currents`` (BUFx8_L at A=1 accepted
       at TT and FF); ``char::leakage::tests::residual_just_past_the_limit_fails`` and
       ``check::leakage::tests::a_net_off_balance_by_just_over_a_picoampere_fails`` (0.99 pA off
       passes and 1.01 pA fails, either way, and the check's test also fails an ``ids`` with its
       sign swapped, naming the net); ``char::leakage::tests::a_swapped_sign_fails``;
       ``char::leakage::tests::places_values_by_the_channel_direction`` and
       ``check::leakage::tests::places_values_in_the_model_frame`` (n and p devices, both
       orientations); ``make release`` with no cell left out. Each of the round's covering cases
       has a test. BUFx8_L at A=1 is accepted by ``ibra char`` only, and ``check leakage`` reads it
       in ``make leakage`` with no test of its own.
   * - 2-20
     - The clock rule finds no clock in a master-slave flip-flop, whose master follows D while
       CLK is low.
     - high
     - Pins are classified on the reduced machine.
     - ``ibra check function`` on the 33 cells of the kit's sequential Liberty
       (``cells/kit_sequential.txt``) in R, L and SL, 99 cells, run in CI by ``make checks``.
       ``make seq-function-report`` writes its table to ``reports/seq_function.md``. The machine
       is reduced by ``seq::machine::Machine::classes``, and ``seq::infer`` proves each model
       against the transistors' machine before it is used. DFFHQNx1 and DFFLQNx1 come out as
       ``ff`` on CLK rising and falling, DHLx1 and DLLx1 as ``latch`` enabled while CLK is high
       and low, SDFHx1 with ``next_state`` "(D * !SE) + (SE * SI)", DFFASRHQNx1 with clear
       "!RESETN" and preset "!SETN", and ICGx1 as ``latch_posedge_precontrol`` with its
       ``statetable``. ``seq::infer::tests`` infers a switch-level master-slave flip-flop as an
       ``ff`` with its master merged away, and ``tests/seq.rs`` prints each form with ``discover``.
   * - 2-21
     - Setup search from 10 ps away needs more than 10 trials (DFFHQNx1_R loses capture below 8 ps).
     - medium
     - Start from two neighbours' extrapolation, at most 14 trials.
     - ``seq::search::tests::converges_to_the_pushout_point_within_seven_trials`` and
       ``fourteen_trials_pass_and_fifteen_fail``; ``scripts/bench_constraints.sh`` reports the
       trials per entry of the four cells.
   * - 2-22
     - Found at review before the round: a review run stopped two cells outside the delivery list
       with ``Warning: singular matrix: check node n.x1.nm3#t`` (XOR2xp5_SL at SS, A to Y with
       B=1, at 10 ps and 23.04 fF; OA211x2_L at FF, C to Y with A1=1 A2=0 B=1, at 10 ps and
       92.16 fF). ``#t`` is not the thermal node: with shmod = 0 the model collapses ``t`` to
       ground, and ngspice names the remaining internal nodes one place off, so ``#t`` is the
       internal drain. At the sweep's large trap step inside the input ramp, Newton runs off to
       tens of volts and beyond, BSIM-CMG returns NaN, KLU finds no pivot, and every shorter retry
       starts from the same iterate until "timestep too small". The session reported only the
       first line, so the rerun rule for that message never fired.
     - high
     - None of the deck options and instance parameters tried (a fifth terminal on node 0, Sparse
       instead of KLU) lets the point run at its step, so a point that stops with a singular matrix is run again
       as one that stops with "timestep too small" is (finding 21), and its value comes only from
       a run that ends clean.
     - ``tests/singular_matrix.rs`` (each point fails at its large step and is rerun once with the
       held step, within 0.1% of the reference run); ``char::nldm::tests::only_a_refused_larger_step_is_run_again``.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every single-input toggle of FAx1 flips SN, so a lost CON arc still counts as a confirmed
       SN arc and no CON non-arc is ever judged.
     - high
     - Confirmation classifies each input, output and side vector separately. In every toggle's
       transient the observed arcs are taken from all outputs, without the prediction, and the
       non-arc limits apply to the output concerned alone.
     - ``check::arcs::tests::a_lost_arc_of_a_second_output_fails`` (one output flips on every
       toggle, the other's arc is lost and named); ``make checks`` on FAx1 in R, L and SL.
   * - S2
     - A cell and flavour outside the CI sample is never checked, and shrinking the sample could
       drop cells from the delivered library.
     - high
     - The delivery list (``cells/brief.txt`` with INVx1 and NAND2xp5, in R, L and SL) is kept
       apart from the CI sample, and ``make release`` builds it whole and runs ``signoff run
       --release`` on it.
     - ``make release``; it cannot pass while ``signoff/pending`` holds a row.
