Wires
=====

igrc lays out every wire of its two wire sets between a driver cell and a receiver cell, extracts each layout with Magic and turns Magic's resistor network into a ladder of RC sections. The ladders are the reference that the reduced wire models will be checked against. The driver is one output pin of a kit cell, and the receiver is the A pin of sky130_fd_sc_hd__clkbuf_8 on every net. Only the kit's layouts (Magic views and LEF) and netlists are used, so a driver needs no Liberty.

``igrc wires`` lays out, extracts and writes the ladders of both sets for every driver pin. It runs one Magic process per layout in parallel workers and writes a summary to wires.md in ``--out``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``--set NAME``
     - training or unseen, and may be given twice. Both sets are run when it is left out.
   * - ``--run NAME``
     - run name (``local`` by default). Each layout is extracted in build/run/RUN/wires/NAME/.
   * - ``--jobs N``
     - workers, one Magic process each
   * - ``--out DIR``
     - folder of wires.md (build/reports by default)

``igrc kit`` must have been run first, because the pin rectangles are read from build/kit/ and the kit is held to its record as for ``igrc characterise``.

Wire sets
---------

A layout is one driver pin and one wire. Loads do not change a layout, and they are kept in the configuration for the simulations that will use the ladders. The unseen set is used only by the wire check, so nothing may be tuned on it, and the configuration refuses an unseen wire that repeats a training wire.

.. list-table::
   :header-rows: 1
   :widths: 12 44 14 14 16

   * - set
     - wires
     - loads (fF)
     - wires per pin
     - layouts
   * - training
     - straight, 25, 50, 100, 200, 400, 800 and 1600 um on met1 to met4
     - 0, 10, 50
     - 28
     - 224
   * - unseen
     - straight, 70, 300 and 1200 um on met1 to met4 and 2400 um on met1 and met2, and the L wires 150+450 and 600+200 um on met1 to met4
     - 5, 25
     - 22
     - 176

The eight driver pins are GCLK of sky130_fd_sc_hd__dlclkp_2 and sky130_fd_sc_hd__sdlclkp_4, Q of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__dlxtp_1, Q and Q_N of sky130_fd_sc_hd__dfxbp_1, and X of sky130_fd_sc_hd__clkbuf_8.

A layout is named after the driver without its library prefix, the pin, the layer and the shape, where ``s`` gives a straight wire and ``L`` the two legs of an L from the driver (dfrtp_4_Q_met2_L600_200, clkbuf_8_X_met1_s300).

Layout
------

All coordinates are on Magic's internal grid of 0.005 um. The driver is placed unturned at the origin and its wire leaves toward +x. A straight wire runs along x to the receiver, which is placed unturned so that its pad lands on the far end. The first leg of an L runs along x and the second along +y. The receiver of an L is placed with ``getcell ... 270``, which turns it counterclockwise, so that the second leg enters its A pin across the edge where a straight wire would enter.

Every leg is drawn at the minimum width of its layer. The length of a wire is the distance between the pad centres along the legs, and the corner of an L is covered by the first leg, which runs on by half a width. The driver and receiver must be at least 1 um apart and every leg must be 10 um or longer.

At each end a stack of contacts and square metal pads joins the pin's li1 to the wire layer. Each pad encloses the contacts on both of its sides, and a pad below the wire layer also has the least area of its metal. The contacts are drawn at the sizes of Magic's sky130 contact types.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 36

   * - layer
     - width (um)
     - contact below
     - contact side (um)
     - pad side (um) on the wire layer, and below it
   * - met1
     - 0.14
     - mcon
     - 0.17
     - 0.29, and 0.32
   * - met2
     - 0.14
     - via1
     - 0.26
     - 0.32, and 0.37
   * - met3
     - 0.30
     - via2
     - 0.28
     - 0.33, and 0.49
   * - met4
     - 0.30
     - via3
     - 0.32
     - 0.33

The pad centre of a pin is found from the cell's LEF. Its mcon must lie on one li1 rectangle of the pin. The 0.32 um met1 pad and a met1 wire of 0.14 um from the pad to the cell edge must keep 0.14 um from every met1 rectangle of the cell, pins and obstructions alike. Of those places the one nearest the edge is taken, then the one nearest the middle of the row. The same pad serves every layer, so the four layers of one pin differ only in the stack and the wire. The pad may lie over a poly or diffusion contact of the pin, as on clkbuf_8's A pin.

Extraction
----------

The template and its workarounds were made on Magic 8.3.629, and the tests expect that version. Magic is started as ``magic -dnull -noconsole -rcfile RC wire.tcl`` in the layout's own run folder, where RC is the kit's sky130A.magicrc. igrc renders wire.tcl from magic/wire.tcl with the layout's cells, paint and labels. The script

#. turns Magic's file locking off, sets its cell search path to the kit's mag folder alone and places the two cells,
#. paints the pads and legs and then the contacts, because metal painted over a contact replaces it,
#. flattens the layout, erases every label and gives the net the one label ``wire`` at the middle of the first leg,
#. runs ``extract all`` with ``extract path`` set to the run folder, so that nothing is written under the kit,
#. places the node labels of the table below, each held to its layer, and
#. runs ``extresist all`` with threshold 0 and tolerance 1e-6, and ``ext2spice`` with extresist on and cthresh and rthresh 0, into wire.spice.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - label
     - layer
     - place
   * - pin_near
     - li1
     - centre of the driver's pad, on the li1 side of its mcon
   * - wire_near
     - wire layer
     - centre of the driver's pad
   * - wire_corner
     - wire layer
     - corner of an L
   * - wire_far
     - wire layer
     - centre of the receiver's pad
   * - pin_far
     - li1
     - centre of the receiver's pad, on the li1 side of its mcon

The layout is flattened because, with the cells as subcells, Magic 8.3.629 extracted no resistance for the top-level wire. The node labels are placed after ``extract all`` because ext2spice merges every label that the .ext file lists for a net into one SPICE node. The sticky layer keeps a pin label on li1, so the mcon is part of the via stack and the cell's own li1 network hangs off the pin node. Two ports on one net made ``extresist`` crash, so the labels are plain labels.

Magic locks every cell file that it opens for editing, and layouts that run side by side open the same kit cells. A layout that found a lock printed "is already locked" to its log and opened the cell read-only. One that lost the race between testing for a lock and taking it printed "Resource temporarily unavailable" to stderr, which fails the layout, as happened to met4 1200 um in run repeat-6 below. The template therefore starts with ``locking disable``. Magic never writes a kit cell, so nothing is lost. The test ``layouts_neither_take_nor_heed_the_kit_cells_locks`` holds a lock on dfrtp_4's .mag file while a layout of that cell is extracted and requires a log with no lock in it.

A layout fails with its name when its run folder does not exist, when Magic ends on a signal or with a non-zero status, when Magic writes any line to stderr (Magic reports an unknown cell or layer there and carries on), when the log lacks the script's last line ``igrc_done``, or when wire.spice is missing. A failed layout keeps no ladder from an earlier run, and the run then ends with status 1 and writes no wires.md.

Magic does not give the same capacitance to the last digit on every run. Runs repeat-1 to repeat-7 extracted the 22 unseen layouts of dfrtp_4 Q seven times (``igrc wires --set unseen`` on a configuration with that pin as its only driver, two jobs, while other Magic runs shared the machine). 21 ladders were equal in every field in every run. The met1 L 150+450 um ladder had 52.62108 fF in four runs and 52.62107 fF in three, and its legs and via capacitances moved in the same ratio (1.9e-7). Its resistances were equal in every run. Magic writes capacitance to about seven significant digits, so a rerun gives the same ladder to 2e-7 of its capacitance and the same resistance, and a figure derived from a ladder repeats to that precision. The extracted netlists differ more often than the ladders, in the coupling of the cells' inner nets, which the ladder does not keep.

Reading Magic's SPICE
---------------------

src/wire/extracted.rs reads wire.spice with nom. A line must be blank, a comment, or one of the elements below, and any other line fails with the file and line number. Values take the SPICE suffixes from t to f.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - line
     - read as
   * - ``R... a b value``
     - resistor in ohm, which must be positive
   * - ``C... a b value``
     - capacitor, 0 or more, with an optional trailing ``**FLOATING``
   * - ``X... nodes... model name=value...``
     - device, of which only the nodes are kept

The wire is the set of nodes that wire_near reaches through resistors without passing pin_near or pin_far, together with those two pins. The nodes beyond the pins, which are the li1 networks of the two cells, are left out, because the driver and receiver are simulated from the kit's plain netlists. A wire fails when

