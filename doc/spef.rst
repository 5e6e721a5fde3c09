SPEF
====

igrc writes every wire it reduces as SPEF (IEEE 1481) in two forms, each in a file of its own. The reduced form is an ``*R_NET`` with the driver's pi model and, at the load, the Elmore delay and two poles and residues. The detailed form is a ``*D_NET`` with the whole RC network. A small Verilog netlist of the driver, the net and a clkbuf_8 receiver goes with the pair, so that OpenSTA can link the net against igrc's own Liberty and read each file in a session of its own. The code is in src/spef/ and the OpenSTA script in sta/session.tcl.

``igrc reduce`` writes the files of every net of the wire sets to build/spef/ and checks them as described here (reference manual, Reduction of an extracted net, Nets of the wire sets). The two forms are never read in one OpenSTA session. OpenSTA 3.1 deletes the detailed parasitics of a net when it reads an ``*R_NET`` of that net, and deletes the reduced ones when it reads a ``*D_NET``, without a warning. With both forms in one session a net would be timed on whichever form came last.

Files of a net
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - NAME.rnet.spef
     - the ``*R_NET`` of the net
   * - NAME.dnet.spef
     - the ``*D_NET`` of the net
   * - NAME.v
     - module NAME with the driver instance, the receiver instance and the net
   * - NAME.rnet.tcl, NAME.rnet.log
     - the OpenSTA session of the reduced form and what it printed
   * - NAME.dnet.tcl, NAME.dnet.log
     - the OpenSTA session of the detailed form and what it printed

Names of nets, instances, pins and cells must be plain identifiers (letters, digits and underscores, not starting with a digit). They are written unescaped into SPEF, Verilog and Tcl, and any other name is refused.

Set record
----------

build/spef/ can hold the files of several runs, so ``igrc reduce`` keeps one set record for each wire set, build/spef/SET.set.json. It removes the record of every chosen set before it reads a ladder, and writes it again after reduction.md, once every net of the set has been written, read back and checked with OpenSTA. A failed or interrupted run therefore leaves the set without a record. An interrupt prints ``igrc: interrupted (SIGINT); the SPEF of the unseen set has no set record, so igrc bench wire and igrc wire-check will refuse it``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - field
     - contents
   * - run
     - the run of ``igrc reduce``
   * - set
     - training or unseen
   * - wires_run
     - the run named by the wire set record that the ladders were read under (reference manual, Wires, Set record)
   * - ladders
     - every ladder that was reduced, with the sha256 that the wire set record lists for it
   * - files
     - NAME.rnet.spef, NAME.dnet.spef and NAME.v of every net that was written, with their sha256

``igrc bench wire`` and ``igrc wire-check`` read the ``*R_NET`` of a net only when the record of the unseen set is there, lists the file with the sha256 it has now, and lists the net's ladder with the sha256 of the ladder file now in build/wires/. Otherwise they fail with the path of the file and of the record before any deck runs. ``igrc reduce --cell`` writes a record of the nets of those drivers only, so the nets of the other drivers are refused until the whole set is reduced again.

Header and units
----------------

