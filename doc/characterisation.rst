Characterisation
================

igrc characterises each cell at each corner from the kit's transistor netlist and the combined sky130 device models. The index grids, the stimulus and every table value are igrc's own. The shipped Liberty of a corner gives only its header, that is the thresholds, units and slew derate, and these are written back unchanged into the Liberty that igrc produces. The kit's SPICE netlists hold no layout parasitics, so igrc's delays, pin capacitances and setup, recovery and removal times are those of the schematic cell, shorter than the laid-out cell's and than the kit's shipped tables.

The characterisation is run with the commands below. The wire commands are described in their own manuals.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - command
     - action
   * - ``igrc kit``
     - reads the kit into build/kit/
   * - ``igrc characterise``
     - runs ngspice on decks rendered from the templates in decks/ and writes the Liberty of every cell and corner selected with ``--cell`` and ``--corner`` (all of the configuration by default). ``--pair CELL@CORNER`` names one cell at one corner in place of both options and can be repeated, which is how CI rebuilds its fixed sample.
   * - ``igrc run``
     - ``igrc kit``, then ``igrc characterise --merge`` of every cell and corner of the configuration, then ``igrc wires`` and ``igrc reduce`` of both wire sets and ``igrc wire-check``
   * - ``igrc check``
     - runs the second simulations described below and writes their results to checks.md in ``--out`` (build/reports by default)
   * - ``igrc bench-report FILE``
     - prints the ngspice usage of one characterise run as a table per step
   * - ``igrc report``
     - writes the short reports of a CI run (kit median, CPU time per step, error between grid points)
   * - ``igrc wires``
     - lays out, extracts and reduces to ladders the wires of the wire sets (Wires manual)
   * - ``igrc reduce``
     - reduces every ladder to its moments, Elmore delays, two poles and pi and writes its SPEF (Reduction of an extracted net)
   * - ``igrc bench wire``, ``igrc wire-check``, ``igrc wire-study``
     - the wire check of the reduced nets against the ladders in ngspice, as a signoff bench, for every driver pin, and its studies (Wires manual)

Kit step
--------