* a node label is on no resistor,
* the net does not join pin_near to pin_far, or wire_near to the other labels without passing a pin,
* a device terminal lies on the wire, which means that the wire touches metal of a cell,
* a capacitor joins two nodes of the wire,
* no capacitor joins node ``wire`` to ground (see below), or
* the resistances between consecutive labels do not add up to the resistance between the two pins within 1e-9 of it, which means that a label is bypassed.

Resistances between nodes are found from the conductance matrix of the wire with one node grounded. Every capacitor with one terminal on the wire counts, whatever its other terminal is.

Ladder
------

A ladder holds the resistance of the via stack at each end, each leg's length, resistance and capacitance, the capacitance at each end, the number of sections per leg (``wires.sections``, 20) and Magic's totals. The resistances come from Magic in series along the labels.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - field
     - Magic's resistance between
   * - near_via_ohm
     - pin_near and wire_near
   * - legs[0].ohm
     - wire_near and wire_corner, or wire_far on a straight wire
   * - legs[1].ohm
     - wire_corner and wire_far
   * - far_via_ohm
     - wire_far and pin_far
   * - magic_ohm
     - pin_near and pin_far, the sum of the four above

magic_farad is the sum of every capacitor on the wire. Magic gives the ground capacitance of the net as one figure (next section), so igrc keeps that total and shares it over the two pad stacks and the legs in proportion to their drawn capacitance, the area times the tech file's area capacitance plus the perimeter times its perimeter capacitance. near_farad and far_farad are the shares of the pad stacks.

A ladder expands into explicit elements (``ladder::expand``). Node 0 is the driver pin (``near``) and the last node the receiver pin (``far``). near_via_ohm joins ``near`` to ``leg1_0``. Each leg is N pi sections, each of the leg's ohm/N in series with farad/(2N) at both of its nodes, through ``leg1_1`` to ``leg1_N`` and on through ``leg2_1`` to ``leg2_N``. far_via_ohm joins the last section to ``far``. near_farad is on ``near`` and far_farad on ``far``. Each node carries one capacitor to ground, the sum of its shares. ``igrc wires`` expands every ladder it writes and fails the layout if the expansion's totals differ from magic_ohm or magic_farad by more than 1e-9 of them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - contents
   * - build/wires/NAME.json
     - the ladder, with the run that wrote it (``run``) and the sha256 of NAME.spice (``netlist_sha256``)
   * - build/wires/NAME.spice
     - Magic's wire.spice as extracted
   * - build/wires/SET.set.json
     - the set record: the run, the set, and every ladder of the set with the sha256 of its JSON
   * - build/run/RUN/wires/NAME/
     - wire.tcl, magic.log, magic.err, wire.ext, wire.res.ext and wire.spice

Set record
~~~~~~~~~~

A wire set in build/wires/ is complete only while its set record is there. ``igrc wires`` removes the record of every chosen set before the first Magic process starts, and writes it again only after every layout of the set has written its ladder and wires.md has been written. An interrupted or failed run therefore leaves the set without a record, whatever ladders it finished. On SIGINT or SIGTERM the command ends its Magic processes, prints one line such as ``igrc: interrupted (SIGINT); the wire set unseen has no set record, so igrc reduce will refuse it`` and exits with 128 plus the signal number.

``igrc reduce`` reads the record of each set before any ladder and refuses the set, naming the file, when

* the record is missing, is not valid JSON or belongs to the other set,
* a ladder names no run (it was written before ladders kept their run) or another run than the record,
* a ladder is not in the record, or its JSON differs from the sha256 that the record lists, or
* the netlist beside a ladder is missing or differs from the sha256 that the ladder keeps. The message names both the netlist and the ladder.

Ladders left by an earlier run beside those of a later one are refused in this way, because the later record names only its own run. The ladders in tests/fixtures/wires/ keep no run, so they are read as ladders by the unit tests and refused by ``igrc reduce``.

Capacitance in Magic 8.3.629
----------------------------

``extresist`` gives a net's resistor network but leaves the net's ground capacitance as one capacitor on the node that carries the net's name. It spreads the net's coupling capacitance over all of the net's nodes in proportion to their area and writes it as capacitance to ground. A coupling to a net that was not resistively extracted also stays as its own capacitor, so it is counted twice. On the 400 layouts of reports/wires.md this comes to at most 0.024 fF on one wire.

The template therefore names the net before extraction. Without a node of the net's name, Magic drops the ground capacitance of the net altogether, which is why a wire without a capacitor from ``wire`` to ground fails.

Two consequences stand in every ladder. The ground capacitance of the cells' li1 pins is part of the one figure, and so is carried by the wire. The coupling of the pins to the cells' inner nets, 1.6 fF for dfrtp_4 Q with clkbuf_8 A and 2.5 fF for clkbuf_8 X with clkbuf_8 A, is mostly spread onto the wire, because the wire holds most of the net's area. This is why C least and C greatest in reports/wires.md differ by 0.5 to 1.8 fF between driver pins on the same wire.

Hand calculation
----------------

A straight met1 and a straight met3 wire of 1600 um from dfrtp_4 Q are held to the tech file's values (test ``hand_calculation_of_a_straight_met1_and_met3_wire``). The resistance of the leg is set against the sheet resistance times the squares between the pad centres, and Magic's total capacitance against the drawn wire's area and perimeter capacitance. Each must agree within 2%. The via stack is set against the sum of the tech file's contact resistances, also within 2%. In the default variant of the extraction style the tech file gives 125 mohm/sq on met1 and met2 and 47 mohm/sq on met3 and met4, and the contacts 9.3, 4.5, 3.41 and 3.41 ohm from mcon to via3.

.. list-table::
   :header-rows: 1

   * - wire
     - R hand (ohm)
     - R Magic (ohm)
     - C hand (fF)
     - C Magic (fF)
   * - met1, 1600 um
     - 1428.57
     - 1428.44 (-0.01%)
     - 135.61
     - 137.40 (+1.32%)
   * - met3, 1600 um
     - 250.67
     - 250.66 (-0.00%)
     - 137.13
     - 139.15 (+1.47%)

