Characterisation
================

igrc characterises each cell at each corner from the kit's transistor netlist and the combined sky130 device models. The index grids, the stimulus and every table value are igrc's own. The shipped Liberty of a corner gives only its header, that is the thresholds, units and slew derate, and these are written back unchanged into the Liberty that igrc produces.

The method runs in two commands. ``igrc kit`` reads the kit into build/kit/, and ``igrc characterise`` runs ngspice on decks rendered from the templates in decks/ and writes the Liberty. ``igrc run`` runs both on the built-in defaults.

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

Every file is read and checked before anything is written, so a failed kit step leaves build/kit/ as it was.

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
     - sky130_fd_sc_hd__clkbuf_8
     - X = A
   * - flop with clear
     - CLK, D, RESET_B, Q
     - sky130_fd_sc_hd__dfrtp_4
     - ``ff (IQ, IQ_N)`` clocked on CLK, next state D, clear ``!RESET_B``, Q = IQ

Each arc is one table deck and one Liberty timing group, with a second deck between the grid points.

.. list-table::
   :header-rows: 1

   * - cell
     - related pin
     - timing_type
     - timing_sense
     - tables
   * - sky130_fd_sc_hd__clkbuf_8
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

In the buffer deck A rises and then falls. In the CLK deck RESET_B is released first, D is high at the first rising edge of CLK and low at the second, so Q rises and then falls. The supplies VPWR and VPB are held at the corner's vdd, VGND and VNB at 0, and any input that a deck does not drive is tied to 0.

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
     - a buffer arc
   * - clock_to_q.sp
     - a rising_edge arc
   * - clear_to_q.sp
     - a clear arc in four side states
   * - pin_capacitance.sp
     - the capacitance of every input pin of a cell

Every deck sets ``.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, except the pin capacitance deck, which uses reltol 1e-4. Transients use a 50 ps print step. The run folder holds a .spiceinit with ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``, and ngspice is started with OMP_NUM_THREADS=1, so that each process uses one thread.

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

Pin capacitance
---------------

Every input pin is ramped up and then down in its own window, with the other inputs held at fixed levels. The charge drawn from the pin's source is integrated over one slot after each edge and divided by the swing, which is vdd. The ramp's slew is 0.1 ns (``capacitance_slew_ns``). The Liberty gets rise_capacitance, fall_capacitance and their mean as capacitance. A charge that does not give a positive capacitance on both edges stops the step.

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
   * - A
     - no other input

Grids
-----

The input slews are 8 points from 5 ps to 1.5 ns in geometric steps. The loads are 8 points in geometric steps from 0.5 fF to the end load of the cell and corner. Every grid value is rounded to four significant digits, and a grid in which rounding repeats a value stops the step.

The end load is found before the tables. One deck runs the cell's first arc (CLK to Q, or A to X) at the largest input slew over 14 loads from 0.5 fF to 4096 fF in geometric steps. For each output edge, the end load is interpolated linearly between the two loads where the output slew first passes 1.5 ns. The grid ends at the smaller of the two edges' end loads. The search fails if the output slew already exceeds 1.5 ns at the smallest load, or if it stays below 1.5 ns up to the largest. Its slots are longer by eight times the 1.5 ns limit, because the output edges near the largest loads are long.

Between grid points
-------------------

Each table is held to fresh ngspice points between its grid points, with the same bound that signoff's arcs check applies (5% or 2 ps, whichever is larger, its arc_error_pct and arc_error_ps). A second deck per arc runs at the geometric midpoint of every slew interval and at the midpoints of the first, middle and last load intervals (``between_loads``), in parallel with the table. Each fresh point is compared with the table's bilinear interpolation, and the worst share of the bound per table is kept in build/char/CORNER/CELL.json.

A slew interval whose midpoint misses the bound on any table gains that midpoint as a grid row. The new row is simulated at every load, the two new intervals are checked at their own midpoints, and the step repeats up to ``refinements`` times. An arc that still misses stops the step, and no Liberty is written for the cell and corner. Each table of the arc keeps its own index_1, so arcs of one cell can have different slew grids.

The end load is checked against the tables too. At the largest input slew and the end load the larger of the two transition tables must lie within 5% of 1.5 ns. This is a second simulation of the load search's result, because the table point is a fresh transient at the interpolated load.

Pin capacitance is compared at one point with a second method in the tests. For clkbuf_8's A pin at tt, the small-signal capacitance from an AC analysis (decks/pin_capacitance_ac.sp) at 13 bias points from 0 to vdd is integrated over the swing and divided by it. The charge over swing must agree with it within 25%.