``igrc kit`` reads four kinds of kit file, all found under the PDK through the configuration.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - kit file
     - what is read
   * - shipped Liberty, one per corner
     - the library header only, up to the first ``cell (`` line
   * - libs.tech/combined/sky130.lib.spice
     - that a ``.lib`` section exists for each corner's process
   * - sky130_fd_sc_hd.spice
     - the subcircuit of each cell
   * - sky130_fd_sc_hd.lef
     - the ``SIZE`` of each cell's ``MACRO``

The Liberty of a corner is the file in libs.ref/sky130_fd_sc_hd/lib whose name starts with ``sky130_fd_sc_hd__PROCESS_`` and whose header gives the corner's nom_voltage and nom_temperature. Variants of the same library, such as the ``_ccsnoise`` files, are passed over by taking the shortest matching name. The default corners resolve to these files:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - kit Liberty
   * - tt
     - tt
     - 1.80
     - 25
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60
     - 100
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - ff
     - ff
     - 1.95
     - -40
     - sky130_fd_sc_hd__ff_n40C_1v95.lib

From the header, the library name, nom_process, nom_voltage, nom_temperature, the eight input, output and slew thresholds, slew_derate_from_library, and the time, voltage, current, pulling resistance, leakage power and capacitive load units are read. Every one of these keys must be present exactly once. Thresholds must lie between 0 and 100%, each lower slew threshold must be below its upper one, and the derate must lie in (0, 1].

The subcircuit is copied byte for byte, continuation lines included, from its ``.subckt`` line to its ``.ends`` line into build/kit/cells/CELL.sp. Its port order is kept for the instance in every deck. The cell area is the width times the height of the LEF ``SIZE``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output of the kit step
     - contents
   * - build/kit/CORNER/header.json
     - the header facts of the corner's Liberty
   * - build/kit/CORNER/models.spice
     - one ``.lib "PATH" PROCESS`` line for the combined models
   * - build/kit/cells/CELL.sp
     - the cell's subcircuit as shipped
   * - build/kit/cells/CELL.json
     - name, ports, area in um2 and the path of the subcircuit
   * - build/kit/record.json
     - the kit paths, corners and cells of the configuration, the path and SHA-256 of every source file, and the SHA-256 of every file above

The source files are the models file and every file that its sections for the configured processes include, directly or through further includes, the Liberty chosen for each corner, the cell netlist file and the LEF. An included path is resolved against the folder of the file that includes it, and an include that names no file stops the step.

Every file is read and checked before anything is written, so a failed kit step leaves build/kit/ as it was. The record is removed before the first file is written and written after the last one, so a step that fails while writing leaves no record.

The kit step also takes the subcircuits and LEF pin rectangles of every wire driver and of the receiver, clkbuf_8, which ``igrc wires`` and the wire deck need. They are described with the wires in the reference manual (Wires, Kit step).

``igrc characterise`` and ``igrc check`` compare build/kit/ with its record once, before any deck is run. They stop when:

* build/kit/ does not exist, which is reported as ``igrc kit`` not having been run for the build folder,
* the record is missing or garbled,
* a kit path of the configuration differs from the recorded one, or a configured corner or cell is absent from the record or has another process, vdd or temperature,
* the record does not list every file that the kit step writes for its corners and cells, or does not list the models, netlist and LEF files,
* a source file cannot be read or its SHA-256 differs from the recorded one,
* a written file is missing or its SHA-256 differs from the recorded one.

Every mismatch is listed with its file, and the message asks for ``igrc kit`` to be run again. A configuration may select fewer corners and cells than build/kit/ was made for.

Cell kinds and arcs
-------------------

A cell's kind follows from its signal ports, which are its ports less VGND, VNB, VPB and VPWR. A cell whose signal ports match no kind stops the step.

.. list-table::
   :header-rows: 1

   * - kind
     - signal ports
     - cell
     - Liberty function
   * - buffer
     - A, X
     - sky130_fd_sc_hd__clkbuf_1, _2, _4, _8 and _16
     - X = A
   * - flop with clear
     - CLK, D, RESET_B, Q
     - sky130_fd_sc_hd__dfrtp_4
     - ``ff (IQ, IQ_N)`` clocked on CLK, next state D, clear ``!RESET_B``, Q = IQ
   * - flop
     - CLK, D, Q
     - sky130_fd_sc_hd__dfxtp_1
     - ``ff (IQ, IQ_N)`` clocked on CLK, next state D, Q = IQ
   * - flop with complementary outputs
     - CLK, D, Q, Q_N
     - sky130_fd_sc_hd__dfxbp_1
     - ``ff (IQ, IQ_N)`` clocked on CLK, next state D, Q = IQ, Q_N = IQ_N
   * - positive latch
     - D, GATE, Q
     - sky130_fd_sc_hd__dlxtp_1
     - ``latch (IQ, IQ_N)`` enabled by GATE, data_in D, Q = IQ
   * - clock gate
     - CLK, GATE, GCLK
     - sky130_fd_sc_hd__dlclkp_2
     - statetable of the latch IQ on CLK and GATE, GCLK = CLK & IQ
   * - clock gate with scan enable
     - CLK, GATE, SCE, GCLK
     - sky130_fd_sc_hd__sdlclkp_4
     - statetable of the latch IQ on CLK, GATE and SCE, GCLK = CLK & IQ

Each arc is one table deck and one Liberty timing group, with a second deck between the grid points.

.. list-table::
   :header-rows: 1

   * - cell
     - related pin
     - timing_type
     - timing_sense
     - tables
   * - sky130_fd_sc_hd__clkbuf_1 to _16
     - A
     - combinational
     - positive_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK
     - rising_edge
     - non_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B
     - clear
     - positive_unate
     - cell_fall, fall_transition
   * - sky130_fd_sc_hd__dlclkp_2, sky130_fd_sc_hd__sdlclkp_4
     - CLK
     - combinational
     - positive_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfxbp_1 (Q and Q_N)
     - CLK
     - rising_edge
     - non_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - sky130_fd_sc_hd__dlxtp_1
     - D
     - combinational
     - positive_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - sky130_fd_sc_hd__dlxtp_1
     - GATE
     - rising_edge
     - non_unate
     - cell_rise, rise_transition, cell_fall, fall_transition

In the buffer deck A rises and then falls. The clock gate deck is the buffer deck with CLK in place of A and GATE held high, so GCLK follows both edges of CLK. SCE is tied low. In the CLK deck RESET_B is released first, D is high at the first rising edge of CLK and low at the second, so Q rises and then falls.

A flop without clear has no defined state at the operating point, so its deck (decks/clock_to_q_preset.sp) spends a first slot on a side-slew CLK pulse that loads the level which the first measured edge replaces. The measured CLK edges follow in the second and fourth slots, and the measures look for crossings only after three quarters of the first slot, when the preset edge and Q's response are over. In the Q deck D is low at the preset edge, high at the first measured edge and low at the second. The Q_N deck of dfxbp_1 is the Q deck with D inverted, so Q_N rises on the first measured edge and falls on the second, and its rise and fall tables are those of Q's opposite edges.

The latch has two arcs. In the D deck GATE is held high and D rises and then falls, so the D to Q arc is the transparent latch's combinational timing. The GATE deck starts with GATE high and D low, which gives Q = 0 at the operating point. GATE falls at 0.2 ns and D rises at 0.7 ns with the latch shut, GATE rises in the first slot so that Q rises, GATE falls at the start of the second slot, D falls half a slot later, and GATE rises again in the third slot so that Q falls. This is the same order of edges as the CLK deck of dfrtp_4 and uses decks/clock_to_q.sp. The supplies VPWR and VPB are held at the corner's vdd, VGND and VNB at 0, and any input that a deck does not drive is tied to 0.

Stimulus and measures
---------------------

Each deck's input is a straight ramp. Its 0 to 100% time follows from the table's slew and the corner's header:

.. math::

   t_{0-100} = \frac{\mathrm{slew}}{d \cdot (u - l) / 100}

where *d* is slew_derate_from_library and *u* and *l* are the upper and lower slew thresholds in percent, taken for the edge's direction. The written Liberty therefore describes the waveform that was simulated. Inputs that set up the cell's state (side inputs) use the same ramp with a slew of 50 ps (``side_slew_ns``).

The measure names are Liberty's own.

.. list-table::
   :header-rows: 1

   * - measure
     - from
     - to
   * - cell_rise, cell_fall
     - the related pin's crossing of input_threshold_pct
     - the output's crossing of output_threshold_pct
   * - rise_transition
     - the output's crossing of slew_lower_threshold_pct_rise
     - its crossing of slew_upper_threshold_pct_rise
   * - fall_transition
     - the output's crossing of slew_upper_threshold_pct_fall
     - its crossing of slew_lower_threshold_pct_fall

Transition tables hold the measured time multiplied by slew_derate_from_library.

Decks
-----

Each arc's tables come from one ngspice process. Loading the models of a corner costs far more than one transient, so the deck's ``.control`` loop steps through every grid point with ``alterparam slew``, ``alterparam load`` and ``reset`` and runs one transient per point. The load is a capacitor on the output pin.

The templates in decks/ are rendered by replacing each ``{{name}}`` with its value. SPICE's own single braces, such as ``{vdd}``, pass through. A template must start with its title line, and an unknown, unterminated or stray parameter stops the step with the template's name and line.

.. list-table::
   :header-rows: 1

   * - template
     - measures
   * - combinational.sp
     - a buffer arc, and the supply charge of each output edge
   * - clock_to_q.sp
     - a rising_edge arc, and the supply charge of each output edge
   * - clock_to_q_preset.sp
     - a rising_edge arc after a preset clock edge, with every crossing taken after ``measure_from``, and the supply charge of each output edge. For dfxbp_1 the other output carries the same load
   * - clear_to_q.sp
     - a clear arc in four side states, and the supply charge of each fall
   * - pin_capacitance.sp
     - rise_charge and fall_charge, the charge from an input pin's source over its rising and its falling ramp, one point per input pin
   * - constraint_search.sp
     - one constraint table, searched at every slew point
   * - leakage.sp
     - the mean current of VPWR, VPB and every input source (vpwr_current, vpb_current, vCLK_current for example) and the output's output_level, one point per state
   * - input_power.sp
     - the VPWR and VPB charge of every input edge (CLK_rise_supply_charge, CLK_rise_bias_charge for example) and output_swing_during_inputs, one point per slew
   * - constraint_check.sp
     - trials of one constraint at given values (``igrc check``)
   * - leakage_op.sp
     - the current of VPWR, VPB and the input source of one combinational state at the operating point (``igrc check``)
   * - pin_capacitance_ac.sp
     - the small-signal capacitance of one pin across the swing (``igrc check``)
   * - toggling_energy.sp
     - the VPWR and VPB charge over whole clock cycles of a flop whose D toggles once a cycle, and the output's level at the start of that window and one cycle later (``igrc check``)

Every measure is written in its template. Where a deck measures the same figures for several pins, edges or states, igrc hands it their names and the start and end of their windows as lists, and a ``foreach`` loop in the ``.control`` section measures each in turn. The times are written with seven significant digits, composed into vectors with ``compose`` and picked out by a loop index. A measure takes a one-valued vector after ``from=``, ``to=`` or ``at=`` as its value printed with seven significant digits, so it measures over exactly the written times. No time passes through ``$&``, which prints only six. Each composed list ends in an unused 0, because ngspice will not index a vector of length one. A loop that gives one point per pin or state prints ``igrc_point`` with its name before the point's measures.

Every transient deck takes its reltol and its print step as the parameters ``{{reltol}}`` and ``{{tstep}}``, except that the constraint decks hold their reltol in the template text. No setting is reached by editing the rendered text.

.. list-table::
   :header-rows: 1

   * - deck
     - reltol
     - print step
     - other options
   * - combinational.sp, clock_to_q.sp, clear_to_q.sp
     - 1e-3
     - 50 ps
     - chgtol 1e-16
   * - constraint_search.sp, constraint_check.sp
     - 1e-3
     - 50 ps
     - chgtol 1e-16
   * - pin_capacitance.sp
     - 1e-4
     - 50 ps
     - chgtol 1e-16
   * - input_power.sp
     - 1e-4
     - 50 ps
     - chgtol 1e-18
   * - toggling_energy.sp
     - 1e-4
     - 50 ps
     - chgtol 1e-16, that of the charge decks of a flop without clear
   * - leakage.sp
     - 1e-4
     - a tenth of the averaging window
     - abstol 1e-16, chgtol 1e-18
   * - the fine deck of the energy check (``igrc check``)
     - 1e-5
     - 1 ps
     - chgtol 1e-16

Every transient deck also sets ``klu``, ``method=gear`` and ``trtol=0.15``. The two decks that run no transient set only ``klu``. The run folder holds a .spiceinit with ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``, and ngspice is started with OMP_NUM_THREADS=1, so that each process uses one thread.

A transient is divided into slots, each long enough for the largest slew's ramp plus ``settle_ns``, and the first slot starts at 1 ns.

Clear arc
---------

The delay of RESET_B falling to Q falling depends on the levels of CLK and D. The clear deck lets Q fall once in each of four side states. Before each fall, Q is set to 1 by a rising CLK edge with D high and RESET_B released.

.. list-table::
   :header-rows: 1

   * - side state
     - CLK
     - D
   * - clk1_d1
     - 1
     - 1
   * - clk1_d0
     - 1
     - 0
   * - clk0_d1
     - 0
     - 1
   * - clk0_d0
     - 0
     - 0

The written cell_fall and fall_transition tables take the slowest of the four states at each grid point, each table on its own, because the timing group carries no ``when`` condition.

Clock gates
-----------

dlclkp_2 and sdlclkp_4 are integrated clock gates. In the kit netlists a latch that is open while CLK is low holds the enable, a NAND of CLK and the latch drives the output inverter, and GCLK is therefore CLK ANDed with the latched enable. In sdlclkp_4, GATE and SCE meet in a NOR ahead of the latch, so the test enable is latched with GATE. The test ``clock_gates_from_the_kit_netlist`` in src/characterise/cells.rs checks this structure on the kit's subcircuits.

The Liberty describes the latch with a statetable and GCLK with a ``state_function``. The cell, not the library, carries these attributes:

.. list-table::
   :header-rows: 1

   * - attribute
     - dlclkp_2
     - sdlclkp_4
   * - clock_gating_integrated_cell
     - latch_posedge
     - latch_posedge_precontrol
   * - statetable
     - ``("CLK GATE", "IQ")``, rows ``L L : - : L``, ``L H : - : H``, ``H - : - : N``
     - ``("CLK GATE SCE", "IQ")``, rows ``L L L : - : L``, ``L H - : - : H``, ``L - H : - : H``, ``H - - : - : N``
   * - clock_gate_clock_pin
     - CLK
     - CLK
   * - clock_gate_enable_pin
     - GATE
     - GATE
   * - clock_gate_test_pin
     -
     - SCE
   * - clock_gate_out_pin
     - GCLK, with state_function ``CLK & IQ``
     - GCLK, with state_function ``CLK & IQ``

The attributes follow from the cell kind, which the writer takes from the pin names as the kit step does from the ports.

OpenSTA 3.1 reads both cells with no warning, and infers the following from these attributes. The cell becomes a clock gating check end point, reported as ``rising clock gating-check end-point``, and the check uses the setup_rising and hold_rising tables of GATE (``library setup time`` and ``library hold time``). Without the tables there is no check at all, because OpenSTA infers no clock gating check of its own for an integrated clock gate. Without clock_gating_integrated_cell, the same tables time GATE as the data pin of a plain rising-edge register. The clock propagates through the CLK to GCLK arc to every register behind the gate. The test ``gated_clock_maps_and_opensta_times_the_gate_with_every_liberty`` in tests/yosys_map.rs maps a design with a dlclkp_2 instance with Yosys and times it with OpenSTA at every corner.

Pin capacitance
---------------

Every input pin is ramped up and then down in its own window, with the other inputs held at fixed levels. The charge drawn from the pin's source is integrated over one slot after each edge and divided by the swing, which is vdd. The ramp's slew is 0.1 ns (``capacitance_slew_ns``). The Liberty gets rise_capacitance, fall_capacitance and their mean as capacitance. A charge that does not give a positive capacitance on both edges stops the step.

One transient of decks/pin_capacitance.sp covers every pin, three slots per pin in the order of the table below. The deck then gives one point per pin with rise_charge and fall_charge. The source takes current out of the pin while it charges, so ngspice gives a negative rise_charge, and its sign is turned before the division.

.. list-table::
   :header-rows: 1

   * - pin
     - other inputs held at
   * - CLK
     - D 0, RESET_B 1
   * - D
     - CLK 0, RESET_B 1
   * - RESET_B
     - CLK 0, D 0
   * - CLK of a flop without clear
     - D 0
   * - D of a flop without clear
     - CLK 0
   * - D of the latch
     - GATE 0, so the latch is shut
   * - GATE of the latch
     - D 0
   * - A
     - no other input
   * - CLK of a clock gate
     - GATE 0, SCE 0
   * - GATE
     - CLK 0, SCE 0
   * - SCE
     - CLK 0, GATE 0

Constraints
-----------

dfrtp_4 has nine constraint tables, dfxtp_1 and dfxbp_1 six each, dlxtp_1 five, dlclkp_2 five and sdlclkp_4 nine. Each table is searched in its own ngspice process (decks/constraint_search.sp), except the CLK pulse width of a clock gate and the pulse widths of dfxtp_1, dfxbp_1 and dlxtp_1, which take two each. The clock buffers have none. Every table has an expected outcome, which is either a switch of Q to its new level or a Q that must stay where it is.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 13 35 20

   * - pin
     - related pin
     - timing_type
     - table
     - stimulus
     - expected outcome
   * - D
     - CLK
     - setup_rising
     - rise_constraint
     - D rises before CLK rises, Q starts at 0
     - switch, Q rises
   * - D
     - CLK
     - setup_rising
     - fall_constraint
     - D falls before CLK rises, Q preset to 1
     - switch, Q falls
   * - D
     - CLK
     - hold_rising
     - rise_constraint
     - D is low at the CLK edge and rises after it, Q preset to 1
     - switch, Q falls
   * - D
     - CLK
     - hold_rising
     - fall_constraint
     - D is high at the CLK edge and falls after it, Q starts at 0
     - switch, Q rises
   * - RESET_B
     - CLK
     - recovery_rising
     - rise_constraint
     - RESET_B is released before CLK rises, D high
     - switch, Q rises
   * - RESET_B
     - CLK
     - removal_rising
     - rise_constraint
     - RESET_B is released after CLK rises, D high
     - stay, Q remains 0
   * - CLK
     - CLK
     - min_pulse_width
     - rise_constraint
     - a high pulse on CLK, D high, Q starts at 0
     - switch, Q rises on the leading edge
   * - CLK
     - CLK
     - min_pulse_width
     - fall_constraint
     - a low pulse on CLK, D high, Q starts at 0
     - switch, Q rises on the trailing edge
   * - RESET_B
     - RESET_B
     - min_pulse_width
     - fall_constraint
     - a low pulse on RESET_B, Q preset to 1
     - switch, Q falls on the leading edge

The clock gates have the tables below, where EN stands for GATE, and in sdlclkp_4 also for SCE. The other enable is held at 0 in every trial, because an input that the deck does not drive would float. GCLK carries a load of ``load_min_ff``.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 13 35 20

   * - pin
     - related pin
     - timing_type
     - table
     - stimulus
     - expected outcome
   * - EN
     - CLK
     - setup_rising
     - rise_constraint
     - EN rises before CLK rises
     - switch, GCLK rises
   * - EN
     - CLK
     - setup_rising
     - fall_constraint
     - EN falls before CLK rises, the open latch holds 1 until then
     - stay, GCLK remains 0
   * - EN
     - CLK
     - hold_rising
     - rise_constraint
     - EN is low at the CLK edge and rises after it
     - stay, GCLK remains 0
   * - EN
     - CLK
     - hold_rising
     - fall_constraint
     - EN is high at the CLK edge and falls after it
     - switch, GCLK rises
   * - CLK
     - CLK
     - min_pulse_width
     - fall_constraint (enable)
     - CLK rises at 1 ns with GATE low, GATE rises at 1.5 ns while the latch is shut, then a low pulse on CLK
     - switch, GCLK rises on the trailing edge
   * - CLK
     - CLK
     - min_pulse_width
     - fall_constraint (disable)
     - CLK rises at 1 ns with GATE high, GATE falls at 1.5 ns while the latch is shut, then a low pulse on CLK
     - settle, GCLK falls on the leading edge and remains 0

The low pulse must open the latch long enough to take either level, so the two pulse searches give one fall_constraint, which holds the larger width at each slew.

This is the outcome rule of a clock gate. A disabled gate (EN low at the CLK edge) must keep GCLK low through the whole clock pulse, so its trials are judged as an output that must stay, with the glitch bounded by ``glitch_pct`` and the final level checked. An enabled gate must give the full GCLK pulse, so GCLK must cross its threshold within the degradation limit and hold it to the end of the trial. A pulse that disables the gate is judged as an output that settles, because GCLK is high until the pulse begins. The trials end while CLK is still high, so the whole high phase of GCLK is judged. CLK has no high-pulse table, because GCLK follows a high pulse of CLK through the NAND and no state can be lost.

dfxtp_1 and dfxbp_1 have the D and CLK tables of dfrtp_4, with the same stimulus and outcomes, and are judged on Q. With no clear to set Q, every trial starts with a CLK pulse at the side slew that rises at 1 ns and falls at 1.5 ns and loads D's first level. A pulse must store either level, so each CLK pulse width is searched twice, once with Q preset to 0 and D rising at 1.75 ns and once with Q preset to 1 and D falling at 1.75 ns, and the table holds the larger width at each slew. A low pulse starts from the preset's high level. In run local-20261220T094857Z, which searched a stored 1 only, signoff's arcs check found the CLK low pulse of dfxtp_1 and dfxbp_1 at tt 5 ps short (93.3 ps written at a 5 ps slew, where ngspice still failed at 98.3 ps storing a 0).

The latch dlxtp_1 shuts on the falling edge of GATE, so its setup and hold tables are setup_falling and hold_falling. GATE is high from the start of every trial, so Q holds D's first level from the operating point.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 13 35 20

   * - pin
     - related pin
     - timing_type
     - table
     - stimulus
     - expected outcome
   * - D
     - GATE
     - setup_falling
     - rise_constraint
     - D rises before GATE falls, Q starts at 0
     - switch, Q rises, timed from D
   * - D
     - GATE
     - setup_falling
     - fall_constraint
     - D falls before GATE falls, Q starts at 1
     - switch, Q falls, timed from D
   * - D
     - GATE
     - hold_falling
     - rise_constraint
     - D rises after GATE falls, Q starts at 0
     - stay, Q remains 0
   * - D
     - GATE
     - hold_falling
     - fall_constraint
     - D falls after GATE falls, Q starts at 1
     - stay, Q remains 1
   * - GATE
     - GATE
     - min_pulse_width
     - rise_constraint (one)
     - GATE falls at 1 ns with D low, D rises at 1.5 ns, then a high pulse on GATE
     - switch, Q rises on the leading edge
   * - GATE
     - GATE
     - min_pulse_width
     - rise_constraint (zero)
     - GATE falls at 1 ns with D high, D falls at 1.5 ns, then a high pulse on GATE
     - switch, Q falls on the leading edge

This is the outcome rule of the latch. A D edge ahead of the closing edge must pass through the open latch and be held once it shuts, so Q must cross its threshold within the degradation limit of its D to Q delay and keep its new level to the end of the trial. The reference delay *d0* of a latch setup trial is therefore taken from D's crossing, not from GATE's. A D edge after the closing edge must not reach Q, so a hold trial is judged as an output that must stay.

The constraint value is measured between input threshold crossings. For setup and recovery it is the time by which the constrained pin's edge comes before the CLK edge, and for hold and removal the time by which it comes after. These values can be negative. For min_pulse_width it is the time between the two edges of the pulse. A pulse narrower than its full-swing width (see Search) is cut off where the ramps meet, so it becomes a runt that does not reach the far rail. Only the check's trial below a width written at its full-swing width runs such a pulse.

RESET_B is released at 0.3 ns, except where it is the pin under test and stays asserted until its own edge. Q is preset to 1 by a CLK pulse with D high that rises at 1 ns and falls at 1.5 ns. These side edges use the side slew. The CLK edge under test is placed at 2 ns plus ``constraint_range_ns`` plus the largest input ramp, so that the earliest trial edge of the constrained pin still comes after the preset. The first edge of a pulse crosses its threshold at 2 ns plus the largest input ramp. The load on Q is ``load_min_ff`` (0.5 fF).

index_1 is related_pin_transition and index_2 is constrained_pin_transition. Both take ``constraint_slews`` (3) points in geometric steps from the smallest to the largest slew of the delay grid. A min_pulse_width table has index_1 only, which is the slew of both edges of the pulse.

Pass rule
~~~~~~~~~

Every trial of the search and of the check is judged by one block of control language, decks/constraint_judge.sp, which both decks include. The deck sets the expected outcome at the top of its control section (``expect_switch``, ``expect_high`` for the level at which Q ends and ``expect_settle``), and the block takes ``degradation_pct``, ``glitch_pct`` and the header's thresholds as template parameters. igrc reads the verdict and the figures that the block prints and applies no rule of its own.

Each slew point first runs a reference trial at the far end of the search range, where the constrained edge is as relaxed as the range allows. For a switch it gives the reference delay *d0* from the related pin's crossing of its input threshold to Q's crossing of its output threshold, or from D's crossing in a latch setup trial. The related edge is the rising CLK edge, the leading edge of a pulse, or the trailing (rising) edge of a low pulse on CLK. Both crossings are the first in their direction after 2 ns, when the preset is over.

A trial whose output must switch passes when both of these hold:

* at the related edge's crossing plus (1 + ``degradation_pct``/100) × *d0*, which is 1.1 × *d0* by default, Q is already past its output threshold in the new direction,
* from that time to the end of the trial, Q never returns across that threshold.

An output that crosses its threshold and then falls back therefore fails. A trial whose output must stay passes when Q never leaves its rail by more than ``glitch_pct`` of vdd (10%) at any time in the trial, and Q is still on its own side of the output threshold at the end of the trial. A glitch of exactly the limit passes, and a Q exactly at its output threshold counts as not past it.

An output that must settle (``expect_settle``) is judged in the same way from the time at which, in the reference trial, it first comes within half of ``glitch_pct`` of its rail after the trial start (``output_settled``). The leading edge of a pulse crosses at the same time in every trial, so this time holds for all of them. Half the bound is taken so that the rounding of the window start to six digits cannot count the edge itself as a glitch.

The block prints these figures for each trial.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - name
     - printed for
     - meaning
   * - related_cross
     - a switch
     - time at which the related pin crosses its input threshold
   * - output_cross, d0
     - the reference trial of a switch
     - Q's crossing of its output threshold, and its delay after related_cross
   * - level_at_limit
     - a switch
     - Q at related_cross plus (1 + ``degradation_pct``/100) × *d0*
   * - lowest_after_limit, highest_after_limit
     - a rising, a falling switch
     - Q's extreme toward its old rail from that time to the end of the trial
   * - output_settled
     - the reference trial of a settle
     - the start of the window in which the glitch is taken
   * - glitch
     - a stay or a settle
     - Q's largest departure from its rail in the trial, or after output_settled
   * - last_level
     - a stay or a settle
     - Q at the last time point of the trial
   * - trial_passed
     - every trial
     - 1 when the trial passes, 0 when it fails

*d0* is carried from the reference trial to the later trials of a slew point as a control-language variable, and the time of the limit is handed to ``meas`` in the same way. Both therefore keep ngspice's six significant digits, which moves the limit by at most 0.006 ps below 10 ns and 0.06 ps up to 100 ns. The level at the end is read from Q's last time point, because a transient can end a rounding error short of its stop time.

The end of the trial is the end of the cycle in these rules. A setup or recovery trial ends at the CLK edge plus the largest input ramp plus ``settle_ns``, and a hold or removal trial ``constraint_range_ns`` later. A pulse trial ends at the pulse's first edge plus ``constraint_range_ns`` plus three times the largest input ramp plus ``settle_ns``. This leaves room for a full-swing width of up to two ramps, the last ramp of the widest pulse, and Q's settling.

Search
~~~~~~

The range is -``constraint_range_ns`` to +``constraint_range_ns`` for setup, hold, recovery and removal. A pulse width is searched from its full-swing width to ``constraint_range_ns`` above it. The full-swing width is the width between the two threshold crossings at which the first ramp just completes its swing from one rail to the other as the second ramp starts. For a high pulse it is

.. math::

   w_{\mathrm{full}} = \left(1 - \frac{V_{\mathrm{in,rise}}}{V_{dd}}\right) t_{\mathrm{rise}} + \left(1 - \frac{V_{\mathrm{in,fall}}}{V_{dd}}\right) t_{\mathrm{fall}}

and for a low pulse it is

.. math::

   w_{\mathrm{full}} = \frac{V_{\mathrm{in,fall}}}{V_{dd}} t_{\mathrm{fall}} + \frac{V_{\mathrm{in,rise}}}{V_{dd}} t_{\mathrm{rise}}

where *t* is the 0 to 100% ramp time of the pulse's slew and *V*\ :sub:`in` the input threshold of each edge. With the kit's 50% thresholds both equal the ramp time, 144.3 ps at a slew of 86.6 ps and 2.5 ns at 1.5 ns. A narrower pulse does not reach the far rail, and such a pulse cannot be relied on as a clock or clear pulse even where the flop responds to it. The kit's own Liberty writes the same 0 to 100% ramp time for min_pulse_width at its large transitions. This is noted as a fact only, and no number is taken from it.

The full-swing width follows the slew, so the deck sets the low end of the search as a ``.param`` expression of the slew (``search_low``). The control section cannot read a ``.param``, so the deck also holds the low end on a voltage source and prints it from the near-end trial as ``search_low``.

The deck searches over an integer index *i* from 0 to 2\ :sup:`n`, where the value is the low end plus *i* times the span divided by 2\ :sup:`n`. The span is twice ``constraint_range_ns`` for an offset and ``constraint_range_ns`` for a width. The step count *n* is the smallest that brings this step to ``constraint_resolution_ps`` (1 ps) or below, which is 13 for the default offsets and 12 for the default widths. The index is used because ngspice's ``$&`` prints six significant digits, and these would round a trial value held in seconds.

At each slew point the deck runs these trials:

#. the far end (*i* = 2\ :sup:`n`), which is also the reference trial and must pass,
#. the near end (*i* = 0),
#. *n* rounds of bisection, each of which moves the upper index to the middle when the middle passes and the lower index otherwise, run only when the near end fails.

The value written is the value of the upper index, which is the smallest passing value found and lies at most one step above the boundary. A pulse width whose near end passes is written at its full-swing width, so a width table holds the larger of the full-swing width and the functional boundary. A search whose far end fails, or an offset search whose near end passes, stops the step, because the boundary lies outside the range. The search assumes that every value above the boundary passes.

Leakage
-------

Every reachable state of a cell is simulated in one transient (decks/leakage.sp). dfrtp_4 has 12 states, which are every level of RESET_B, CLK, D and Q except Q at 1 with RESET_B asserted. clkbuf_8 has 2 states, A high and A low. A clock gate has every level of its inputs, and with CLK high both levels of the latch, which GCLK shows. With CLK low the latch follows the enables and GCLK is 0. This gives 6 states for dlclkp_2 and 12 for sdlclkp_4. A state with CLK high is reached by setting GATE to the state's GCLK level while CLK is low, raising CLK and then setting the enables to their own levels. A flop without clear has every level of CLK, D and Q (8 states), each reached by setting D to the state's Q, pulsing CLK and then setting CLK and D. The latch has both levels of D with GATE high, where Q equals D, and every level of D and Q with GATE low (6 states). Its states are reached by opening the latch with D at the state's Q and then setting GATE and D.

.. list-table::
   :header-rows: 1

   * - cell
     - states
     - when, first and last
   * - sky130_fd_sc_hd__dfrtp_4
     - 12
     - ``RESET_B&CLK&D&Q`` to ``!RESET_B&!CLK&!D&!Q``
   * - sky130_fd_sc_hd__clkbuf_8
     - 2
     - ``A`` and ``!A``
   * - sky130_fd_sc_hd__dlclkp_2
     - 6
     - ``CLK&GATE&GCLK`` to ``!CLK&!GATE&!GCLK``
   * - sky130_fd_sc_hd__sdlclkp_4
     - 12
     - ``CLK&GATE&SCE&GCLK`` to ``!CLK&!GATE&!SCE&!GCLK``
   * - sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfxbp_1
     - 8
     - ``CLK&D&Q`` to ``!CLK&!D&!Q``
   * - sky130_fd_sc_hd__dlxtp_1
     - 6
     - ``D&GATE&Q`` to ``!D&!GATE&!Q``

Side edges bring the cell into each state in turn, all in one transient. A state is held for ``leakage_settle_ns`` (10 ms), so that every node reaches its dc level, and is then held for ``leakage_window_ns`` (1 ms), over which the current of every source is averaged. The edges are a thousandth of the hold apart (10 µs) and their ramps take a tenth of that (1 µs). Note that they must be slow, because a 50 ps edge after a 10 ms hold stalls ngspice's time step. The print step is a tenth of the averaging window. The leakage and input power decks run at chgtol 1e-18, except for the flops without clear and the latch, which take 1e-16 as the table decks do. At 1e-18 the time step of dfxtp_1 stalled at the first clock edge that loaded a 0 over a 1, and no edge slope from 1 µs down to 100 ps avoided it. The deck then gives one point per state, named after its levels (RESET_B1_CLK0_D1_Q0 for example). A point holds vpwr_current, vpb_current and the current of every input source (vRESET_B_current, vCLK_current and vD_current, or vA_current) averaged over the window, and output_level, the output's voltage at the end of the window.

The leakage power of a state is the power drawn from VPWR, VPB and every input held at vdd, that is vdd times the sum of their currents. Sources at 0 V draw no power. Each state is written as a ``leakage_power`` group with its ``when``, and ``cell_leakage_power`` is the mean of the states with equal weights. Both are in the kit's leakage_power_unit. The output must lie within ``leakage_level_pct`` of vdd (10%) of its expected level at the end of each window, and each power must be positive, or the step stops.

Internal power
--------------

Internal power tables hold energies per transition in capacitive_load_unit × voltage_unit², which is pJ for the kit's units (1 pF and 1 V).

An output pin's internal_power comes from the table decks of its arcs, with no ngspice process of its own. The charge drawn from VPWR and VPB is integrated over the slot of each output edge, and the energy is

.. math::

   E = \mathrm{vdd} \cdot (Q_\mathrm{VPWR} + Q_\mathrm{VPB}) - P_\mathrm{leak} \cdot t_\mathrm{slot} - C_\mathrm{load} \cdot \mathrm{vdd}^2

where *P*\ :sub:`leak` is cell_leakage_power, *t*\ :sub:`slot` is the slot length, and the last term applies only when the output rises. index_1 is input_transition_time, the arc's slews including any rows added between grid points, and index_2 is total_output_net_capacitance, the arc's loads.

Q and Q_N of dfxbp_1 switch in the same event, whose energy the supplies give once. Each pin therefore writes half of the event's energy, so that a tool that adds the internal power of every pin, as OpenSTA's report_power does, counts the event once. The decks of both arcs load the other output with the same capacitance as the measured one. One of the two outputs rises in each window, so *C*\ :sub:`load` × vdd² is subtracted on both edges before the energy is halved. With unequal loads on Q and Q_N the two halves add up to the event's energy only approximately, and that case has not been simulated.

Note that an output's energy includes that of the input edge which switches it, while the related pin's own table holds the energy of the same edge with the output holding. A tool that adds both therefore counts the input's own part twice on an edge that switches the output. This holds for every arc whose related pin has an input table (CLK, GATE and RESET_B).

.. list-table::
   :header-rows: 1

   * - output
     - related pin
     - rise_power
     - fall_power
   * - X of clkbuf_8
     - A
     - A rises
     - A falls
   * - Q of dfrtp_4
     - CLK
     - first CLK edge, D high
     - second CLK edge, D low
   * - Q of dfrtp_4
     - RESET_B
     - none
     - the largest of the four side states at each grid point
   * - GCLK of a clock gate
     - CLK
     - CLK rises, GATE high
     - CLK falls, GATE high
   * - Q of dfxtp_1
     - CLK
     - first measured CLK edge, D high
     - second measured CLK edge, D low
   * - Q of dfxbp_1
     - CLK
     - half of the first measured CLK edge, D high
     - half of the second measured CLK edge, D low
   * - Q_N of dfxbp_1
     - CLK
     - half of the first measured CLK edge, D low
     - half of the second measured CLK edge, D high
   * - Q of dlxtp_1
     - D
     - D rises, GATE high
     - D falls, GATE high
   * - Q of dlxtp_1
     - GATE
     - first GATE rise, D high
     - second GATE rise, D low

An input pin's internal_power has no related_pin and comes from decks/input_power.sp. Each input rises and falls in slots of its own while Q holds 0 with a load of ``load_min_ff`` (0.5 fF), and the energy of each slot is the supply energy less *P*\ :sub:`leak` × *t*\ :sub:`slot`. The tables have index_1 only, the input slews of the delay grid.

The deck runs one transient per slew and gives one point per slew. Its edge loop integrates the current of VPWR and VPB over the slot of each input edge, in the order CLK_rise, CLK_fall, D_rise, D_fall, RESET_B_fall and RESET_B_rise, into EDGE_supply_charge and EDGE_bias_charge. output_swing_during_inputs is the highest level of Q from the first edge to the end of the transient.

.. list-table::
   :header-rows: 1

   * - pin
     - held while it toggles
   * - CLK
     - D 0, RESET_B 1
   * - D
     - CLK 0, RESET_B 1
   * - RESET_B
     - CLK 0, D 0
   * - CLK of a clock gate
     - GATE 0, SCE 0, so the latch holds 0
   * - GATE, SCE
     - CLK 0 and the other enable 0, so only the open latch switches
   * - CLK of a flop without clear, GATE of the latch
     - D 0
   * - D of a flop without clear, D of the latch
     - CLK 0, or GATE 0 so the latch is shut

The clock gate deck toggles CLK, then GATE, then SCE, and GCLK must stay low throughout. The deck of a flop without clear loads Q with 0 by a side-slew CLK pulse at 0.1 ns and 0.35 ns, and the latch starts open with D low and shuts at 0.2 ns. Both then toggle CLK or GATE and then D.

If Q rises by more than ``input_swing_pct`` of vdd (10%) while the inputs toggle, the step stops. clkbuf_8's A has no input table, because A never switches without X, so its energy is in the internal_power of X.

Grids
-----

The input slews are 8 points from 5 ps to 1.5 ns in geometric steps. The loads are 8 points in geometric steps from 0.5 fF to the end load of the cell and corner. Every grid value is rounded to four significant digits, and a grid in which rounding repeats a value stops the step.

The end load is found before the tables. One deck runs the cell's first arc (CLK to Q, D to Q, A to X or CLK to GCLK) at the largest input slew over 14 loads from 0.5 fF to 4096 fF in geometric steps. ``search_steps_of`` sets another count of loads for a cell at the same ratio of 2. dfxtp_1, dfxbp_1, dlxtp_1 and clkbuf_1 take 11 loads (up to 512 fF), because their rising edge into 4096 fF does not finish within the slot, and clkbuf_16 takes 15 (up to 8192 fF), because its output slew stays below 1.5 ns at 4096 fF at ff. For each output edge, the end load is interpolated linearly between the two loads where the output slew first passes 1.5 ns. The grid ends at the smaller of the two edges' end loads. The search fails if the output slew already exceeds 1.5 ns at the smallest load, or if it stays below 1.5 ns up to the largest. Its slots are longer by ``search_wait_slews`` (32) times the 1.5 ns limit, because the output edges near the largest loads are long. Every load of the deck must complete both edges, since a measure that the slot cuts off stops the step. Of the outputs searched up to 4096 fF, the weakest, GCLK of dlclkp_2 at ss, takes about 40 ns after the CLK edge to reach its upper slew threshold at 4096 fF.

Between grid points
-------------------

Each table is held to fresh ngspice points between its grid points, with the same bound that signoff's arcs check applies (5% or 2 ps, whichever is larger, its arc_error_pct and arc_error_ps). A second deck per arc runs at the geometric midpoint of every slew interval and at the midpoints of the first, middle and last load intervals (``between_loads``), in parallel with the table. Each fresh point is compared with the table's bilinear interpolation, and the worst share of the bound per table is kept in build/char/CORNER/CELL.json.

A slew interval whose midpoint misses the bound on any table gains that midpoint as a grid row. The new row is simulated at every load, the two new intervals are checked at their own midpoints, and the step repeats up to ``refinements`` times. An arc that still misses stops the step, and no Liberty is written for the cell and corner. Each table of the arc keeps its own index_1, so arcs of one cell can have different slew grids.

The end load is checked against the tables too. At the largest input slew and the end load the larger of the two transition tables must lie within ``end_slew_pct`` (5%) of 1.5 ns. This is a second simulation of the load search's result, because the table point is a fresh transient at the interpolated load.

Second simulations
------------------

``igrc check`` holds figures that signoff compares only roughly, or not at all, to a second simulation at one point. It runs sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dlclkp_2 and sky130_fd_sc_hd__dfxbp_1 at tt from the output of ``igrc kit``. The constraint checks read the tables that ``igrc characterise`` wrote to build/char/tt/ for dfrtp_4 and dlclkp_2, and the command stops before any deck when either file is missing or a table is absent, off the configured constraint slews or not finite. The error is the difference divided by the second simulation's figure.

.. list-table::
   :header-rows: 1
   :widths: 20 25 40 15

   * - figure
     - igrc's method
     - second simulation
     - bound
   * - capacitance of clkbuf_8's A
     - the mean of the rising and falling charge over the swing
     - the small-signal capacitance of an AC analysis at 1 MHz (decks/pin_capacitance_ac.sp) at 13 bias points from 0 to vdd, integrated over the swing and divided by it
     - 25% (``capacitance_pct``)
   * - leakage of clkbuf_8 with A high
     - the held transient
     - the dc operating point with the same input levels (decks/leakage_op.sp)
     - 2% (``leakage_pct``)
   * - rise_power and fall_power of clkbuf_8 from A to X at a slew of 0.1 ns and a load of 10 fF
     - the table deck with its 50 ps print step and reltol 1e-3
     - the same transient at a 1 ps step with reltol 1e-5
     - 2% (``energy_pct``)
   * - every constraint table of dfrtp_4 and of dlclkp_2
     - the written table's value with both transitions at the middle constraint slew
     - the reference trial at the far end of the search range, and trials at the written value and at 1 ps (``constraint_resolution_ps``) below it (decks/constraint_check.sp)
     - the reference trial and the value pass and the trial below fails, except below a width written at its full-swing width, and below a clock gate table that holds the larger of two searches for the search that did not set it, where the trial is reported and not judged
   * - energy a cycle of dfxbp_1 clocked every 10 ns with D toggling once a cycle, at the smallest slew and load of the grid (5 ps, 0.5 fF on each output)
     - OpenSTA's report_power (sta/report_power.tcl) with lib/tt/sky130_fd_sc_hd__dfxbp_1.lib, times the period
     - the VPWR and VPB energy of two cycles in ngspice (decks/toggling_energy.sp), halved
     - 25% (``report_power_pct``)

Both energies of the energy check are taken with no leakage subtracted. The constraint check deck runs the reference trial before its two trials, and judges all three with the search's block, decks/constraint_judge.sp. It computes the low end of the search range as the search deck does, so that a pulse width is known to sit on its full-swing width when the written value lies within half a search step of it. The results go to checks.md, and the command exits with status 1 if any figure misses its bound or any constraint fails its check.

The decks run in build/run/RUN/check/CORNER/CELL/DECK/. For clkbuf_8 they are pin_capacitance, check_capacitance, leakage, leakage_op, check_energy_coarse and check_energy_fine, for dfrtp_4 and dlclkp_2 a check_NAME deck for every constraint table checked, and for dfxbp_1 toggling_energy. In checks.md each constraint is named with its cell.

Power of a toggling flop
~~~~~~~~~~~~~~~~~~~~~~~~

The report_power check holds the internal power of dfxbp_1 to the way OpenSTA adds every pin. Both of its figures are whole supply energies, leakage and the switching of the loads included. The toggling deck raises CLK at 1 ns and then once a period, for half of it, and toggles D three quarters of the way through each period while CLK is low. The first edge loads D's starting 0, so Q and Q_N switch at every later edge. The supply charge is integrated over two periods that start seven eighths of the way through the first, when D has settled and the next edge is far off. Q must lie within 10% of vdd of 0 at the start of that window and of vdd one period later, or the check fails. Every edge takes the slew of the point and every output its load.

OpenSTA reads the Liberty and a netlist of one dfxbp_1 whose ports carry the pin names. The clock takes the period and the slew as its transition, D takes the slew as its input transition and each output the load. D and both outputs make one transition a period (``set_power_activity`` with an activity of 1). The total of report_power's JSON must be the sum of its internal, switching and leakage power, and any warning or error from OpenSTA fails the check. Its files go to report_power/ in the dfxbp_1 deck folder. The committed Liberty is judged because CI characterises no dfxbp_1.

The bound is above the one overlap that the Liberty is known to hold, the clock's own part of an edge that switches Q (Internal power). It is far below the error of a Liberty in which Q and Q_N each carry the whole event.

.. list-table::
   :header-rows: 1

   * - Liberty
     - ngspice
     - OpenSTA
     - error
   * - lib/tt/sky130_fd_sc_hd__dfxbp_1.lib of run r17-energy-lib
     - 49.30 fJ
     - 55.57 fJ
     - 12.7%
   * - Q and Q_N each with the whole event (tests/cases/power/sky130_fd_sc_hd__dfxbp_1_tt_counted_twice.lib)
     - 49.30 fJ
     - 82.57 fJ
     - 67.5%

The figures come from the test dfxbp_1_report_power_agrees_with_ngspice, which runs both Liberty files against one ngspice run and requires the first to pass and the second to fail. CLK's rise_power at 5 ps is 6.82 fJ, and OpenSTA's figure less this part lies 1.1% below ngspice.

Run folders and outputs
-----------------------

Every command that runs ngspice works in a run folder, build/run/RUN/, where RUN is the command's ``--run`` (local by default). A run name contains letters, digits, '-', '_' and '.', and must not begin with '.'. Each deck runs in its own folder below the run folder, which holds DECK.sp, the ngspice log DECK.log, its standard error DECK.err and the .spiceinit.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - path
     - contents
   * - build/run/RUN/lock
     - the lock of the run folder, holding the process id of the igrc that took it last
   * - build/run/RUN/characterise/CORNER/CELL/DECK/
     - the decks of ``igrc characterise`` and ``igrc run``
   * - build/run/RUN/check/CORNER/CELL/DECK/
     - the decks of ``igrc check``

The decks of a characterisation are named after their step and arc.

.. list-table::
   :header-rows: 1

   * - deck
     - step
   * - search_CLK_to_Q, search_D_to_Q, search_A_to_X, search_CLK_to_GCLK
     - end load search
   * - table_CLK_to_Q, table_CLK_to_Q_N, table_RESET_B_to_Q, table_D_to_Q, table_GATE_to_Q, table_A_to_X, table_CLK_to_GCLK
     - delay, transition and output internal power tables
   * - between_CLK_to_Q, between_RESET_B_to_Q, between_A_to_X, between_CLK_to_GCLK
     - points between the grid points
   * - refineN_table_ARC, refineN_between_ARC
     - rows added between grid points, and their new midpoints
   * - pin_capacitance
     - input pin capacitance
   * - constraint_PIN_TYPE_EDGE, constraint_D_setup_rising_rise for example
     - one constraint table
   * - constraint_CLK_min_pulse_width_fall_enable, constraint_CLK_min_pulse_width_fall_disable
     - the two searches of a clock gate's CLK pulse width
   * - constraint_CLK_min_pulse_width_rise_one, constraint_CLK_min_pulse_width_rise_zero
     - the two searches of a pulse width of a flop without clear or the latch, storing a 1 and a 0
   * - leakage
     - leakage power of every state
   * - input_power
     - input pin internal power

Before it writes anything, a command takes an exclusive lock on build/run/RUN/lock with flock and holds it until the process ends. A second command with the same run name is refused at once with status 1, and the message names the process id of the holder. The lock belongs to the open file, so it is released however the holder ends, and a lock file left on disk never blocks a later run. Commands with different run names can run side by side. Once it holds the lock, a command removes its own folder (characterise or check) as an earlier run of the same name left it, so that no log of that run can be read as a new one. The other command's folder is kept, which means that ``igrc check --run NAME`` after ``igrc characterise --run NAME`` leaves the characterisation decks in place.

Every ``--cell``, ``--corner``, ``--pair``, ``--pin`` and ``--set`` value is checked against the configuration before the lock is taken or any folder is made. An unknown name stops the command with status 1, and the message lists the names that the configuration has, for example ``unknown corner typ (the configuration has tt, ss, ff)``. For ``igrc reduce``, ``igrc wire-check`` and ``igrc bench wire``, ``--cell`` must be a wire driver.

A cell and corner given more than once, by a repeated ``--pair`` or by a repeated ``--cell`` or ``--corner``, runs once, and a line on standard error says so.

Cells and corners run in parallel on ``jobs`` workers (``--jobs N``). The decks of one cell and corner run in parallel too, except that the input power deck waits for the leakage, which it subtracts. Each worker runs one ngspice process at a time. ``igrc check`` takes ``--jobs`` as well and runs its decks on a pool of its own.

When standard error is a terminal, each cell and corner has a progress bar there with the decks finished and the decks planned. The count planned starts with the decks of the steps above and grows when a refinement between grid points adds decks. Otherwise igrc writes no escape codes and prints one plain line as each cell and corner ends, for example ``igrc: sky130_fd_sc_hd__clkbuf_8 tt: 5 of 5 decks, done``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - contents
   * - build/char/CORNER/CELL.json
     - the cell's tables, constraints, leakage and internal power, the load search, the end load, the clear arc's side-state tables and ngspice usage
   * - OUT/CORNER/CELL.lib
     - the library of one cell at one corner, named CELL_tt_025C_1v80 for example, with OUT set by ``--out`` (lib by default)
   * - build/merged/igrc_sky130_fd_sc_hd_COND.lib
     - every cell of one corner, with ``--merge`` or ``igrc run``
   * - build/bench/characterise-RUN.json
     - ngspice processes, simulations, CPU seconds and model loading seconds per step
   * - build/reports/checks.md
     - the second simulations of ``igrc check``, with the run named by its ``--run``

Each library begins with a comment naming the command and the run (``--run``) that made it. The header carries the kit's units, thresholds and derate, the corner's voltage and temperature, an operating condition named in the kit's style (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) and a default_max_transition equal to the largest input slew. ``igrc bench-report`` prints a bench file as a table per step.

Every output and report is first written to a hidden file in the target's folder (.NAME.PID.N.tmp) and then renamed over the target, so a reader finds either the old file or the new one whole. A process killed during a write can leave the hidden file behind. Note that the lock covers build/run/RUN/ only. Two runs of different names on the same cell and corner write the same JSON and Liberty, and the one that ends last is kept.

Interrupts
~~~~~~~~~~

Each ngspice starts in a process group of its own, so an interrupt typed at the terminal reaches igrc and no ngspice. On SIGINT or SIGTERM, igrc sends SIGKILL to the group of every ngspice that it runs, reaps them, prints one line that names the signal (``igrc: interrupted (SIGINT)``) and exits with status 128 plus the signal number (130 for SIGINT, 143 for SIGTERM). The wire commands add to the line what the interrupt left (reference manual, Wires, Set record). A command that fails ends any ngspice still running before it exits with status 1. If igrc is killed by a signal that it cannot handle, such as SIGKILL, the kernel kills each ngspice through its parent-death signal.

The cell outputs are written only after every cell and corner has ended, so an interrupt before then leaves the JSON and Liberty of an earlier run in place. The usage record of the run has already been removed by then (see Errors).

Errors
------

A step that cannot produce a correct result stops with the name of the deck or file, and with the line where one is known. Nothing is written for that cell and corner. These conditions stop a step:

* ngspice exits with a non-zero status, writes no log, or stops before the deck's ``rusage`` line,
* a line of the log or of standard error reports an error, a failed measure, a too small timestep or an aborted simulation,
* a measure is missing, garbled, given twice or not positive where a transition is expected,
* the log does not reach the end of the loop or holds the wrong number of points,
* a constraint search's far end fails, an offset search's near end passes, or a search ends on indices that are not one step apart,
* a leakage state is not reached or does not draw a positive power,
* Q leaves its low rail by more than ``input_swing_pct`` of vdd in the input power deck,
* the table's output slew at the end load misses the search's limit by more than ``end_slew_pct``,
* a kit file is missing, a header key is missing, repeated or malformed, or a subcircuit or ``MACRO`` is absent or not closed,
* a file of build/kit/ is missing or garbled, which means ``igrc kit`` has to be run first,
* the run name is not a single folder name, or another igrc process holds the run folder.

A failed step leaves no result that a later step can take for its own. For a cell and corner that failed, build/char/CORNER/CELL.json and OUT/CORNER/CELL.lib left by an earlier run are removed, and under ``--merge`` a corner whose cells all failed also loses its merged library. Other cells and corners of the same command still run and their files are written, including a merged library of the cells that succeeded. The usage record build/bench/characterise-RUN.json is removed when the command starts and written only if at least one cell and corner succeeded, so it is never empty and never comes from an earlier run. ``igrc check`` removes checks.md from its ``--out`` when it starts and writes it only after every second simulation has run. The command then exits with status 1 and lists every failed cell and corner with its reason. The run folder of a failed deck is kept for inspection until the next run of the same name.

Configuration
-------------

The built-in defaults hold the kit paths, corners, cells, grids and check bounds. ``--config FILE`` replaces them with a TOML file, which must give every key and may give no other, because no key falls back to a default.

The configuration is checked as soon as it is loaded, ahead of every command and before any deck is run. Every broken rule is reported on its own line, which begins with the file (or ``built-in defaults``) and gives the key as written in the TOML, its value and its unit, for example ``run.toml: grid.slew_max_ns = 0.004 ns must be finite and above grid.slew_min_ns = 0.005 ns``. A key of a corner is written with the corner's index, counted from 0 (``corners[1].vdd``).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - key
     - default
     - meaning
   * - pdk_root
     - ``$PDK_ROOT/sky130A``
     - the PDK, written ``{pdk}`` in the paths below
   * - kit_liberty_dir
     - ``{pdk}/libs.ref/sky130_fd_sc_hd/lib``
     - folder of the shipped Liberty
   * - kit_spice
     - ``{pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - the kit's cell netlists
   * - kit_lef
     - ``{pdk}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``
     - the kit's cell LEF
   * - models
     - ``{pdk}/libs.tech/combined/sky130.lib.spice``
     - device models, one ``.lib`` section per process
   * - build
     - ``build``
     - build folder
   * - lib_out
     - ``lib``
     - folder of the per-cell Liberty, unless ``--out`` is given
   * - jobs
     - 0
     - workers, 0 meaning one per core. ``--jobs N`` takes its place, and ``--jobs 0`` also means one per core, except in ``igrc bench wire``, whose ``--jobs`` must be 1 or more (Wires, Wire bench).
   * - corners
     - tt, ss, ff
     - list of corners, each with name, process, vdd (V) and temp (C)
   * - cells
     - the eleven cells of the specification, from sky130_fd_sc_hd__dlclkp_2 to sky130_fd_sc_hd__clkbuf_16 in its order
     - cells to characterise

The paths, ``build`` and ``lib_out`` must not be empty. There must be at least one corner and at least one cell. Every corner needs a name that no other corner has, a process, a positive vdd and a finite temperature, and every cell name must be given once and not be empty.

The ``[grid]`` table sets the grids, the stimulus and the limits of the characterisation steps. Every real value must be finite, and a count is a whole number, so a negative count is refused by the TOML reader.

.. list-table::
   :header-rows: 1
   :widths: 22 7 8 23 40

   * - key
     - unit
     - default
     - limit
     - meaning
   * - slews
     -
     - 8
     - 2 or more
     - number of input slews
   * - slew_min_ns
     - ns
     - 0.005
     - above 0
     - smallest input slew
   * - slew_max_ns
     - ns
     - 1.5
     - above slew_min_ns
     - largest input slew, also the slew of the load search
   * - loads
     -
     - 8
     - 2 or more
     - number of loads
   * - load_min_ff
     - fF
     - 0.5
     - above 0
     - smallest load of the tables and of the load search
   * - max_output_slew_ns
     - ns
     - 1.5
     - above 0
     - output slew at which the load grid ends
   * - search_load_max_ff
     - fF
     - 4096
     - above load_min_ff
     - largest load of the load search
   * - search_steps
     -
     - 14
     - 2 or more
     - number of loads in the load search
   * - search_steps_of
     -
     - 11 for dfxtp_1, dfxbp_1, dlxtp_1 and clkbuf_1, 15 for clkbuf_16
     - 2 or more
     - number of loads in the load search of the named cell, a table of cell names, at the ratio of the default search
   * - search_wait_slews
     - output slews
     - 32
     - above 0
     - time added to every slot of the load search, in multiples of max_output_slew_ns
   * - end_slew_pct
     - %
     - 5
     - above 0, at most 100
     - largest difference between the table's output slew at the end load and max_output_slew_ns
   * - capacitance_slew_ns
     - ns
     - 0.1
     - above 0
     - slew of the ramps in the pin capacitance deck
   * - side_slew_ns
     - ns
     - 0.05
     - above 0
     - slew of every side input's ramp
   * - settle_ns
     - ns
     - 6
     - above 0
     - time added to the ramp in every slot
   * - between_pct
     - %
     - 5
     - above 0, at most 100
     - bound between grid points, in percent of ngspice
   * - between_ps
     - ps
     - 2
     - above 0
     - bound between grid points in ps, where larger than the percentage
   * - between_loads
     -
     - 3
     - 2 up to loads − 1, or 1 where loads is 2
     - load midpoints checked in every slew interval
   * - refinements
     -
     - 2
     - 0 or more
     - rounds of added slew rows before an arc is given up
   * - constraint_slews
     -
     - 3
     - 2 or more
     - number of transitions of each constraint index
   * - constraint_resolution_ps
     - ps
     - 1
     - above 0, and fine enough for at most 40 halvings of twice constraint_range_ns
     - largest step of a constraint search
   * - constraint_range_ns
     - ns
     - 3
     - above 0
     - half the range of an offset search, and the range of a pulse width search
   * - degradation_pct
     - %
     - 10
     - above 0, at most 100
     - allowed increase of the related edge to Q delay over *d0*
   * - glitch_pct
     - %
     - 10
     - above 0, below 50
     - largest departure from its rail of an output that must stay, in percent of vdd
   * - leakage_settle_ns
     - ns
     - 1e7
     - above 0
     - hold of each leakage state before its currents are averaged
   * - leakage_window_ns
     - ns
     - 1e6
     - above 0
     - window over which the leakage currents are averaged
   * - leakage_level_pct
     - %
     - 10
     - above 0, below 50
     - largest distance of the output from its expected rail at the end of a leakage window, in percent of vdd
   * - input_swing_pct
     - %
     - 10
     - above 0, below 50
     - largest rise of the output in the input power deck, in percent of vdd

A grid of ``slews``, ``constraint_slews`` or ``search_steps`` points must also keep its points apart once they are rounded to four significant digits. ``between_loads`` picks midpoints among the loads − 1 of the load grid, and a count below 2 would check every midpoint, so 1 is taken only where there is a single midpoint. ``glitch_pct``, ``leakage_level_pct`` and ``input_swing_pct`` stay below 50 because an output that moves half of vdd reaches the kit's 50% output thresholds.

The ``[check]`` table holds the bounds of ``igrc check``. Each is a percentage of the second simulation's figure, above 0 and at most 100.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - key
     - default
     - figure
   * - capacitance_pct
     - 25
     - input pin capacitance against the small-signal capacitance
   * - leakage_pct
     - 2
     - leakage of a held state against the operating point
   * - energy_pct
     - 2
     - internal energy against the fine solver settings
   * - report_power_pct
     - 25
     - energy a cycle of a toggling dfxbp_1 in OpenSTA's report_power against ngspice

Source files
------------

Each step of the characterisation has a file of its own in src/characterise/. A new cell kind is added in cells.rs with its ports, arcs and capacitance states, and the leakage states, the input power plan and the constraint searches each need a case for it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - file
     - contents
   * - job.rs
     - the deck context of one cell at one corner (``Job``), its common parameters, input sources and solver settings, and the running of a deck in its own folder
   * - cells.rs
     - cell kinds, supplies, arcs and their stimulus
   * - stimulus.rs
     - piecewise-linear sources
   * - load_search.rs
     - the end load search
   * - timing.rs
     - table decks and the delay and transition tables of an arc
   * - between.rs
     - the check between grid points and the refinement of the slew grid
   * - grid.rs
     - geometric grids and their midpoints
   * - capacitance.rs
     - pin capacitance and its small-signal second method
   * - constraints.rs
     - constraint searches, the pass rule and the constraint check
   * - leakage.rs
     - leakage states, the held transient and the operating point
   * - power.rs
     - internal power of outputs and inputs, and the energy check
   * - cell.rs
     - the steps of one cell at one corner and the assembly of its result
   * - flow.rs
     - ``igrc characterise``, which runs every cell and corner and writes the JSON and Liberty
   * - check.rs
     - ``igrc check``
   * - toggling.rs
     - the toggling flop's deck and OpenSTA session, and the power check
   * - second.rs
     - the record of one second simulation
   * - bench.rs
     - the ngspice usage table of ``igrc bench-report``

Not built yet
-------------

Every cell of the specification's library has a cell kind. A cell whose signal ports match no kind stops ``igrc characterise``.
