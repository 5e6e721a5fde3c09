Design review findings
======================

The plan (igrc architecture) was examined before any code was written, and the eleven findings R1 to R11 are recorded in the Design review of the igrc plan. The plan now carries the fix of each finding. This table gives, for each finding, the case that failed, its severity, the fix and the test or run that covers it in the project.

R1, R2, R3, R4, R5, R7, R8, R9, R10 and R11 are covered now. R6 belongs to a part that is not built yet, and its entry names the step of the order of work (igrc architecture, Order of work) that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Doubling the length of the GCLK pull-down devices in dlclkp_2 slows the CLK to GCLK arcs enough to be caught, but the plan had no fault entry for it.
     - high
     - A fourth fault entry doubles l of the two pull-down fingers in the netlist that igrc prepares, recharacterises dlclkp_2 at tt and must fail signoff's arcs check on the CLK to GCLK fall arc. signoff keeps simulating the kit's own netlist.
     - The ``[[fault]]`` entry of signoff/igrc.toml. Its patch, tests/faults/gclk_pulldown.patch, doubles l of X4 and X14 (the two nfets between GCLK and VGND) in the netlist that ``igrc kit`` writes, and its build recharacterises dlclkp_2 at tt into the copy's lib/. In the sign-off of CI run ci-20261220T121850Z, the faults check caught it on arcs item sky130_fd_sc_hd__dlclkp_2/tt/delay/CLK-GCLK/fall, where the table gives 141.2 ps at a slew of 11.29 ps and a load of 7.575 fF and ngspice 114.9 ps (+22.9%, 5.74 ps allowed). The build took 440 CPU-seconds (cargo build of the patched crate, ``igrc kit`` and the one cell and corner).
   * - R2
     - With the reduced and the detailed form of a net in one SPEF file, OpenSTA 3.1 keeps only the form read last and gives no warning. A net could then be timed on its pin capacitance alone, or the written pi could never reach timing.
     - high
     - Each net is written to two files (NAME.rnet.spef and NAME.dnet.spef), and each is timed in its own OpenSTA session. The ``*R_NET`` session confirms with report_dcalc that the written pi is used, and gates rising arcs only, because OpenSTA 3.1 times a falling output into an ``*R_NET`` on the receiver pin alone. Paths are timed in OpenSTA from the ``*D_NET``.
     - ``igrc reduce`` writes the two files of every net and reads each in its own session (reference manual, SPEF, Check). The test ``opensta_reads_both_forms_of_the_example_lines`` in src/spef/sta.rs times both forms of two example lines, and ``a_run_writes_checks_and_reports_every_net_and_a_failed_one_writes_no_report`` in src/nets/tests.rs runs the command on six real nets with two sessions each. The CI step ``reduce`` runs the same check on the 352 unseen nets of all eight driver pins, each with igrc's Liberty. The falling wire delay of every ``*R_NET`` is listed as 0 ps in the reduction report (Reduction, section OpenSTA read check).
   * - R3
     - At ss, ngspice on the plain netlists cannot come within the 25% median bound of the kit's tables, because the kit's ss tables are 2.0 to 2.7 times its tt tables while the combined models give 1.6 to 1.7. At tt and ff the median error lies close to the bound.
     - high
     - The specification compares ss with the kit, and the median pools the delays and slews of a corner. The ss Liberty misses the bound, so it is left out of the signed-off library and listed, and gate 1 withholds every ss driver model of a cell that misses.
     - signoff's reference check at tt and ff (reports/kit_median.md). At ss it gave 30.1% in ``signoff run --only reference`` at commit 84b3bbe, and signoff/igrc.toml then gave ss no lib. signoff/pending lists ss as igrc:liberty:ss/present, and the test ``every_corner_left_out_stands_on_signoff_pending`` holds each corner without lib to such a row. Gate 1 at ss in ``igrc drivers`` run local-20261221T0300Z (reports/drivers.md).
   * - R4
     - All eleven cells at three corners with constraint searches, the studies run twice and the fault copies need about 335 CPU-minutes, far beyond the 60 minutes that CI is allowed.
     - high
     - CI rebuilds a fixed sample of the Liberty, and signoff's rebuilt check holds the committed Liberty to it. The studies run only as signoff's benches, each table or search table is one deck, and the budget is 60 CPU-minutes, recorded per step.
     - The benchmark in reports/benchmark.md: 88.0 CPU-minutes for the whole of CI run ci-20261221T031115Z on an 8-core machine with nothing else running, of which the characterisation of the sample took 18.9 and the sign-off, with the six wire benches and the three faults, 34.8. That is above the budget, and it stands on signoff/pending as perf:ci-budget. CI run ci-20261220T121850Z had taken 37.9 CPU-minutes on another machine, on which the same characterisation took 9.3, so the figure depends about twofold on the machine. CI rebuilds the fixed sample (dfrtp_4 and dlclkp_2 at tt, clkbuf_8 at ff), and signoff's rebuilt check holds the three committed files to it (3 of 3 in that run). The whole library, all eleven cells at three corners, is characterised by ``igrc run`` outside CI (run local-20261220T1036Z).
   * - R5
     - The wire check measured delay from the cell's input. The 5% bound on a flop's clock-to-Q delay is larger than the whole delay of a short wire, so a reduction that lost the wire would still pass.
     - high
     - The reduction is judged on its own part: the delay from the driving point's 50% crossing to the far end's 50% crossing and the far-end 20 to 80% slew, each within 5% or 2 ps of the ladder run. The delay from the cell's input is reported, and gates the driver-plus-wire check.
     - ``igrc bench wire`` prints the worst near-to-far delay and far-slew errors as shares of the wire bound, and the input-to-far error in % beside them (reference manual, Wires, Wire check). The spec rows wire_delay_* and wire_slew_* of signoff/igrc.toml bound the shares of dfrtp_4 Q and sdlclkp_4 GCLK at tt, ss and ff, and all passed in the ``signoff run --only spec`` of commit b7d56e1 (worst 0.2857 and 0.4556). The tests ``a_point_just_past_the_bound_fails_and_one_just_inside_passes`` and ``the_worst_point_is_found_in_either_order`` in src/wire/check.rs hold the bound and the picker.
   * - R6
     - Bakoglu's repeater count with clkbuf_1's resistance and capacitance predicts far more repeaters on a long met2 line than the transistor-level sweep puts at its minimum. The clkbufs are two-stage buffers with a delay of their own, and their input capacitance does not scale with size.
     - high
     - Bakoglu's closed form with each size's own t_h, R_h and C_h from igrc's fits, and the size with the lowest predicted delay chosen. The textbook form is reported beside it.
     - Not built yet. Repeater planning (use case 4, step 5).
   * - R7
     - A two-pole far end built with XSPICE s_xfer stopped ngspice with "Timestep too small" on the short unseen wires, whatever the integration settings.
     - high
     - Each pole is a first-order section in the deck (a VCCS into a capacitor with a conductance in parallel), and a B source sums the sections. igrc's exact response of the poles is a second method at one point.
     - decks/wire_model.sp builds the two sections and the B source. The test ``the_bench_matches_a_hand_built_deck`` in src/wire/check.rs holds the model deck within 0.1% of the same elements written out with numbers, through ``igrc bench wire``. The 264 model points of dfrtp_4 Q and sdlclkp_4 GCLK at three corners in the spec run of commit b7d56e1 ran with no "Timestep too small", the 70 um wires included. ``the_exact_response_matches_the_model_deck`` in src/wire/second.rs is the second method on the 1200 um met1 wire, and it fails with the poles or residues swapped or doubled.
   * - R8
     - Every wire needs its own netlist, so one deck per table did not apply, and the wire check would have loaded the models in hundreds of ngspice processes per pass.
     - medium
     - One fixed-topology deck for the wire check whose element values are parameters, so that every wire and load of one cell and corner runs in one process. Each via stack is merged into one resistance, and a test checks that the totals still equal Magic's.
     - ``igrc wires`` merges each via stack into one resistance in the ladder (reference manual, Wires, Ladder), and the test ``magic_extracts_a_straight_and_an_l_wire_and_writes_nothing_under_the_kit`` in src/wire/mod.rs expands the ladders of a straight and an L wire from Magic's own output and requires their totals to equal Magic's. ``igrc wires`` also fails any layout whose expanded ladder differs from Magic's totals by more than 1e-9 of them. The fixed-topology deck decks/wire.sp runs every wire and load of one driver cell and corner in one ngspice process. The test ``parametric_deck_matches_a_written_out_ladder`` holds it within 0.1% of the same ladders written out element by element, and the 44 unseen points of dfrtp_4 Q at tt (22 wires from Magic, 5 and 25 fF) all simulated in one process with every measure found (run wires-smoke, 188 CPU-seconds). The wire check itself is part 3 of use case 1.
   * - R9
     - signoff runs bench commands side by side. Two benches would overwrite each other's run folders, and each would start one worker per core.
     - medium
     - A bench command passes ``--run-dir $SIGNOFF_DIR --jobs 1``, and igrc keeps its run folders under that directory.
     - Both wire benches of signoff/igrc.toml run ``igrc bench wire ... --run-dir $SIGNOFF_DIR --jobs 1``, and each pin runs in $SIGNOFF_DIR/CELL_PIN/ with its decks one after the other. The spec run of commit b7d56e1 ran the six benches with ``-j 2`` side by side, each in its own folder. ``the_bench_matches_a_hand_built_deck`` runs the bench into its own run folder.
   * - R10
     - Magic writes the .ext files of placed kit cells into the kit's own folder. Parallel layouts then race on the same files, and a read-only kit fails.
     - medium
     - The Magic template sets ``extract path`` to the worker's run folder, so nothing is written under the kit.
     - magic/wire.tcl sets ``extract path`` to the layout's own folder, build/run/RUN/wires/NAME/, and searches only the kit's mag folder for cells. The test ``magic_extracts_a_straight_and_an_l_wire_and_writes_nothing_under_the_kit`` lists the kit's mag folder (names, sizes and times) before and after two extractions and requires the two listings to be equal.
   * - R11
     - SPEF written in kohm would hide the fault that reads Ohm as kOhm. That fault scales only R1 of the pi, which makes the model faster rather than slower, and the swapped-pi fault stays below the bound on the wires first planned.
     - medium
     - SPEF is written in OHM, FF and PS whatever the Liberty's units. The reader is tested on OHM and KOHM files and on a garbled unit line. The unseen set holds long thin wires, where c_far is several times c_near, and each fault entry names the item it fails.
     - The writer's units are held by the test ``the_reduced_form_is_in_ohm_ff_and_ps`` in src/spef/writer.rs, and the reader's by ``ohm_and_kohm_fixtures_read_back_the_same_net`` and ``a_garbled_unit_line_fails_at_its_line`` in src/spef/reader.rs. ``opensta_exposes_a_pi_read_in_the_wrong_unit`` in src/spef/sta.rs finds a pi written in OHM and read as KOHM. The unseen set holds met1 and met2 wires of 1200 and 2400 um. The ``[[fault]]`` entries spef_kohm and pi_swap of signoff/igrc.toml name the rows wire_slew_dfrtp_4 and wire_delay_sdlclkp_4. In the sign-off of CI run ci-20261220T121850Z, as in run ci-20261220T100051Z before it, the faults check caught both at every corner, the kOhm fault with slew shares of 15.615 to 16.276 and the swap with delay shares of 1.315 to 1.6246, the swap's worst on the met2 2400 um wire (reference manual, Wires, Faults).