Run folders and outputs
-----------------------

Each deck runs in its own folder, build/run/characterise/CORNER/CELL/DECK/, which holds DECK.sp, the ngspice log DECK.log, its standard error DECK.err and the .spiceinit. The decks are named after their step and arc.

.. list-table::
   :header-rows: 1

   * - deck
     - step
   * - search_CLK_to_Q, search_A_to_X
     - end load search
   * - table_CLK_to_Q, table_RESET_B_to_Q, table_A_to_X
     - delay and transition tables
   * - pin_capacitance
     - input pin capacitance

Cells and corners run in parallel on ``jobs`` workers, and the arc tables of one cell and corner run in parallel too. Each worker runs one ngspice process at a time.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - contents
   * - build/char/CORNER/CELL.json
     - the cell's tables, the load search, the end load, the clear arc's side-state tables and ngspice usage
   * - OUT/CORNER/CELL.lib
     - the library of one cell at one corner, named CELL_tt_025C_1v80 for example, with OUT set by ``--out`` (lib by default)
   * - build/merged/igrc_sky130_fd_sc_hd_COND.lib
     - every cell of one corner, with ``--merge`` or ``igrc run``
   * - build/bench/characterise-RUN.json
     - ngspice processes, simulations, CPU seconds and model loading seconds per step

Each library begins with a comment naming the command and the run (``--run``) that made it. The header carries the kit's units, thresholds and derate, the corner's voltage and temperature, an operating condition named in the kit's style (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) and a default_max_transition equal to the largest input slew. ``igrc bench-report`` prints a bench file as a table per step.

Errors
------

A step that cannot produce a correct result stops with the name of the deck or file, and with the line where one is known. Nothing is written for that cell and corner. These conditions stop a step:

* ngspice exits with a non-zero status, writes no log, or stops before the deck's ``rusage`` line,
* a line of the log or of standard error reports an error, a failed measure, a too small timestep or an aborted simulation,
* a measure is missing, garbled, given twice or not positive where a transition is expected,
* the log does not reach the end of the loop or holds the wrong number of points,
* a kit file is missing, a header key is missing, repeated or malformed, or a subcircuit or ``MACRO`` is absent or not closed,
* a file of build/kit/ is missing or garbled, which means ``igrc kit`` has to be run first.

Other cells and corners of the same command still run and their files are written, including a merged library of the cells that succeeded. The command then exits with status 1 and lists every failed cell and corner with its reason. The run folder of a failed deck is kept for inspection.

Configuration
-------------

The built-in defaults hold the kit paths, corners, cells and grids. ``--config FILE`` replaces them with a TOML file, which must give every key and may give no other, because no key falls back to a default.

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
     - workers, 0 meaning one per core, overridden by ``--jobs``
   * - corners
     - tt, ss, ff
     - list of corners, each with name, process, vdd (V) and temp (C)
   * - cells
     - sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__clkbuf_8
     - cells to characterise

The ``[grid]`` table sets the grids and the stimulus.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - key
     - default
     - meaning
   * - slews
     - 8
     - number of input slews
   * - slew_min_ns
     - 0.005
     - smallest input slew
   * - slew_max_ns
     - 1.5
     - largest input slew, also the slew of the load search
   * - loads
     - 8
     - number of loads
   * - load_min_ff
     - 0.5
     - smallest load of the tables and of the load search
   * - max_output_slew_ns
     - 1.5
     - output slew at which the load grid ends
   * - search_load_max_ff
     - 4096
     - largest load of the load search
   * - search_steps
     - 14
     - number of loads in the load search
   * - capacitance_slew_ns
     - 0.1
     - slew of the ramps in the pin capacitance deck
   * - side_slew_ns
     - 0.05
     - slew of every side input's ramp
   * - settle_ns
     - 6
     - time added to the ramp in every slot
   * - between_pct
     - 5
     - bound between grid points, in percent of ngspice
   * - between_ps
     - 2
     - bound between grid points in ps, where larger than the percentage
   * - between_loads
     - 3
     - load midpoints checked in every slew interval
   * - refinements
     - 2
     - rounds of added slew rows before an arc is given up

Not built yet
-------------

Setup, hold, recovery, removal and pulse width searches, leakage and internal power are not built. The clock gates and the other cells of the library have no cell kind yet, so ``igrc characterise`` stops on them.