Every file is written in OHM, FF and PS, whatever units the Liberty uses. A file written in OHM and read as KOHM gives a pi resistance 1000 times too large, which the check below finds (test ``opensta_exposes_a_pi_read_in_the_wrong_unit``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - header line
     - value written
   * - ``*SPEF``
     - ``"IEEE 1481-1998"``
   * - ``*DESIGN``
     - the module name, which is the net name
   * - ``*DATE``
     - ``"not recorded"``. The standard requires the line, and a fixed text keeps the files of two runs equal byte for byte.
   * - ``*VENDOR``, ``*PROGRAM``, ``*VERSION``
     - ``"igrc"``, ``"igrc"`` and the crate version
   * - ``*DESIGN_FLOW``
     - ``"NETLIST_TYPE_VERILOG"``
   * - ``*DIVIDER``, ``*DELIMITER``, ``*BUS_DELIMITER``
     - ``/``, ``:`` and ``[ ]``
   * - ``*T_UNIT``, ``*C_UNIT``, ``*R_UNIT``, ``*L_UNIT``
     - ``1 PS``, ``1 FF``, ``1 OHM`` and ``1 HENRY``
   * - ``*PORTS``
     - the ports of the netlist, direction I or O

No ``*NAME_MAP`` is written. Values are written with nine significant digits in plain decimal notation.

The standard places the poles (``*Q``) and residues (``*K``) in the load description of an ``*R_NET`` (IEEE 1481-1999, clause 9, r_net definition 9.3.2.7.2 and Syntax 9-18, numbered as a secondary source gives them, because the text of the standard was not available here). Its syntax gives each pole and residue as a plain or complex number with no unit of its own, and the header declares units only for time, capacitance, resistance and inductance. No sentence of the standard that names the unit of a pole or residue could be read here. igrc takes them as the response H(s) = k1 / (s - p1) + k2 / (s - p2) of the load voltage to the driver voltage, in which both the poles and the residues have the dimension of reciprocal time. Both are therefore written per ``*T_UNIT``, that is per picosecond, and the reader divides them by the file's time unit. A pole of -2.46e11 per second is written as -0.246.

Reduced form
------------

The reduced form of the 300 um example line of the tests reads::

   *R_NET wire300 33.417017
   *DRIVER driver:Q
   *CELL sky130_fd_sc_hd__dfrtp_4
   *C2_R1_C1 5.58378277 144.289831 27.8332342
   *LOADS
   *RC receiver:A 4.97259459
   *Q 2 -0.245991388 -1.67146016
   *K 2 0.310376057 -0.437480394
   *END

``*C2_R1_C1`` holds c_near, r and c_far in that order, the driver side first, and OpenSTA takes C2 as the near capacitance. The total on the ``*R_NET`` line is c_near + c_far. ``*RC`` is the Elmore delay at the receiver pin, and ``*Q`` and ``*K`` hold the two poles and their residues.

OpenSTA uses the written pi as it stands and adds no pin capacitance to an ``*R_NET``. The pi and the Elmore delay must therefore be those of the network with the receiver pin's capacitance at the far end, so the pi total c_near + c_far includes the pin.

Detailed form
-------------

The detailed form of the same line reads::

   *D_NET wire300 30
   *CONN
   *I driver:Q O *D sky130_fd_sc_hd__dfrtp_4
   *I receiver:A I
   *CAP
   1 driver:Q 0.75
   2 wire300:1 1.5
   ...
   *RES
   1 driver:Q wire300:1 13.5
   ...
   *END

The driver pin and the receiver pin are nodes of the network, and every other node is written as NAME:N with the net name and a number, which is the form OpenSTA resolves. Capacitors go to ground. OpenSTA adds the receiver's Liberty pin capacitance (rise_capacitance or fall_capacitance by edge) to a ``*D_NET`` itself, so the network must leave the receiver pin out. The total on the ``*D_NET`` line is the sum of the ``*CAP`` section.

Netlist
-------

The module is named after the net. The driver's output drives the net, the net goes to the receiver pin, and every other pin of both cells is a port named INSTANCE_PIN, so port names cannot collide. The second output of dfxbp_1 becomes such a port when the other output drives the net. The pins of each cell are those of its subcircuit in the kit's netlist without the supply pins (test ``every_wire_driver_has_the_pins_of_its_kit_subcircuit``).

.. list-table::
   :header-rows: 1
   :widths: 35 20 25 20

   * - cell
     - outputs
     - inputs
     - arc in report_dcalc
   * - sky130_fd_sc_hd__dfrtp_4
     - Q
     - CLK, D, RESET_B
     - CLK to Q
   * - sky130_fd_sc_hd__clkbuf_8
     - X
     - A
     - A to X
   * - sky130_fd_sc_hd__dlclkp_2
     - GCLK
     - CLK, GATE
     - CLK to GCLK
   * - sky130_fd_sc_hd__sdlclkp_4
     - GCLK
     - CLK, GATE, SCE
     - CLK to GCLK
   * - sky130_fd_sc_hd__dfxtp_1
     - Q
     - CLK, D
     - CLK to Q
   * - sky130_fd_sc_hd__dlxtp_1
     - Q
     - D, GATE
     - GATE to Q
   * - sky130_fd_sc_hd__dfxbp_1
     - Q, Q_N
     - CLK, D
     - CLK to Q or Q_N

Every wire driver has a netlist, so that the SPEF header of each of its nets can list the ports. Every driver cell has igrc's own Liberty, so every net can be linked and timed in OpenSTA. The receiver is sky130_fd_sc_hd__clkbuf_8 (pin A), whose capacitance is read from igrc's Liberty in lib/CORNER/, never from the kit's.

Reader
------

The reader (src/spef/reader.rs, nom 7) reads back both forms into the structures the writer takes, in SI. It scales every value by the units the file states and accepts these units with any positive scale:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - line
     - units
   * - ``*T_UNIT``
     - NS, PS
   * - ``*C_UNIT``
     - PF, FF
   * - ``*R_UNIT``
     - OHM, KOHM
   * - ``*L_UNIT``
     - HENRY, MH, UH

Nodes of a ``*D_NET`` are read as the driver pin (direction O in ``*CONN``), the receiver pin (direction I) and the internal nodes in the order of their numbers. Every error names the file and the line.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - input
     - outcome
   * - a unit line without a positive scale and a known unit, both on the keyword's line, or a missing or repeated unit line
     - fails as a garbled unit line
   * - a net followed by another net before its ``*END``
     - fails at the next net
   * - a file that ends inside a net, a header or a string, or holds no net
     - fails at the last line as a truncated file
   * - a node that is neither a ``*CONN`` pin nor NAME:N of the net
     - fails as an unknown node
   * - a total capacitance that differs from the sum of the net's capacitors by more than 1e-6 of it
     - fails
   * - ``*NAME_MAP``, ``*DEFINE``, ``*P`` connections, coupling capacitors, inductors, min:typ:max triplets, complex poles, a count of poles or residues other than two, more than one driver or load
     - fails as not read by igrc

OpenSTA 3.1
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - what OpenSTA 3.1 does
   * - ``*R_NET`` pi
     - kept for rising transitions only. A falling output sees the receiver pin alone and no wire delay. OpenSTA 3.1 times a falling output into an ``*R_NET`` on the receiver pin alone, so a path through it is early by the net's load and wire delay and misses the specification's 10% path bound. Time paths in OpenSTA from the ``*D_NET``.
   * - ``*R_NET`` ``*RC``
     - kept as the Elmore delay of the load, scaled by ``*T_UNIT``
   * - ``*R_NET`` ``*Q`` and ``*K``
     - parsed and dropped
   * - ``*R_NET`` with dmp_ceff_elmore
     - the wire delay at the load follows ``*RC``
   * - ``*R_NET`` with dmp_ceff_two_pole
     - the pi reaches the driver arc, and the wire is timed at 0 ps
   * - ``*R_NET`` with arnoldi
     - neither the pi nor a wire delay is used
   * - ``set_delay_calculator`` after ``read_spef``
     - deletes the pi of an ``*R_NET``, so a calculator must be set before the file is read
   * - ``*D_NET``
     - reduced by OpenSTA itself, with the receiver's Liberty pin capacitance added per edge
   * - both forms of one net in one session
     - the form read last replaces the other without a warning

Check
-----

Each form is read in its own OpenSTA session (``sta -no_init -no_splash -exit``, no standard input), after igrc's Liberty of the two cells in lib/tt/ and the netlist. The session script is sta/session.tcl, read from the project root like the deck templates, behind a few lines that set the file names, pins and calculators of the net. For every delay calculator of the form, the session sets the calculator, reads the SPEF file again and prints report_dcalc of the driver arc, report_edges of the wire and report_net of the net, each with six digits and behind a marker line. The first calculator of each form gates it and the others are reported. The file is read again after each calculator is set because, in OpenSTA 3.1, ``set_delay_calculator`` after ``read_spef`` deletes the pi read from an ``*R_NET``.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - form
     - calculators
     - rules of the first calculator
   * - ``*R_NET``
     - dmp_ceff_elmore, then dmp_ceff_two_pole and arnoldi
     - The rising output shows the written pi (C2 = c_near, Rpi = r, C1 = c_far). The rising wire delay lies between ln 2 times ``*RC`` and ``*RC``, the range of a single pole driven by anything from a step to a slow ramp. The report_net total equals c_near + c_far.
   * - ``*D_NET``
     - dmp_ceff_two_pole, then dmp_ceff_elmore
     - The rising and falling wire delays are above zero. The pi that OpenSTA reduces for each edge holds the network's capacitance plus the Liberty pin capacitance of that edge. report_net gives the network's capacitance as wire and the network plus the greater of the two pin capacitances as total.

A reported value agrees with a written one when they differ by no more than half a unit of the sixth decimal of OpenSTA's report unit for every printed value that enters it, plus 2^-23 of the value for OpenSTA's single-precision storage. The report units are read from report_units, so the check does not depend on the units of the Liberty.

The session fails on a non-zero exit, on any text on stderr, on any line that starts with Warning or Error, on a line printed before the first marker, on a missing or extra section, and on a report line it cannot read. A missing OpenSTA or a missing Liberty file fails the check as well.

Results
-------

The test ``opensta_reads_both_forms_of_the_example_lines`` in src/spef/sta.rs writes two uniform met1-like lines (0.9 ohm/um, 0.1 fF/um, 20 pi sections) and times both forms with igrc's tt Liberty in OpenSTA 3.1.0. The pi, Elmore delay and poles of each line come from its moments with the clkbuf_8 A rise capacitance (3.417 fF) at the far end. The test printed these figures (pi in fF, ohm and fF, delays in ps):

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 22 12 12 10

   * - net, driver
     - form
     - calculator
     - rising pi
     - wire rise
     - wire fall
     - total (fF)
   * - wire300 (300 um), dfrtp_4
     - R_NET
     - dmp_ceff_elmore
     - 5.584 / 144.29 / 27.833
     - 4.950
     - 0.000
     - 33.417
   * -
     - R_NET
     - dmp_ceff_two_pole
     - 5.584 / 144.29 / 27.833
     - 0.000
     - 0.000
     - 33.417
   * -
     - R_NET
     - arnoldi
     - none
     - 0.000
     - 0.000
     - 3.417
   * -
     - D_NET
     - dmp_ceff_two_pole
     - 5.584 / 144.29 / 27.833
     - 4.973
     - 4.973
     - 33.417
   * -
     - D_NET
     - dmp_ceff_elmore
     - 5.584 / 144.29 / 27.833
     - 4.950
     - 4.947
     - 33.417
   * - wire2000 (2000 um), clkbuf_8
     - R_NET
     - dmp_ceff_elmore
     - 34.108 / 880.37 / 169.309
     - 173.468
     - 0.000
     - 203.417
   * -
     - R_NET
     - dmp_ceff_two_pole
     - 34.108 / 880.37 / 169.309
     - 0.000
     - 0.000
     - 203.417
   * -
     - R_NET
     - arnoldi
     - none
     - 0.000
     - 0.000
     - 3.417
   * -
     - D_NET
     - dmp_ceff_two_pole
     - 34.108 / 880.37 / 169.309
     - 171.499
     - 157.284
     - 203.417
   * -
     - D_NET
     - dmp_ceff_elmore
     - 34.108 / 880.37 / 169.309
     - 173.468
     - 170.381
     - 203.417

The written ``*RC`` was 4.973 ps for wire300 and 186.151 ps for wire2000, so the rising wire delays of dmp_ceff_elmore are 0.995 and 0.932 of it. No falling output of an ``*R_NET`` saw the pi. The pi that OpenSTA reduces from each ``*D_NET`` equals the written pi to the printed digits, and dmp_ceff_elmore gives the same rising wire delay from both forms.

The test ``opensta_reports_the_load_written_in_each_form_of_a_real_net`` in src/nets/tests.rs reads both forms of a net made from a ladder that Magic extracted, dfrtp_4_Q_met1_s400 (kept as a fixture) with a 10 fF load. It printed these loads:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - value
     - written by igrc (fF)
     - report_net (fF)
   * - ``*R_NET`` pi total, against the total
     - 49.062886
     - 49.063000
   * - ``*D_NET`` network, against the wire
     - 45.645580
     - 45.646000
   * - ``*D_NET`` network plus the pin (3.417306 fF), against the total
     - 49.062886
     - 49.063000

``igrc reduce`` runs the same check on every net whose driver has igrc's Liberty. The counts, wire delays and largest load differences of the committed run are in the reduction report (Reduction, section OpenSTA read check).

Limitations
-----------

OpenSTA 3.1 times a falling output into an ``*R_NET`` on the receiver pin alone, so a path through it is early by the net's load and wire delay and misses the specification's 10% path bound. Time paths in OpenSTA from the ``*D_NET``. The poles and residues are written for other readers and for igrc's own checks, and no OpenSTA calculator uses them. The wire delay rule of the ``*R_NET`` bounds the delay between ln 2 and 1 times ``*RC`` and does not test it more closely. The ``*D_NET`` check covers the capacitance of the network and a non-zero wire delay, and it does not hold the network's resistance to a reference. Each net is timed alone, with one driver and one clkbuf_8 receiver, and only the nets of drivers with igrc's Liberty are timed at all.