Review of the plan, second round
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 35 35

   * - case
     - status
     - rule that the constraint searches must follow
     - covered by
   * - 1: the one constraint pass rule is wrong for removal and for clock gates, and accepts outputs that fall back
     - fixed
     - The expected outcome is defined for each constraint. Where the output must stay, its glitch is bounded and its final state is checked. Where it must change, the 10% delay limit holds and the new value must be held to the end of the cycle. Removal on dfrtp_4 must keep Q at 0, and a disabled clock gate must keep GCLK low.
     - On dfrtp_4, removal is judged as an output that must stay, with its glitch bounded and its final level checked. An output that must change has to hold its new level to the end of the cycle, so one that crosses and falls back fails. The tests in src/characterise/constraints.rs cover a glitch just inside and just past glitch_pct and an output that crosses and falls back, and ``igrc check`` runs the removal table at its value and 1 ps below it. On the clock gates, a disabled gate must keep GCLK low through the whole clock pulse (glitch bounded, final level checked) and an enabled one must pass the whole pulse, and ``igrc check`` runs every GATE table and the CLK pulse width of dlclkp_2 at its written value and 1 ps below it (reports/checks.md).

Review of use case 1
--------------------

These findings come from the design review of use case 1. ``igrc wires`` (part 1), ``igrc reduce`` with its SPEF and OpenSTA read check (part 2) and the wire check with its bench (part 3) are built, and every finding is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - OpenSTA 3.1 times a wire given as ``*R_NET`` at 0 ps with dmp_ceff_two_pole and with arnoldi, because it drops the ``*Q`` and ``*K`` lines.
     - high
     - The ``*R_NET`` form is timed with dmp_ceff_elmore and the ``*D_NET`` form with dmp_ceff_two_pole.
     - The session of each form sets its calculators in order, and only the first gates it (reference manual, SPEF, Check). check_reduced in src/spef/sta.rs refuses an ``*R_NET`` session that was not timed with dmp_ceff_elmore first (test ``only_dmp_ceff_elmore_gates_the_reduced_form``), and check_detailed does the same for dmp_ceff_two_pole on a ``*D_NET``. The reduction report (Reduction, section OpenSTA read check) lists the wire delays of dmp_ceff_two_pole and arnoldi on every ``*R_NET`` as 0 ps without gating on them. The test ``opensta_reports_the_load_written_in_each_form_of_a_real_net`` finds a rising wire delay above 0 ps in each form of a real net. Note that in OpenSTA 3.1 ``set_delay_calculator`` after ``read_spef`` deletes the pi read from an ``*R_NET``, so the session sets each calculator first and then reads the file again.
   * - U2
     - On a clean clone the wire benches find no ladders or SPEF.
     - high
     - A CI step before signoff runs ``igrc wires`` and ``igrc reduce`` once on the unseen set of every bench driver.
     - .ci/run has the step ``wires``, which runs ``igrc wires --set unseen`` on the 176 unseen layouts of the eight driver pins, and right after it the step ``reduce``, which runs ``igrc reduce --set unseen`` on their 352 nets with the OpenSTA read check. Both run before signoff, record their CPU time and stop CI when they fail, and any OpenSTA warning fails the read check. ``igrc bench wire`` reads those ladders and nets, builds nothing and fails on a missing or garbled file before any deck runs (test ``the_bench_stops_on_a_missing_or_garbled_file_before_any_deck`` in src/wire/bench.rs). The spec run of commit b7d56e1 ran on the files of an ``igrc wires`` and ``igrc reduce`` of the unseen set (run prep).
   * - U3
     - OpenSTA cannot link a net whose driver has no Liberty yet.
     - medium
     - The OpenSTA read check runs on the drivers whose Liberty exists, and the others stand on signoff/pending by name.
     - ``igrc reduce`` runs the read check on the nets of every driver whose cell has igrc's Liberty in lib/tt/, which is now every one of the eight driver pins. A driver without Liberty would stand on signoff/pending as ``plan:sta-read:CELL``, and the test ``every_driver_without_liberty_stands_on_signoff_pending`` requires those rows to match the missing Liberty (reference manual, Reduction of an extracted net, Nets of the wire sets).
   * - U4
     - The Elmore row needs a true step. A PULSE with zero rise takes tstep as its rise and leaves the sign of the margin to solver noise.
     - medium
     - The source is at full swing from t = 0 with the capacitors at 0, or rises in under 1/100 of the smallest node Elmore delay with the end of the rise set as a breakpoint.
     - decks/elmore_step.sp holds the source at 1 V from t = 0 and starts the transient with ``uic``, at ``reltol`` 1e-6 with a largest step of 1/100 of the smallest node Elmore delay (reference manual, Wires, Elmore margin). The test ``every_node_of_a_short_ladder_keeps_a_clear_margin`` in src/wire/elmore.rs requires a margin above 0.2 of the Elmore delay at every node of the 70 um met1 ladder at 5 and 25 fF. The spec rows wire_elmore_dfrtp_4 and wire_elmore_sdlclkp_4 passed in the spec run of commit b7d56e1 with 0.1406 and 0.1400 ps over every node of the 44 unseen points.
   * - U5
     - The CPU budget comes to about 47 CPU-minutes after use case 1, and 66 once use case 2 reruns the same references.
     - medium
     - One bench runs each reference once and prints both the wire-check figures and, later, the driver-plus-wire figures.
     - Each bench keeps its reference run, with the decks, the logs and reference.json, in its run folder for the driver models to reuse (reference manual, Wires, Wire bench). The CI driver sample is dfrtp_4 Q and sdlclkp_4 GCLK, because the faults need them and the six other driver pins at three corners took 20.4 CPU-minutes in ``igrc wire-check`` run local-20261220T094231Z, which would not fit beside a CI of about 40 to 50. Those pins run in ``igrc wire-check``, which ``igrc run`` ends with, and no bound is eased for them. In run ci-20261220T100051Z, .ci/run on two cores with ``--jobs 2``, the six sample benches took 194.9 CPU-seconds of ngspice and the benches of the two wire faults 251.2, and the whole run 39.9 CPU-minutes with an incremental build. In CI run ci-20261220T121850Z, with a clean build and all eleven cells in lib/, the six benches took 165.3 CPU-seconds and the whole run 37.9 CPU-minutes. In CI run ci-20261221T031115Z, on a machine that takes about twice the CPU time for the same characterisation, they took 389.0 CPU-seconds and the whole run 88.0 CPU-minutes (reports/benchmark.md). The extraction took 5.70 CPU-minutes for all 400 layouts in run local-20261220T024753Z (the wires report), about 0.85 CPU-seconds a layout, so the 176 unseen layouts of CI need about 2.5 CPU-minutes. The reduce step, with the OpenSTA read check of all 352 unseen nets, took 37.2 CPU-seconds in CI run ci-20261220T121850Z.