The legs of all 400 layouts lie within 0.72% of the hand value, the largest gap being on the 25 um wires, where Magic measures part of the leg inside the wider pad. Every via stack equals the sum of its contacts within 0.01%. Magic's capacitance is above the drawn wire by 1.8 fF on met1 and 2.0 fF on met3. Of this, 0.25 and 0.39 fF are in Magic's ground capacitance of the net (the pads, the pins' li1 and the ends of the wire over the cells), and the rest is the coupling of the two pins spread onto the wire. The gap changes little with length (1.15 fF on a 25 um met1 wire), so on a 25 um wire Magic's capacitance is 54% (met1) and 74% (met3) above the drawn wire. With clkbuf_8 X as the driver, whose pin has more coupling, the 1600 um met1 wire is 1.99% above, just within the 2%.

A first probe on a 210.2 um met1 wire reported one resistor of 205.956 ohm against 187.7 ohm from the sheet resistance. Its difference of 18.3 ohm is close to the two mcon contacts of 9.3 ohm each, which Magic merges in series with a leg when no node separates them. With the node labels of the template, the leg and the contacts come out as separate resistors.

Wire decks
----------

Each wire is simulated twice from the same driver cell and stimulus. The reference deck decks/wire.sp drives the full ladder into the transistor netlist of clkbuf_8, and the model deck decks/wire_model.sp drives the reduced model that ``igrc reduce`` writes for the net. Every element value is a ``.param``, so all wires and loads of one driver pin and corner run as points of one ngspice process for each deck (design review R8). ``alterparam`` and ``reset`` set each point in the ``.control`` loop, as in the table decks. src/wire/deck.rs renders and runs both decks (``WireBench``), src/wire/check.rs compares them and src/wire/second.rs holds the second method.

Reference circuit
~~~~~~~~~~~~~~~~~

The elements below are placed in order from the driver. Node ``near`` is the driver's output pin and node ``far`` is clkbuf_8's A pin.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - element
     - nodes
     - value
   * - driver cell (``xdriver``)
     - output pin on ``near``
     - build/kit/cells/CELL.sp
   * - ``cnear``
     - ``near`` to ground
     - near_farad
   * - ``rnear``
     - ``near`` to ``wire0``
     - near_via_ohm
   * - leg 1, sections ``r1_k``, ``c1_k_a``, ``c1_k_b``
     - ``wire0`` to ``wireN``
     - leg1_ohm/N in series, leg1_farad/(2N) at each end of a section
   * - leg 2, sections ``r2_k``, ``c2_k_a``, ``c2_k_b``
     - ``wireN`` to ``wire2N``
     - leg2_ohm/N in series, leg2_farad/(2N) at each end of a section
   * - ``rfar``
     - ``wire2N`` to ``far``
     - far_via_ohm
   * - ``cfar``
     - ``far`` to ground
     - far_farad
   * - ``cload``
     - ``far`` to ground
     - load
   * - clkbuf_8 (``xreceiver``)
     - A on ``far``, X on ``receiver_x``
     - build/kit/cells/sky130_fd_sc_hd__clkbuf_8.sp
   * - ``creceiver``
     - ``receiver_x`` to ground
     - ``load_min_ff`` of the grid (0.5 fF)

N is the ``sections`` field of the ladder (20). All ladders of one deck must have the same N, because N sets the netlist. A straight wire has one leg, and its second leg is set to 10 mohm with no capacitance. This adds 1 fs of delay into 100 fF. A smaller value is avoided because the uncharged nodes of that leg made ngspice stop with a timestep too small at 1 mohm under the looser tolerances of the table decks. When the driver is clkbuf_8 itself, its netlist is included once.

The section lines are generated by src/wire/deck.rs. The ladder, the per-point value lists and the ``alterparam`` lines are held in the fragments decks/wire_ladder.sp, decks/wire_values.sp and decks/wire_point.sp, and the transient and its measures in decks/wire_measures.sp, which both decks and the test decks include. The values of each point are passed to the control loop as quoted strings, because ``set`` keeps a number in a list to six digits only.

Model circuit
~~~~~~~~~~~~~

The model deck holds the same supplies, stimulus and driver. The driver's output drives the pi model of the net, and the far end is built from the net's two poles *p*\ :sub:`i` and residues *k*\ :sub:`i` (Reduction of an extracted net, Two-pole response). Each pole is a first-order section, and a B source sums the two sections into node ``far``. No receiver is simulated, because its pin capacitance is part of the pi and of the poles.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - element
     - nodes
     - value
   * - ``cnear``
     - ``near`` to ground
     - c_near
   * - ``rpi``
     - ``near`` to ``pi_far``
     - r
   * - ``cfar``
     - ``pi_far`` to ground
     - c_far
   * - ``gsectionI``
     - current from ground into ``sectionI``, controlled by v(near)
     - *k*\ :sub:`i` *C*\ :sub:`u`
   * - ``csectionI``
     - ``sectionI`` to ground
     - *C*\ :sub:`u` = 1 pF
   * - ``rsectionI``
     - ``sectionI`` to ground
     - -1/(*p*\ :sub:`i` *C*\ :sub:`u`)
   * - ``bfar``
     - ``far`` to ground
     - v(section1) + v(section2)

Section *i* then holds *k*\ :sub:`i` v(near)/(*s* - *p*\ :sub:`i`). *C*\ :sub:`u` is 1 pF so that the section charge stays far above ``chgtol``. An XSPICE ``s_xfer`` block stopped ngspice with "Timestep too small" on the short unseen wires (design review R7), which is why the sections are built from plain elements.

The values of each point come from the ``*R_NET`` of the net in build/spef/NAME.rnet.spef, read back with src/spef/reader.rs. NAME is the ladder name followed by the load in fF (dfrtp_4_Q_met1_s300_c25), with a decimal point written as ``p``. The reader returns SI values, which the deck takes in these units: c_near and c_far in F, r in ohm, and the poles and residues in 1/s. A file fails with its name, or with its name and line when the reader refuses it, when it is missing, when it holds anything other than one ``*R_NET``, when the net has another name, or when the net fails the model check. The model check requires finite positive c_near, r and c_far, negative poles, and a final level of the far end within 1e-6 of the near end's, that is Σ -*k*\ :sub:`i`/*p*\ :sub:`i` = 1 (``MODEL_GAIN_TOLERANCE``).

Until ``igrc reduce`` writes build/spef/, the tests reduce the expanded ladder with the load plus the receiver pin at the far node (``check::reduced_net``), which is the network that ``igrc reduce`` writes. The receiver pin is the rise_capacitance of clkbuf_8 A in igrc's Liberty lib/tt/ (3.417 fF). The tests write the result with the SPEF writer and read it back through the same path as the check.

Stimulus
~~~~~~~~

Every driver pin of the configuration has its own stimulus in src/wire/stimulus.rs, chosen from the signal ports of its kit cell. The related input ramps at the middle slew of the Liberty grid. This is the middle point of the geometric slew grid or, for an even count, the geometric midpoint of its two middle points, rounded to four digits. The default grid (8 slews from 5 ps to 1.5 ns) gives 86.61 ps. Side inputs ramp at ``side_slew_ns`` or are held by a DC source. The output rises once and falls once in one transient.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - driver pin
     - related
     - sequence
   * - dfrtp_4 Q
     - CLK
     - RESET_B is low over the operating point and rises at 0.1 ns. D is high. CLK rises (Q rises), D falls with CLK, and CLK rises again (Q falls).
   * - dfxtp_1 Q, dfxbp_1 Q
     - CLK
     - D is low. CLK rises once to clock in a 0, then D rises with CLK falling, CLK rises (Q rises), D falls with CLK, and CLK rises again (Q falls).
   * - dfxbp_1 Q_N
     - CLK
     - the sequence of Q, with Q_N falling at the first measured edge and rising at the second
   * - dlclkp_2 GCLK, sdlclkp_4 GCLK
     - CLK
     - GATE is held high and SCE low. CLK rises (GCLK rises) and falls (GCLK falls).
   * - dlxtp_1 Q
     - D
     - GATE is held high. D rises (Q rises) and falls (Q falls).
   * - clkbuf_8 X
     - A
     - A rises (X rises) and falls (X falls).

The first clock or data edge is at 0.5 ns. Each measured edge opens a slot, which holds the ramp of the middle slew (144.35 ps in the kit, as the ramp runs from 0 to 100% at 1/0.6 of the 20 to 80% slew) and a settle of 5 ns (``WIRE_SETTLE``). A transient is 10.79 ns long, or 15.93 ns for a flop without reset. The side edges are placed half a slot after a measured edge.

The flops without reset take an extra cycle because their DC operating point is not defined by the inputs. With CLK and D low, ngspice put Q of dfxtp_1 at 1.8 V at tt, at 0 V at ss and at 1.16 V at ff.

Both decks also give such a flop a ``.nodeset`` that holds its slave latch at the level that the first clock edge loads, so that Q starts at 0 V and Q_N at vdd. A transient from the undetermined operating point can fail at the first clock edge. In run a-check, without the nodeset, the reference deck of dfxbp_1 Q at ff started every point with Q at 1.157 V and stopped with "Timestep too small" at 0.583 ns, the end of the first CLK ramp. It stopped at its 13th point (met3 300 um at 5 fF), also in a deck that looped over that point alone, whereas run local-20261220T094231Z had stopped at its 44th (met2 2400 um at 25 fF), so the stop is tied neither to one wire nor to the last point. The nodes are taken from the kit netlist (src/wire/nodeset.rs). The walk starts at the output pin and follows the plain inverters that drive it (every pull-up from VPWR, every pull-down to VGND, one gate) back to the first node that no plain inverter drives. For Q of dfxtp_1 and dfxbp_1 this sets a_1059_315# to vdd and a_891_413# to 0 V. A nodeset only guides the operating point and adds no element to the circuit, and the ``reset`` after each point's ``alterparam`` applies it again. A flop without reset whose pin has no such chain fails. The other drivers need no nodeset because their inputs determine the operating point, so their decks are unchanged.

Settling
~~~~~~~~

The far end must lie within 0.1% of vdd of its rail (``SETTLED_SHARE``) at the start of each measured edge and 1 ps before the end of the transient (``END_EARLY``), because ngspice's last time point can fall short of tstop by rounding and leave a measure at tstop out of its interval. The deck measures the three levels (``far_before_rise``, ``far_before_fall`` and ``far_at_end``). A level also catches an output that starts on the wrong rail. Points that miss the limit are run again in a deck of their own with twice the settle, up to three decks (5, 10 and 20 ns), and a reference point fails with its level after the third. A model point keeps the measures of its third deck and is counted as unsettled (Wire check, below), provided that both of its edges were measured there. The first settle, its doubling and the three tries were not tuned on any figure. A point is measured only once its far end lies within 0.1% of vdd of its rail, whatever the settle, so these settings set the number of decks and their CPU time, and a reference point still off its rail after the last try fails its run rather than giving a figure. The settle study (``igrc wire-study settle``) runs both decks of dfxtp_1 Q, a weak driver, at ss on the 84 training points. 68 points settled in the first deck, 15 in the second and one in the third, met1 1600 um at 50 fF, whose far-end rise slew was 2.81 ns in the reference. The model deck took the same three decks, with no point left unsettled. The study took 41.4 CPU-seconds (model) and 73.3 (reference) at commit 93b5efa, and a run at a 50 ps step gave the same decks. In the CPU study (below), dfrtp_4 and sdlclkp_4 settled within the first deck on every unseen wire at every corner.

A far end that has not crossed a threshold by the end of the transient has no crossing for ngspice to measure. The failed measure would be an ngspice error and stop the whole deck before any point is checked for settling, so the deck measures an edge only when its far end has crossed every threshold of the edge. It also measures the highest level of the far end from the start of the rise to the end of the transient (``far_max_after_rise``) and the lowest from the start of the fall (``far_min_after_fall``). The rise is measured when ``far_before_rise`` lies below the lowest of its delay and slew thresholds and ``far_max_after_rise`` above the highest, and the fall when ``far_before_fall`` lies above the highest of its thresholds and ``far_min_after_fall`` below the lowest. The near end leads the far end, so its crossing exists too. The deck prints ``far_reached_rise`` and ``far_reached_fall``, 1 for an edge whose four times it measured and 0 for one whose four times it left out. A flag that disagrees with the times present fails the deck.

A point with an edge left out is off its rail, so it runs again with the next settle like any unsettled point. A model point with an edge still left out in the third deck gives no figure, and the run fails with the point and the levels that kept the edge out. The test ladder tests/cases/wire_deck/dfrtp_4_Q_slow.json (1 kohm and 1.5 pF in all, at 0.5 pF of load) is below 80% of vdd at the end of the first rise slot from dfrtp_4 Q at tt. Its rise is left out of the first deck, and both decks measure and settle it in the third. ``igrc wire-check`` run r17-settle-issue-new, with a configuration whose unseen set held only a straight 3 mm met2 wire at 15 and 40 fF driven from dfxbp_1 Q_N, ran at ss. The rising far end had reached 1.25 V and 1.18 V of its 1.28 V threshold when the first settle ended, in both decks. Both points settled in the third deck and passed, with a worst delay share of 0.0796 and a worst slew share of 0.0692.

Measures
~~~~~~~~

Every time is measured once for the rising and once for the falling output edge, with the suffix ``_rise`` or ``_fall``. Each crossing is searched from the start of its measured input edge (``td``). Delays use the input and output thresholds of the corner's header (50% in the kit) and slews its slew thresholds (20% and 80%). Slews are the raw threshold times, without the slew derate. Only ``near``, ``far`` and the related input are saved, and each point's plot is dropped after its measures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - measure
     - from and to
   * - input_to_near
     - related input to ``near``
   * - near_to_far
     - ``near`` to ``far``, the delay of the wire
   * - input_to_far
     - related input to ``far``
   * - far_slew
     - slew at ``far``

A point fails when a time of an edge that the deck measured is missing or at or below zero. An ngspice error line fails the whole deck. This includes an ``alterparam`` of a parameter that the deck does not declare, which ngspice reports and then skips.

The failure of a deck names the point that was running and, for a failed measure, its edge (``wire stopped at sky130_fd_sc_hd__dfrtp_4 Q at tt, wire dfrtp_4_Q_slow at 500 fF, rise``). A model point is named by its net, whose name holds the wire and the load. Each point echoes ``igrc_point N`` before its ``alterparam`` lines, and the point of a failure is the last one echoed before the first error line of the log, or the last one echoed in a log that ends without ``igrc_done``.

Solver settings
~~~~~~~~~~~~~~~

Both decks run with ``reltol`` 1e-3 and a 20 ps step (``WIRE_SOLVER``), with ``method=gear``, ``chgtol`` 1e-16 and ``trtol`` 0.15 as in the table decks. The settings are chosen on the training set, so that nothing is tuned on the unseen set, by two studies. The solver study (``igrc wire-study solver``) runs nine training points, which span short and long wires, the thin and the thick layers and each load three times: met1 25 um at 0 fF, met3 25 um at 50 fF, met4 50 um at 10 fF, met2 100 um at 50 fF, met1 200 um at 10 fF, met3 400 um at 0 fF, met4 800 um at 10 fF, met2 1600 um at 0 fF and met1 1600 um at 50 fF. Each candidate runs both decks of dfrtp_4 Q at tt and of sdlclkp_4 GCLK at ss on them, and is compared with ``reltol`` 1e-6 and a 0.5 ps step. The every-driver study (``igrc wire-study every-driver``) runs the reference deck of every driver pin at every corner on all 84 training points at each candidate of ``reltol`` 1e-3.

The rule is as follows. A candidate must run every deck of both studies, and its worst change of model minus reference against the tight settings, as a share of the wire bound over every point, both edges, the near-to-far delay and the far slew, must be at most 0.1 (``SOLVER_SHARE``). Of those candidates, the one with the least CPU of both decks summed over both drivers is taken. CPU within 5% of the least counts as equal (``CPU_TIE``), because the machine is shared, and of equal candidates the one with the smaller share is taken. The solver study prints the candidate that the rule picks on its nine points, and the every-driver study the decks that failed.

The table gives the worst error over the points and both edges against the tight settings, and the share. CPU times are for the nine points of one deck, each with about 8 to 10 s of model loading. The tight settings took 48.3 s (model) and 80.5 s (reference) for dfrtp_4 at tt, and 41.3 s and 74.1 s for sdlclkp_4 at ss.

.. list-table::
   :header-rows: 1

   * - driver, corner
     - reltol, step
     - CPU model, reference (s)
     - near_to_far error, model and reference (ps)
     - far_slew error, model and reference (ps)
     - input_to_far error, model and reference (ps)
     - share of the bound
   * - dfrtp_4 Q, tt
     - 1e-4, 5 ps
     - 12.3, 17.7
     - 0.054, 0.053
     - 0.118, 0.061
     - 0.084, 0.083
     - 0.015
   * - 
     - 1e-4, 20 ps
     - 9.1, 12.6
     - 0.127, 0.087
     - 0.139, 0.065
     - 0.186, 0.156
     - 0.016
   * - 
     - 1e-4, 50 ps
     - failed
     - 
     - 
     - 
     - 
   * - 
     - 1e-3, 20 ps
     - 9.0, 11.0
     - 0.604, 0.448
     - 0.627, 0.331
     - 0.843, 0.728
     - 0.071
   * - 
     - 1e-3, 50 ps
     - 8.2, 11.8
     - 0.631, 0.438
     - 0.930, 0.331
     - 0.868, 0.720
     - 0.068
   * - sdlclkp_4 GCLK, ss
     - 1e-4, 5 ps
     - 12.8, 17.8
     - 0.054, 0.052
     - 0.109, 0.049
     - 0.045, 0.042
     - 0.015
   * - 
     - 1e-4, 20 ps
     - 8.5, 14.6
     - 0.172, 0.166
     - 0.164, 0.064
     - 0.160, 0.138
     - 0.016
   * - 
     - 1e-4, 50 ps
     - failed
     - 
     - 
     - 
     - 
   * - 
     - 1e-3, 20 ps
     - 8.5, 10.0
     - 0.488, 0.492
     - 0.659, 0.301
     - 0.480, 0.459
     - 0.068
   * - 
     - 1e-3, 50 ps
     - 7.2, 10.1
     - 0.994, 0.573
     - 0.939, 0.305
     - 0.888, 0.468
     - 0.065

Summed over both drivers, the candidates took 60.6 CPU-seconds (1e-4, 5 ps), 44.7 (1e-4, 20 ps), 38.6 (1e-3, 20 ps) and 37.5 (1e-3, 50 ps), with shares of 0.015, 0.016, 0.071 and 0.068. At ``reltol`` 1e-4 a 50 ps step failed in the solver study on both drivers: the reference deck stopped with "Timestep too small" at 3.16 ns on met2 100 um at 50 fF for dfrtp_4, and at 0.5 ns on met3 400 um at 0 fF for sdlclkp_4. On the nine points alone, 1e-3 with 50 ps took the least CPU, and 1e-3 with 20 ps lay within 5% of it with a larger share.

In the every-driver study every reference deck ran at 20 ps, in 1522.6 CPU-seconds for the 24 decks. At 50 ps the reference deck stopped with "Timestep too small" for 7 of the 24 driver pins and corners, so 1e-3 with 50 ps fails the rule and the rule takes ``reltol`` 1e-3 with a 20 ps step.

.. list-table::
   :header-rows: 1

   * - driver pin, corner
     - training points that stopped at 50 ps (time in the transient)
   * - dfrtp_4 Q, tt
     - met3 400 um at 10 fF (10.79 ns)
   * - sdlclkp_4 GCLK, ff
     - met2 100 um at 50 fF (5.79 ns)
   * - dfxtp_1 Q, ff
     - met1 200 um at 10 fF, met4 400 um at 0 fF (3.07 ns), met4 800 um at 0 fF (8.30 ns)
   * - dfxbp_1 Q, tt
     - met1 200 um at 0 fF (3.07 ns), met4 800 um at 0 fF (10.79 ns)
   * - dfxbp_1 Q, ff
     - met3 400 um at 0 fF (3.07 ns), met4 800 um at 0 fF (0.58 ns)
   * - dfxbp_1 Q_N, tt
     - met4 800 um at 0 fF (3.07 ns)
   * - dfxbp_1 Q_N, ff
     - met4 800 um at 0 fF (3.07 ns)

The every-driver study and its condition were added to the rule after ``igrc wire-check`` run wirestudy-b-20261220T1110Z, made at a 50 ps step, had stopped on the unseen wires of five driver pins and corners, where the 20 ps step had stopped on one. The choice rests on the training decks alone. The figures come from ``igrc wire-study solver`` at commit 331e854 (7.8 CPU-minutes) and ``igrc wire-study every-driver --jobs 2`` at commit bcf88f3 (47.9 CPU-minutes), on the ladders of ``igrc wires --set training`` run study-training-wires.

The settings had first been chosen by a solver study on eight unseen points. The choice on training points is the same, so the wire figures of earlier runs in this manual were made at these settings.

CPU time
~~~~~~~~

The CPU study (``igrc wire-study cpu``) runs both decks on the 44 unseen points (22 wires at 5 and 25 fF) of each CI driver and corner. Each deck ran as a single process, with no point needing a second deck. The times were taken on an 8-core machine shared with other jobs, with the two decks of a driver run side by side.

.. list-table::
   :header-rows: 1

   * - driver
     - corner
     - model (s)
     - reference (s)
     - total (s)
   * - dfrtp_4 Q
     - tt
     - 34.3
     - 47.2
     - 81.4
   * - dfrtp_4 Q
     - ss
     - 31.5
     - 48.5
     - 80.0
   * - dfrtp_4 Q
     - ff
     - 35.3
     - 58.2
     - 93.5
   * - sdlclkp_4 GCLK
     - tt
     - 25.4
     - 40.5
     - 65.9
   * - sdlclkp_4 GCLK
     - ss
     - 25.2
     - 40.7
     - 65.9
   * - sdlclkp_4 GCLK
     - ff
     - 26.2
     - 42.5
     - 68.7

The six runs took 455 CPU-seconds (7.6 CPU-minutes). The reference deck before these changes (26.5 ns transient from the characteriser's CLK to Q arc, ``reltol`` 1e-4 and a 5 ps step) took 188 CPU-seconds for the 44 points of dfrtp_4 Q at tt, with no model deck. The shorter stimulus at those solver settings took 124.9 s for the reference and 73.7 s for the model (``igrc wire-study earlier-solver``). About 8 to 10 s of each deck is the loading of the kit's model library.

Wire check
----------

``check::figures`` compares the model deck with the reference deck point by point and edge by edge. The near-to-far delay and the far slew of the model are each held to the bound max(wire_pct/100 × reference, wire_ps), where wire_pct and wire_ps are read from ``[vars]`` of the specification (5 and 2 in signoff/igrc.limits.toml). The error of each is given as a share of its bound, and the worst share over every point and edge is kept with its point and edge. The check passes when both worst shares are at or below 1. The input-to-far delay error is reported in % and does not gate. A missing, zero, negative or non-finite time in either run fails the check with the point, as does a count of model results or reference results that differs from the count of points.

A model point whose far end is still off its rail after the third settle keeps the measures of its last deck and is counted as unsettled, while a reference point that does not settle fails the run. An unsettled model is an error of the model, so it must show as a miss and never as a failed run (the kOhm fault below is such a model). A model point with an edge that no deck could measure (Settling, above) gives no figure to judge and fails the run with its name.

Wire bench
~~~~~~~~~~

``igrc bench wire`` is the command that signoff runs once per corner for each ``[[bench]]`` of a wire driver. It checks every unseen wire and load of the driver's output pins (``--pin`` picks some), runs the model deck, the reference deck and the Elmore deck of each pin, and prints the figures below as ``name = value`` lines. It builds nothing. The ladders come from build/wires/ and the reduced nets from build/spef/, both written by CI's ``wires`` and ``reduce`` steps before signoff (design review U2).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``--cell CELL``
     - driver cell. Every wire driver pin of the cell in the configuration is checked, or the pins given with ``--pin``.
   * - ``--corner NAME``
     - corner, ``$SIGNOFF_CORNER`` when left out. ``$SIGNOFF_VDD`` and ``$SIGNOFF_TEMP``, where set, must equal igrc's corner of that name.
   * - ``--header FILE``
     - model header that both decks include, ``$SIGNOFF_HEADER`` when left out
   * - ``--netlist FILE``
     - netlist of the driver and of clkbuf_8, ``$SIGNOFF_NETLIST`` when left out. Each ``.subckt`` must carry the ports that ``igrc kit`` recorded.
   * - ``--run-dir DIR``
     - run folder, ``$SIGNOFF_DIR`` in signoff. Each pin runs in DIR/CELL_PIN/ (dfrtp_4_Q).
   * - ``--jobs N``
     - 1 runs the decks one after the other. 2 or more runs the model and reference decks side by side (design review R9).
   * - ``--limits FILE``
     - specification whose ``[vars]`` give the wire bound (signoff/igrc.limits.toml)

signoff lists the driver and clkbuf_8 as the bench's cells, so its netlist holds both, and its header holds the corner's model includes with ``.temp`` and ``.param vdd``. The deck sets ``.temp`` and vdd again after the header, to the same values. Every file is read before the first deck runs, and the bench exits with status 1 on a missing or garbled ladder, reduced net, header or netlist, on an ngspice error or failed measure, on a reference that does not settle, and on a model point with an edge that no deck measured. Every reduced net that the bench reads must be listed with its sha256 in the SPEF set record build/spef/unseen.set.json, and its ladder with the sha256 of the ladder that was reduced (reference manual, SPEF, Set record). SPEF left by a failed or interrupted ``igrc reduce`` is therefore refused with the record's path before any deck runs.

The bench also exits with status 1 when a printed figure is past the bound of its spec row, as ``igrc wire-check`` does for a driver pin that misses. These are a delay or slew share above 1, one or more unsettled points and an Elmore margin below 0. The bench prints every line first, so that each figure is still read, and then names on stderr every figure past its bound. input_to_far_error_pct does not gate. signoff reads no figure from a command that exits with a non-zero status, and in the sign-off of CI run ci-20261220T170450Z both wire faults were therefore not caught ("3 of 3 runs gave no value"). The entries of signoff/igrc.toml pass ``--figures-only``, with which a figure past its bound is still named on stderr but the status is 1 only when a run fails, so the spec rows judge every figure as printed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - line
     - value, the worst over the pins
   * - ``wire_delay_share``
     - worst error of near_to_far over its bound
   * - ``wire_slew_share``
     - worst error of far_slew over its bound
   * - ``input_to_far_error_pct``
     - worst error of input_to_far in %
   * - ``wire_unsettled_points``
     - model points whose far end did not settle
   * - ``wire_elmore_margin_ps``
     - least Elmore margin (below) in ps
   * - ``wire_bench_cpu_s``
     - CPU time of the bench's ngspice processes

The spec rows of signoff/igrc.toml hold each delay and slew share to at most 1, the unsettled points to 0 and the Elmore margin to at least 0. The detail of each pin goes to stderr, which signoff keeps in the bench's command.log. Each pin's folder keeps the decks and logs of both runs (model/ and reference/) and their results as model.json and reference.json, which name every point. The reference run is made once per bench, so a later model of the driver can be held to the same reference.json and ladder run in the same bench (design review U5).

signoff/igrc.toml holds the CI sample of the driver pins, dfrtp_4 Q and sdlclkp_4 GCLK, which the two faults need. The other six driver pins run only in ``igrc wire-check`` (below), because the whole set at three corners took 25.2 CPU-minutes of ngspice in ``igrc wire-check`` run local-20261220T094231Z, which does not fit beside the rest of CI in its budget of 60 (design review U5).

In the ``signoff run signoff/igrc.toml --only spec -j 2`` of commit b7d56e1 every row passed at tt, ss and ff, with the figures below. The same rows passed with the same shares in the sign-off of run ci-20261220T100051Z (below), where the six benches took 194.9 CPU-seconds of ngspice.

.. list-table::
   :header-rows: 1

   * - driver
     - corner
     - wire_delay_share
     - wire_slew_share
     - input_to_far_error_pct
     - worst slew at
     - CPU (s)
   * - dfrtp_4 Q
     - tt
     - 0.2717
     - 0.2999
     - 0.5005
     - met4 70 um, 5 fF, rise
     - 48.8
   * - dfrtp_4 Q
     - ss
     - 0.2645
     - 0.3758
     - 0.4818
     - met2 70 um, 5 fF, rise
     - 42.4
   * - dfrtp_4 Q
     - ff
     - 0.2340
     - 0.2084
     - 0.4480
     - met2 70 um, 5 fF, rise
     - 47.0
   * - sdlclkp_4 GCLK
     - tt
     - 0.2753
     - 0.3417
     - 0.7188
     - met4 70 um, 5 fF, rise
     - 31.5
   * - sdlclkp_4 GCLK
     - ss
     - 0.2857
     - 0.4556
     - 0.8095
     - met4 70 um, 5 fF, rise
     - 27.8
   * - sdlclkp_4 GCLK
     - ff
     - 0.2352
     - 0.2224
     - 0.5979
     - met1 70 um, 5 fF, rise
     - 31.2

No model point was unsettled, and the Elmore margin was 0.1406 ps for dfrtp_4 Q and 0.1400 ps for sdlclkp_4 GCLK at every corner. The six benches took 228.7 CPU-seconds of ngspice, and signoff's spec check 227 CPU-seconds in all. The worst slew errors are on the 70 um wires, where the model's fixed pin capacitance stands for the transistor receiver.

Faults
~~~~~~

Two ``[[fault]]`` entries of signoff/igrc.toml plant a bug in a copy of the project, rebuild what it touches and must fail a wire row by value.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - fault
     - patch
     - build
     - row it must fail
   * - spef_kohm
     - tests/faults/spef_kohm.patch: the SPEF reader takes ``OHM`` as kOhm
     - ``cargo build``. The files on disk are right, and the bench reads them back through the reader.
     - wire_slew_dfrtp_4
   * - pi_swap
     - tests/faults/pi_swap.patch: the reduction swaps c_near and c_far of every pi
     - ``cargo build``, then ``igrc reduce --set unseen --cell sky130_fd_sc_hd__sdlclkp_4``, which writes the 44 nets of sdlclkp_4 again
     - wire_delay_sdlclkp_4

In the sign-off of run ci-20261220T100051Z, a run of .ci/run on two cores with ``--jobs 2`` and ``signoff run -j 2``, the faults check caught both at every corner. spef_kohm gave wire_slew_dfrtp_4 shares of 15.615 to 16.276 and pi_swap gave wire_delay_sdlclkp_4 shares of 1.315 to 1.6246, the largest at ff. With ``signoff sim`` at tt on the patched copies, the kOhm fault's worst slew share was on dfrtp_4 Q over the met3 1200 um wire at 25 fF (rise), with a delay share of 4.70 and 15 model points unsettled. Its pi's R is 1000 times too large, so the driver sees c_near alone and the near end and the far end switch fast (design review R11). The swap's worst delay and slew shares (1.40 and 1.55 at tt) were both on sdlclkp_4 GCLK over the met2 2400 um wire at 25 fF.

In that run the fault benches took 179.9 CPU-seconds of ngspice for spef_kohm and 71.3 for pi_swap over the three corners. Their builds took 86 CPU-seconds (``cargo build``) and 106 CPU-seconds (``cargo build`` and the reduction with the OpenSTA read check of the 44 nets of sdlclkp_4) when run outside signoff on the same tree.

``igrc wire-check``
~~~~~~~~~~~~~~~~~~~

``igrc wire-check`` runs the wire check of every driver pin of the configuration at every corner with the kit's models and netlists from build/kit/, and writes wire_check.md to ``--out`` (reports by default). It takes ``--run NAME`` and ``--jobs N``, and ``--cell`` and ``--corner``, each of which may be given more than once, narrow the set. A corner given twice runs once. Each driver pin and corner is one job, in build/run/RUN/wire_check/CORNER/CELL_PIN/, and the Elmore deck runs with the first corner only, because the margin does not depend on the corner. ``igrc run`` ends with it. The command writes its report and then exits with status 1 when a run failed or a driver pin missed. Each driver pin and corner reads the SPEF of the unseen set under the same set record as the bench, and a refused record fails that job.

The report and the histograms are written together. The command first removes wire_check.md, the folder wire_check/ and any staging folder of an earlier run from ``--out``. At the end it writes both into a hidden staging folder in ``--out`` and moves them into place with SIGINT and SIGTERM held back until both moves are done. A run that fails or is interrupted before then leaves neither, and an interrupt prints ``igrc: interrupted (SIGINT); the wire check left neither its report nor its histograms in DIR``.

The report names the command and run, the worst delay share, slew share and Elmore margin with their driver, corner and point, a line for every driver pin and corner, and then, for every driver pin, corner, wire and load, the near-to-far delay and the far slew of the reference and of the model and the error as a share of the bound, for the rising and the falling far end. The report ends its summary with the error histograms, one SVG file per layer of the unseen set in the folder wire_check/ beside the report (reports/wire_check/met1.svg to met4.svg), each linked from the report. A file holds four histograms, one per arc class: the near-to-far delay and the far slew, each for the rising and the falling far end. Each counts the points of its layer and arc class over every driver pin and corner that ran by their error as a share of the wire bound. The bins are 0.05 wide up to 1, and one more bin in red holds every share past 1, that is every miss. A share on a bin edge counts in the bin below, so a share of exactly 1 lands in the last bin that passes. A table in the report gives, for every layer and arc class, the points, those past the bound and the bin of the worst share, and a class without points is drawn empty and listed with none. A missing or non-finite result of a run that passed its figures, or a count of results that differs from its points, stops the command before the report is written. The histograms are drawn with plotters (src/wire/histogram.rs), and the four files of ``igrc wire-check`` run local-20261220T1157Z took 40 KB.

reports/wire_check.md and its histograms come from ``igrc wire-check`` run local-20261220T1157Z with ``--jobs 6``, at ``reltol`` 1e-3 and a 20 ps step, on the ladders and nets that ``igrc run`` run local-20261220T1036Z wrote for the unseen set. All 24 driver pins and corners passed. The worst delay share was 0.4769 (dfxbp_1 Q_N at ff, met2 1200 um at 5 fF, rise), the worst slew share 0.7330 (dlxtp_1 Q at ss, met4 70 um at 5 fF, fall) and the least Elmore margin 0.1361 ps (dlxtp_1 Q, met1 70 um at 5 fF, node wire0, against an Elmore delay of 0.1417 ps). The command took 1300 CPU-seconds (21.7 CPU-minutes) and 4 minutes 6 seconds of wall time.

Second method
~~~~~~~~~~~~~

The model deck's far end is checked at one point against igrc's own exact response of the two poles. The model deck runs that point alone and writes v(near) and v(far) at its own time points (``wrdata``). Between two time points v(near) is a straight line *a* + *bt*, and each pole section *x*' = *px* + *k* v(near) then has the closed-form step

.. math::

   x(t_0 + d) = e^{pd}\, x(t_0) + k \left( a\, \frac{e^{pd} - 1}{p} + b\, \frac{e^{pd} - 1 - pd}{p^2} \right)

with each section starting at rest on the first level of v(near). The exact far end is the sum of the two sections, and its 50% delay from v(near) and its 20 to 80% slew are compared with the deck's near_to_far and far_slew for both edges. Each must agree within 0.5% or 0.2 ps, whichever is larger, a tenth of the wire bound (``SECOND_PCT``, ``SECOND_SECONDS``).

On dfrtp_4 Q at tt with the 1200 um met1 wire of a real run at 25 fF, the 1,050 time points of the model deck gave the following.

.. list-table::
   :header-rows: 1

   * - measure
     - model deck (ps)
     - exact (ps)
     - difference (%)
   * - near_to_far_rise
     - 90.450
     - 90.400
     - 0.055
   * - far_slew_rise
     - 405.107
     - 405.408
     - 0.074
   * - near_to_far_fall
     - 83.771
     - 83.483
     - 0.345
   * - far_slew_fall
     - 220.662
     - 220.822
     - 0.072

With the residues of the two poles swapped, or with the first pole and its residue swapped, the exact far end never reaches 50% of vdd and the second method fails for want of a crossing. Doubling both residues gives errors of 28 to 278%, and doubling both poles and residues, which halves every time constant, gives 3.6 to 102%.

Elmore margin
~~~~~~~~~~~~~

decks/elmore_step.sp drives each ladder, with its load and the receiver pin as one capacitor at ``far``, from an ideal 1 V step at ``near`` and measures the 50% crossing at every node from ``wire0`` to ``far``. The source is at full swing from t = 0 and ``uic`` starts every capacitor at 0 V, because a PULSE with zero rise would take the time step as its rise and leave the sign of the margin to solver noise (design review U4). The deck runs with ``reltol`` 1e-6, ``trtol`` 1 and ``chgtol`` 1e-24, and its largest step is 1/100 of the point's smallest node Elmore delay. Each transient stops at 1.2 times the point's largest node Elmore delay.

The margin of a node is its Elmore delay from ``reduce::reduce`` minus its crossing. The Elmore delays are those of the network the deck builds (``elmore::deck_network``), which for a straight wire includes the 10 mohm second leg. On an RC tree the Elmore delay bounds the 50% delay of every node under a step, so the least margin over every node of every point must be at least 0, and a negative one fails with its point and node. The driver pin itself is left out, as the source sets it.

.. list-table::
   :header-rows: 1

   * - driver
     - points
     - least margin (s)
     - at
     - least margin over Elmore delay
     - CPU (s)
   * - dfrtp_4 Q
     - 44
     - 1.4060e-13
     - met1 70 um, 5 fF, node wire0
     - 0.2426
     - 5.7
   * - sdlclkp_4 GCLK
     - 44
     - 1.3999e-13
     - met1 70 um, 5 fF, node wire0
     - 0.2426
     - 5.6

Against a run at ``reltol`` 1e-8 with a tenth of the step, every crossing agreed within 3.3e-4 of its value (0.1 fs).

Studies
~~~~~~~

``igrc wire-study STUDY`` runs one of the studies behind the settings above and prints its table. Each reads the ladders that ``igrc wires`` left in build/wires/, reduces the models from them as ``igrc reduce`` does, and runs in build/study/. The studies behind a setting (solver, every-driver and settle) read the training ladders of ``igrc wires --set training``. The others read the unseen ladders and set nothing, since they measure CPU time or report the unseen points. They take minutes of CPU, so they are not among the tests.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - study
     - runs
   * - solver
     - the nine training points of Solver settings at each candidate against ``reltol`` 1e-6 and a 0.5 ps step, for dfrtp_4 Q at tt and sdlclkp_4 GCLK at ss, and the candidate that the rule picks
   * - cpu
     - both decks on the 44 unseen points of dfrtp_4 Q and sdlclkp_4 GCLK at each corner, with their figures (CPU time)
   * - earlier-solver
     - the same 44 points of dfrtp_4 Q at tt at ``reltol`` 1e-4 and a 5 ps step
   * - elmore
     - the Elmore margin of the 44 points of both drivers, and every crossing against ``reltol`` 1e-8 with a tenth of the step
   * - settle
     - both decks of dfxtp_1 Q at ss on the 84 training points, with the decks that each needed
   * - every-driver
     - the reference deck of every driver pin at every corner on the 84 training points, at ``reltol`` 1e-3 with a 20 and a 50 ps step, with the decks that ran and those that failed (``--jobs N`` runs N decks side by side)

Tests
~~~~~

The ngspice tests use a kit written into a scratch build folder.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - what must hold
   * - every_driver_pin_runs_at_tt
     - each of the eight driver pins drives a 100 um met1 wire (0.9 ohm and 0.1 fF per um) at 5 fF in its own reference deck, settles in the first deck and gives every measure, with a wire delay above 0 and below 5 ps
   * - wire_deck_runs_in_ngspice
     - dfrtp_4 Q at tt over a straight 300 um and an L 150+450 um met1 wire at 5 and 25 fF in one process. The wire delay grows with load and length, and input_to_far equals input_to_near plus near_to_far within 1 fs.
   * - parametric_deck_matches_a_written_out_ladder
     - the same wires written out element by element give near_to_far and far_slew of both edges within 0.1% of the deck. The L wire is the second point, so it runs on altered values only. At a 50 ps step this test failed: the straight wire's near_to_far_fall was 6.5223 ps in the deck and 6.5293 ps written out, 0.107% apart.
   * - the_bench_matches_a_hand_built_deck
     - ``igrc bench wire`` of dfrtp_4 at tt, with a model header and a netlist of both cells as signoff writes them, on the 70 um met1 and the L 600+200 um met2 wire of a real run at 5 and 25 fF, reduced and written as SPEF. Both decks run the four points in one process each, the check passes, the Elmore margin is above 0 and reference.json names the points. The model deck gives near_to_far, far_slew and input_to_far within 0.1% of a deck with the same elements written out with numbers, at the first point and at the last, which runs on altered values only. The same bench with a slot too short for the L wire fails after its third deck with the net and the levels that kept its edges out. With the bench's figures, all six lines are printed and the bench passes, and with the slew share set to 1.0001 the six lines are still printed and the bench fails on wire_slew_share.
   * - the_bench_stops_on_a_missing_or_garbled_file_before_any_deck
     - a missing header, a netlist without clkbuf_8, a cell or pin that drives no wire, a corner that the configuration lacks, a missing reduced net, a garbled one (file and line) and a missing ladder each fail the bench, and no run folder is made
   * - the_bound_is_read_from_the_specification, subcircuit_ports_are_read_with_continuations, the_worst_over_pins_is_found_in_either_order, the_figures_print_as_name_and_value
     - the wire bound of signoff/igrc.limits.toml (5% and 2 ps) and a failure for each missing or unreadable value, the ports of a ``.subckt`` with ``+`` lines held to the kit's record, the worst share over two pins in both orders, and the bench's lines
   * - the_exact_response_matches_the_model_deck
     - the second method passes on the 1200 um met1 wire, and the swapped and doubled poles and residues above fail
   * - every_node_of_a_short_ladder_keeps_a_clear_margin
     - on the 70 um met1 ladder of a real run at 5 and 25 fF, every node keeps a margin of more than 0.2 of its Elmore delay
   * - a_crossing_not_reached_fails_the_deck
     - an Elmore deck that stops at 0.3 of the largest node Elmore delay fails on its first missing crossing
   * - a_missing_or_garbled_reduced_file_fails_with_its_name, the_check_stops_on_a_missing_or_garbled_reduced_file
     - a missing file, a garbled ``*K`` line (file and line), another net name and a doubled residue each fail, and the check stops on a missing or garbled file before any deck runs
   * - a_point_just_past_the_bound_fails_and_one_just_inside_passes, the_worst_point_is_found_in_either_order
     - the bound at 5% and at 2 ps, and the worst share found whichever point comes first
   * - the_far_end_must_settle_on_its_rail
     - a level just inside 0.1% of vdd passes, one just past it fails, and the level furthest off is named
   * - a_far_end_slower_than_the_first_settle_is_measured_in_a_later_deck
     - dfrtp_4 Q at tt into the test ladder dfrtp_4_Q_slow at 0.5 pF, in both decks. The first deck prints ``far_reached_rise = 0``, the point is measured in the third deck with every time, and no point is unsettled.
   * - a_stop_names_the_point_and_the_edge
     - a reference deck whose far-end measures are made unconditionally (tests/cases/wire_deck/unguarded_measures.sp) stops on far_slew_rise at its second point, the slow ladder, and the failure names the driver pin, corner, wire, load and rise. A model deck of the slow ladder with a first settle of 0.25 ns fails after its third deck with the net and the levels of both edges.
   * - an_edge_left_out_carries_none_of_its_measures, a_stop_is_traced_to_its_point_and_edge
     - an edge flagged 0 without its times passes and is returned, while a flag of 1 with a time missing, of 0 with the times present, or of 0.5, 2, NaN or none fails. The point and edge are found from logs with a failed measure, a timestep error, an error before the first point, a log cut short and a log without error.
   * - a_figure_just_past_its_bound_is_a_miss_and_one_just_inside_is_not
     - shares of exactly 1 with no unsettled point and a margin of 0 pass, and a share of 1.0001 (delay or slew), one unsettled point, a margin of -1e-18 s and NaN each fail with the figure's name
   * - bare_ladder_delay_lies_within_its_elmore_bounds
     - the ladders alone, driven at ``near`` by a 1 fs step, give a near-to-far delay between ln 2 and 1 times the Elmore delay summed in the test
   * - rendered_deck_holds_the_ladder_of_every_point
     - 20 sections per leg, a straight wire with a second leg of 10 mohm and no capacitance, the clock edges of dfrtp_4 and the ``td`` of every measure, the far-end levels that decide whether each edge is measured, and a failure for every missing or unknown template parameter
   * - missing_drivers_pins_receivers_and_corners_fail_by_name
     - a driver outside the kit, a pin the cell lacks, a kit without clkbuf_8 and an unknown corner each fail with the name
   * - a_flop_without_reset_starts_at_the_level_of_its_first_clock_edge
     - both decks of dfxbp_1 Q at ff hold the nodeset of a_1059_315# and a_891_413#. In one ngspice operating point at ff with the decks' sources, the instance with the nodeset has Q within 0.1% of vdd of 0 V and Q_N within it of vdd, and a second instance without it has Q between 0.1 and 0.9 of vdd (about 6 CPU-seconds).
   * - the_chain_of_a_flop_without_reset_ends_at_its_slave_latch, a_walk_stops_at_ports_and_loops, a_pin_without_an_inverter_fails, an_unknown_line_or_device_fails, the_nodeset_names_the_instance_and_the_corner_supply
     - the inverter chains of Q and Q_N of dfxbp_1 and Q of dfxtp_1 in the kit netlists (tests/fixtures/kit/flops.spice) at both pin levels, a buffer that stops at its input port, two cross-coupled inverters that stop at the pin, and failures for a pass gate, a pull-up alone, two gates, an unknown pin, a short device line, a resistor and a diode
   * - a_share_on_a_bin_edge_lands_below_it, a_negative_or_non_finite_share_fails
     - a share on the upper edge of every bin counts in that bin and the next value above it in the next, 1 in the last bin below the bound and the value just past 1 in the red bin, and a NaN, infinite or negative share fails
   * - points_are_counted_per_layer_and_arc_class, a_missing_or_non_finite_error_fails
     - three points on two of three layers with unequal errors in each arc class, one just inside and one past the bound, and an empty layer drawn with no bar. A missing, infinite or NaN result of the model or the reference, and a layer without a histogram, each fail with the net.
   * - the_report_counts_every_layer_and_links_its_histogram, a_run_with_a_result_short_fails_the_histograms
     - the report's histogram table and links over four layers, two of them without points, with a failed run left out, and the four files under 40 KB in all. A run with a reference result short or missing fails.
   * - report_and_histograms_are_put_in_place_together_or_not_at_all
     - an old report, old histograms of two layers and a staging folder left by another process are all removed. A publish puts both in place, one whose second layer has no classes leaves neither, and one whose report cannot be moved takes its histograms away again.
   * - a_signal_inside_uninterrupted_steps_waits_for_their_end (src/run.rs)
     - in a forked process, a SIGINT raised inside the held-back steps lets them finish and then exits with 130 and the note, and a SIGTERM outside them exits at once with 143
   * - the_cheapest_candidate_within_the_share_is_chosen_in_either_order, a_share_just_past_the_limit_is_refused, within_the_cpu_tie_the_smaller_share_is_taken, a_candidate_whose_deck_failed_is_never_chosen, a_missing_or_non_finite_figure_fails
     - the rule of the solver study (Solver settings) on candidates given in both orders, a share just past 0.1, a CPU just past the tie, a failed candidate and a NaN, infinite or zero figure
   * - the_solver_points_are_training_points_over_every_layer_and_load
     - the nine points of the solver study are training wires on all four layers from 25 to 1600 um with each load three times, none is an unseen wire, and a missing point fails with its name

The tests in tests/sets.rs run the igrc binary in a project folder of their own on the three unseen met1 wires of dfrtp_4 Q at 5 fF (tests/cases/sets/small.toml), with real Magic, OpenSTA and ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - what must hold
   * - an_interrupted_wires_run_says_so_and_its_set_is_refused
     - ``igrc wires`` interrupted by SIGINT to igrc, and then to its process group, once Magic runs, exits with 130, prints its one line and leaves no set record, and ``igrc reduce`` then refuses the set
   * - a_mixed_wire_set_is_refused
     - ladders of a complete run beside those of a later run on fewer wires are refused by ``igrc reduce``, each named with both runs
   * - a_changed_magic_netlist_is_refused_with_both_paths
     - a Magic netlist cut in half, with one resistor edited, or replaced by another layout's netlist is refused by ``igrc reduce`` with the netlist's and the ladder's paths
   * - spef_of_a_failed_or_interrupted_reduce_is_refused
     - ``igrc bench wire`` and ``igrc wire-check`` start ngspice on the SPEF of a complete ``igrc reduce``. An interrupted wire check leaves neither the old report nor the old histograms. After a failed and after an interrupted reduce the bench refuses the SPEF with the record's path.
   * - a_failed_wire_check_leaves_no_report_or_histograms
     - a wire check that fails on its specification leaves neither the old report nor old histograms, also of a layer outside the configuration

The real ladders are kept in tests/fixtures/wires/, copied from build/wires/ of an ``igrc wires --set unseen`` run. ``every_driver_pin_runs_at_tt`` alone takes about 95 CPU-seconds, most of it the eight loadings of the model library.

Report
------

``igrc wires`` writes wires.md, which names the run and the Magic version, the layouts extracted and Magic's CPU time. For each set, layer and wire it gives the least and greatest of magic_ohm and magic_farad over the driver pins, the legs' resistance per um and magic_farad per um, both as means over the driver pins. reports/wires.md is committed from one run of both sets.

Kit step
--------

For wires, ``igrc kit`` writes the netlist and record of every wire driver and of the receiver, besides the characterised cells, so that the later wire simulations find them in build/kit/cells/. ``igrc characterise`` still runs only the configured ``cells``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - file
     - contents
   * - build/kit/cells/CELL.sp and CELL.json
     - as for the characterised cells
   * - build/kit/cells/CELL.layout.json
     - the LEF SIZE, the li1 rectangles of every pin, and every met1 rectangle of pins and obstructions

Every one of these files is hashed in the kit record. The record also lists the kit's mag folder, magicrc and tech file with the configuration's other paths, and hashes the magicrc, the tech file and the .mag view of every wire cell as sources. A change to any of them makes ``igrc wires`` and ``igrc characterise`` ask for ``igrc kit`` again.

Configuration
-------------

The wire keys sit under ``[wires]`` and are checked on load with the other keys.

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - key
     - default
     - rule
   * - kit_mag
     - ``{pdk}/libs.ref/sky130_fd_sc_hd/mag``
     - not empty. Magic searches this folder alone for cells.
   * - magic_rc
     - ``{pdk}/libs.tech/magic/sky130A.magicrc``
     - not empty
   * - magic_tech
     - ``{pdk}/libs.tech/magic/sky130A.tech``
     - not empty. The sheet, contact, area and perimeter values are read from it.
   * - receiver
     - sky130_fd_sc_hd__clkbuf_8, A
     - cell and pin not empty
   * - drivers
     - the eight pins above
     - not empty, each cell and pin given, no pin twice
   * - sections
     - 20
     - 1 or more
   * - training, unseen
     - the sets above
     - loads_ff not empty, each finite, 0 or more and given once. Each shape has layers from met1 to met4 and legs_um of one or two legs from 10 um to 100000 um, each on the 0.005 um grid. No wire twice in a set, and no unseen wire that is a training wire.

A leg must lie on the grid exactly as written, because the layout name prints the length as given. 70.0000000001 um is refused, where the layout would otherwise draw 70 um under the name s70.0000000001. Repeated wires and unseen wires that are training wires are found by comparing the legs in grid steps.

The longest leg is set by Magic and not by the layout code. Magic 8.3.629 writes ``Warning:  At minimum scale!`` to stderr when the flattened layout no longer fits its null display, and the layout fails there. In ``igrc wires --set unseen`` runs on clkbuf_8 X at commit 800a39b, this began past a straight wire of 135704.215 um (run r17-config-bisect-s), past a first leg of 135707.815 um (run r17-config-bisect-x) and past a second leg of 128061.58 um (run r17-config-bisect-l), each with the other leg at 10 um. A leg of 5400000 um made Magic end on signal 11 (run r17-config-exp). The limit of 100000 um leaves room for the cells at both ends.

A long L is slow to extract, because Magic's time grows with the area that the L spans. Magic took 4.7, 17.4, 60.0 and 232.8 CPU-seconds for L wires of 2000+2000, 5000+5000, 10000+10000 and 20000+20000 um on met1 (clkbuf_8 X, runs r17-config-ell-2000.0 to r17-config-ell-20000.0), about four times as long for each doubling of the legs. An L of 100000+100000 um, with both legs at the limit, was extracted in 5763.4 CPU-seconds (run r17-config-ell-max), with 0.8929 ohm per um as on the 20000+20000 um L.

Limits
------

* The wire runs over no other cell, so the ladders carry no coupling to neighbouring wires or cells beyond the driver and receiver.
* The ladder's share of capacitance between pads and legs is igrc's rule and not Magic's, because Magic does not place the net's ground capacitance.
* The pins' own li1 capacitance and coupling are in every ladder, as described above.
* The pad rule reads met1 from the LEF. A short to metal that the LEF leaves out is caught only after extraction, by the device terminal check.
* Magic is run without DRC. The pad and contact sizes follow the sky130 rules named in src/wire/layout.rs, and no DRC run has been made on the layouts.