Review of main at commit 800a39b
--------------------------------

A review of main at commit 800a39b tried igrc as a new user would, with bad input, interrupts, edited files and a wire set of its own. The cases below were handled wrongly or not at all, and each is now covered as given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - Two legs 1e-10 um apart were laid out twice, and an unseen wire 1e-10 um off a training wire passed as unseen, because lengths were compared as floats.
     - A leg must lie on the 0.005 um layout grid exactly as written, and wires are compared in grid steps when the configuration loads. The refusal names file, key and value.
     - ``legs_off_the_layout_grid_or_past_the_longest_name_file_key_and_value`` in src/config.rs with tests/cases/config/twin_legs.toml, and ``legs_on_the_grid_as_written`` in src/wire/layout.rs (commit d55fe3c).
   * - 2
     - A leg of 1e9 um passed the configuration and Magic ended on signal 11.
     - A leg is refused at load beyond 100000 um. Magic 8.3.629 stops drawing past 128061.58 to 135707.815 um, from bisection runs r17-config-bisect-s, -x and -l (reference manual, Wires, Configuration).
     - The same test with tests/cases/config/long_leg.toml, 100000.005 um refused and 100000 um accepted.
   * - 3
     - ``igrc bench wire`` exited 0 while printing a slew share of 12.66.
     - The bench prints every line and then exits with status 1 when a figure is past the bound of its spec row. signoff reads no figure from a command that exits non-zero, so in CI run ci-20261220T170450Z neither wire fault was caught. signoff's entries therefore pass ``--figures-only``, with which the spec rows judge the figures and the status reports a failed run alone.
     - ``a_figure_just_past_its_bound_is_a_miss_and_one_just_inside_is_not`` in src/wire/bench.rs, and ``the_bench_matches_a_hand_built_deck`` in src/wire/check.rs, which holds a share of 1.0001 to a failure and to status 0 with ``--figures-only``. The faults check passed 3 of 3 in ``signoff run --only faults`` at commit 63665d3.
   * - 4
     - An interrupted ``igrc wires`` exited 130 with no message and left part of a set, which ``igrc reduce`` took together with older ladders.
     - Each ladder records its run and the hash of Magic's netlist, a set record is written last, and ``igrc reduce`` refuses a set without its record or with ladders of another run. build/spef has a set record of its own, which ``igrc bench wire`` and ``igrc wire-check`` require. An interrupt names what it leaves. The handler now waits only for the children it killed, because a worker that started Magic after the kill had left it waiting.
     - tests/sets.rs: ``an_interrupted_wires_run_says_so_and_its_set_is_refused``, ``a_mixed_wire_set_is_refused`` and ``spef_of_a_failed_or_interrupted_reduce_is_refused``. ``the_handler_waits_only_for_the_children_it_killed`` in src/run.rs.
   * - 5
     - An interrupted ``igrc wire-check`` removed its report and left the earlier run's histograms.
     - Report and histograms are staged together and moved into place with interrupts held back, and an earlier run's are removed first.
     - ``a_failed_wire_check_leaves_no_report_or_histograms`` in tests/sets.rs, and ``report_and_histograms_are_put_in_place_together_or_not_at_all`` in src/wire/wire_check.rs.
   * - 6
     - A truncated or replaced Magic netlist in build/wires went unnoticed, because ``igrc reduce`` reads only the ladders.
     - The ladder keeps the sha256 of Magic's netlist, and a mismatch is refused with both paths.
     - ``a_changed_magic_netlist_is_refused_with_both_paths`` in tests/sets.rs.
   * - 7
     - ``--corner typ`` named no corner of the configuration, and an unknown cell left build/run/local and its lock behind.
     - Cells, corners, pins and sets are checked before any folder is made, and a refusal lists the configuration's names.
     - ``unknown_names_are_refused_before_any_folder_or_lock`` in tests/arguments.rs and ``unknown_names_list_those_of_the_configuration`` in src/config.rs.
   * - 8
     - ``--jobs 0`` was described for the configuration key only.
     - One help text serves every ``--jobs``.
     - Commit 96f5215.
   * - 9
     - Magic gave 52.62108 and 52.62107 fF for one L wire in different runs.
     - The Wires manual (Extraction) gives the precision of a rerun, 2e-7 of a ladder's capacitance, from runs repeat-1 to repeat-7. In run repeat-6 a layout failed on a kit cell's file lock, so the template turns Magic's locking off.
     - Commit 0a4331e, with ``layouts_neither_take_nor_heed_the_kit_cells_locks`` in src/wire/mod.rs.
   * - 10
     - A far end that had not reached its slew threshold in the first settle stopped the deck on a failed measure, naming no point.
     - An edge is measured only once the far end has crossed every threshold, so the point goes to the next settle, and a stop names driver, wire, load and edge.
     - ``a_far_end_slower_than_the_first_settle_is_measured_in_a_later_deck`` and ``a_stop_names_the_point_and_the_edge`` in src/wire/deck.rs, and the case of the review (met2 3 mm at 15 and 40 fF from dfxbp_1 Q_N at ss), which settled in the third deck in run r17-settle-issue-new.
   * - 11
     - Q and Q_N of dfxbp_1 each carried the whole energy of a clock event, which OpenSTA's report_power adds twice.
     - Each pin writes half of the event's energy, with both outputs loaded in the decks (reference manual, Characterisation, Internal power). lib/ holds dfxbp_1 of run r17-energy-lib. The energy of the input edge itself stands in the related pin's table and in the output's, which signoff/pending lists as power:input-edge-twice.
     - ``paired_outputs_count_each_event_once`` in src/characterise/power.rs and ``dfxbp_1_report_power_agrees_with_ngspice`` in src/characterise/toggling.rs, where report_power lies 12.7% above ngspice with the new Liberty and 67.5% with the old.
   * - 12
     - src/main.rs held helpers of its commands, and src/config.rs imported ``steps_for`` from the constraint search.
     - main.rs holds the command table and dispatch. Each helper lives with its command, and ``steps_for`` lives in src/config.rs.
     - Commit adc836b.

Review of the use case 2 to 5 work items
----------------------------------------

These findings come from the design review of the driver models, the extraction check, repeater planning, the inductance screen and the timed paths. Part 1 of use case 2 (the sweep, the Thevenin fit and gate 1) is built, and D2 and D4 are covered. D1, D3 and D5 belong to parts that are not built yet, and each names the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The alpha-power stage took the devices with a drain on the output net, which misses the fingers that the kit writes with the output as the source, and its current had no cut-off region.
     - high
     - Every device with one diffusion on the output and the other on a rail, turned so that the output is the drain, and a smooth max(V_GS - VT0, 0) as overdrive.
     - Not built yet. The alpha-power model (use case 2, part 3).
   * - D2
     - The kit's loads reach past igrc's end load on eight pins, so gate 1 would need points outside the fitted range.
     - high
     - The sweep's slews and loads span both igrc's index and the kit's, and a point outside is refused by name.
     - ``the_sweep_covers_the_kit_index_of_every_pin_at_every_corner`` in src/driver/sweep.rs, on all eleven cells, where dfxtp_1 Q at tt ends at the kit's 0.162 pF and every pin at ss at the kit's 5 ns slew. ``a_slew_or_load_just_past_the_fitted_range_is_refused`` in src/driver/thevenin.rs. In run local-20261221T0300Z every kit point of every model at tt, ss and ff was evaluated (reports/drivers.md).
   * - D3
     - The resistance-swap fault could not fail dfrtp_4's row by value.
     - high
     - The bench renders each playback subcircuit from its record on every run, and the fault's build is ``cargo build`` alone.
     - Not built yet. The driver-plus-wire check (use case 2, part 2). The bench already reads each model from its record and fails on one neither written nor withheld (``a_model_neither_written_nor_withheld_fails_by_name`` in src/driver/bench.rs).
   * - D4
     - The Thevenin Rd is no drive resistance, and a fit of it can be nearly flat.
     - medium
     - The drive resistance and intrinsic delay are the slope over ln 2 and the intercept of the 50% delay against load, per input slew, and the fit reports the range of Rd within 10% of the least residual.
     - src/driver/drive.rs with ``a_straight_delay_gives_back_its_resistance_and_intercept``, and ``range_around_the_least_in_both_orders`` in src/driver/thevenin.rs. reports/drivers.md of run local-20261221T0300Z gives both figures and the Rd range of every model.
   * - D5
     - The benches of the later studies read models that CI did not build.
     - high
     - CI builds exactly the models that the benches name, and each bench lists its inputs.
     - The CI step drivers builds dfrtp_4 and sdlclkp_4 at tt and ff, the cells and corners of the driver benches. The repeater, screen and timed-path benches are not built yet.
