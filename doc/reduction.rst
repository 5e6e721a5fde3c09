Reduction of an extracted net
=============================

An extracted net is reduced to the transfer moments at every node, the Elmore delay at every node, a two-pole response at each sink and the pi model of its driving point. The code is in src/reduce/. A net of this project is a ladder (driver pin, via resistance, one or two legs of 20 pi sections, via resistance, the receiver pin of clkbuf_8 A with its load capacitor), but any RC tree or RC mesh is reduced by the same code.

Input
-----

A net is held in ``RcNetwork``. Units are ohm and farad, and every capacitor is to ground.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - field
     - type
     - contents
   * - ``name``
     - ``String``
     - the net name, used in every error
   * - ``nodes``
     - ``Vec<String>``
     - node names, with node 0 the driving point (the driver's output pin)
   * - ``resistors``
     - ``Vec<(usize, usize, f64)>``
     - two node indices and the resistance
   * - ``capacitors``
     - ``Vec<(usize, f64)>``
     - a node index and the capacitance, summed when a node has several
   * - ``sinks``
     - ``Vec<usize>``
     - the receiver pins

``reduce`` returns a ``Reduction`` that holds the moments, the Elmore delays, the pi model and one ``SinkResponse`` per sink. The two-pole fit of a sink is a ``Result`` of its own, so a sink that cannot be modelled does not stop the rest of the net.

Moments
-------

The driving point is held by an ideal voltage source of 1 V. G and C are stamped in MNA form, and because the source fixes the voltage of node 0, its row and column are removed. The conductances from node 0 move to the right-hand side as the vector *g*\ :sub:`0`. What remains of G is symmetric and positive definite for a net in which every node has a resistive path to node 0. With the voltage of node *i* expanded as *V*\ :sub:`i`\ (*s*) = *m*\ :sub:`0` + *m*\ :sub:`1` *s* + *m*\ :sub:`2` *s*\ :sup:`2` + ..., the moments follow from one factorisation of G and repeated solves:

.. math::

   G\, m_0 = g_0, \qquad G\, m_k = -C\, m_{k-1} \quad (k = 1, 2, 3)

At node 0 the moments are 1, 0, 0 and 0. On a connected RC net *m*\ :sub:`0` is exactly 1 at every node. The solve for *m*\ :sub:`0` is still made, as a check of the factor, and the net is refused when any node is further than 1e-9 from 1. The exact value 1 is then used for the higher moments.

The current that the source delivers charges every capacitor, so the driving-point admittance is

.. math::

   Y(s) = s \sum_i C_i V_i(s) = y_1 s + y_2 s^2 + y_3 s^3 + \dots, \qquad y_{k+1} = \sum_i C_i\, m_k(i)

where the sum includes the capacitance at node 0. This is the sign convention of O'Brien and Savarino, with *y*\ :sub:`1` the total capacitance, *y*\ :sub:`2` < 0 and *y*\ :sub:`3` > 0.

nalgebra-sparse 0.10 supplies the sparse Cholesky factor (``CscCholesky``). It factors the matrix in the order it is given and does no fill reduction, so G is permuted first by the approximate minimum degree ordering of Amestoy, Davis and Duff, taken from the ``amd`` crate. Without it a tree numbered from its root would fill in completely.

Path traversal of a tree
------------------------

For an RC tree the same moments follow in O(n) from the RC-tree recursion that Ratzlaff and Pillage use in RICE. Each order takes two passes over the tree in breadth-first order from node 0. The first pass runs from the leaves to the root and sums the moment-weighted capacitance downstream of each resistor. The second runs from the root to the leaves:

.. math::

   m_k(i) = m_k(\mathrm{parent}(i)) - R_i \sum_{j \in T(i)} C_j\, m_{k-1}(j)

where *R*\ :sub:`i` is the resistor from node *i* to its parent and *T*\ (*i*) is the subtree rooted at node *i*. The traversal refuses a net with a loop and names the resistor that closes it.

``reduce`` takes the traversal when the net has one resistor fewer than it has nodes, which on a connected net means it is a tree. Every other net is solved. ``mna::moments`` and ``tree::moments`` can also be called directly, and the tests compare the two on a branching tree to 1e-9 of the largest moment of each order.

Elmore delay
------------

The Elmore delay at node *i* is *T*\ :sub:`D`\ (*i*) = -*m*\ :sub:`1`\ (*i*), which on a tree is the sum over the resistors on the path from node 0 of each resistance times the capacitance downstream of it (Elmore, and Rubinstein, Penfield and Horowitz for RC trees). It is given at every node, with 0 at the driving point.

Two-pole response
-----------------

At each sink the transfer function is fitted by AWE of order two (Pillage and Rohrer), a Padé approximant with denominator 1 + *b*\ :sub:`1` *s* + *b*\ :sub:`2` *s*\ :sup:`2` that matches *m*\ :sub:`0` to *m*\ :sub:`3`. The denominator follows from the moment equations

.. math::

   m_2 + b_1 m_1 + b_2 m_0 = 0, \qquad m_3 + b_1 m_2 + b_2 m_1 = 0

and the poles *p*\ :sub:`1` and *p*\ :sub:`2` are its roots, with *p*\ :sub:`1` the dominant one (closest to zero). The response is written as

.. math::

   H(s) = \frac{k_1}{s - p_1} + \frac{k_2}{s - p_2}, \qquad h(t) = k_1 e^{p_1 t} + k_2 e^{p_2 t}

so that its moments are *m*\ :sub:`j` = -(*k*\ :sub:`1` / *p*\ :sub:`1`\ :sup:`j+1` + *k*\ :sub:`2` / *p*\ :sub:`2`\ :sup:`j+1`). The residues are set by *m*\ :sub:`0` and *m*\ :sub:`1`, and because the poles come from the equations above, *m*\ :sub:`2` and *m*\ :sub:`3` are reproduced as well. The tests check all four at the sinks of a uniform line, two ladders and a branching tree to 1e-9.

A sink is not modelled when its two poles are not both real, negative and distinct. That is the case when *b*\ :sub:`2` ≤ 0 (a positive pole), *b*\ :sub:`1` ≤ 0, or *b*\ :sub:`1`\ :sup:`2` ≤ 4 *b*\ :sub:`2` (complex or repeated poles). It is also the case when the moments are those of a single pole, :math:`|m_1^2 - m_0 m_2| \le 10^{-9} m_1^2`, because the second pole is then undetermined. A net of one RC section is such a case. The sink then holds the error ``Poles``, which names the net and the sink and gives *m*\ :sub:`0` to *m*\ :sub:`3`. No other model is put in its place, and the caller lists it.

Note that AWE of order two is not stable on every RC net, although every RC net has real negative poles. A sink inside a net, with a heavy load beyond it, often gets a positive pole. The test case is the chain 82 ohm, 73 fF, 447 ohm, 931 fF, 15 ohm, 607 fF with its sink at the 931 fF node, where *b*\ :sub:`2` < 0. The sink of a ladder sits at its far end, and the tests fit the far ends of a one-leg and a two-leg ladder.

Pi model
--------

The pi model of O'Brien and Savarino matches *y*\ :sub:`1` to *y*\ :sub:`3` with a capacitance at the driving point, a resistance and a capacitance behind it:

.. math::

   c_\mathrm{far} = \frac{y_2^2}{y_3}, \qquad c_\mathrm{near} = y_1 - c_\mathrm{far}, \qquad r = -\frac{y_3^2}{y_2^3}

In code the capacitances are named ``c_near`` and ``c_far``, because SPEF's ``*C2_R1_C1`` lists the driver-side capacitance first. For a uniform line of total resistance *R* and capacitance *C* the model is *c*\ :sub:`near` = *C*/6, *r* = 12\ *R*/25 and *c*\ :sub:`far` = 5\ *C*/6, which a line of 200 pi sections reproduces within 1% in the tests.

The pi model is refused unless *y*\ :sub:`1` > 0, *y*\ :sub:`2` < 0 and *y*\ :sub:`3` > 0. On an RC net *c*\ :sub:`far` never exceeds *y*\ :sub:`1`, but when nearly all the capacitance sits behind one time constant, *c*\ :sub:`near` is the difference of two nearly equal numbers. A *c*\ :sub:`near` that comes out negative by no more than 1e-12 of *y*\ :sub:`1` is therefore written as 0, and a larger negative value is refused with the error ``Admittance``.

Errors
------

Every error names the net. The checks run before any moment is computed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - error
     - raised when
   * - ``Input``
     - the net has no nodes or no sink, two nodes share a name, an element or sink refers past the node list, a resistor joins a node to itself, or a sink is the driving point
   * - ``Resistor``
     - a resistance is not finite, not positive or so small that its conductance is not finite (names both nodes)
   * - ``Capacitor``
     - a capacitance is not finite or not positive (names the node)
   * - ``Floating``
     - a node has no resistive path to the driving point, so G is singular (names the lowest such node)
   * - ``Factor``
     - the ordering or the Cholesky factorisation fails on a connected net
   * - ``Accuracy``
     - the solved *m*\ :sub:`0` misses 1 by more than 1e-9 (names the node)
   * - ``Overflow``
     - a moment is not finite although every element is (names the node)
   * - ``Mesh``
     - the tree traversal meets a loop (names the resistor that closes it)
   * - ``Poles``
     - a sink's two poles are not both real, negative and distinct (names the sink, gives its moments)
   * - ``Admittance``
     - *y*\ :sub:`1` to *y*\ :sub:`3` give no pi model with non-negative elements (gives the three)
   * - ``Pick``
     - a picker has no sink, an order outside 1 to 3, or a value that is not finite

Pickers
-------

Reports select nets with two functions in src/reduce/pick.rs. Both look at every sink of every net, return the net, the sink and the value, and keep the first net in the list on a tie.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - function
     - picks
   * - ``largest_sink_moment(nets, k)``
     - the largest \|*m*\ :sub:`k`\| at a sink, for *k* from 1 to 3
   * - ``worst_sink_elmore(nets)``
     - the largest Elmore delay at a sink

Nets of the wire sets
---------------------

``igrc reduce`` reduces every ladder of the chosen wire sets with each load of its set and writes both SPEF forms of every net (reference manual, SPEF). A net is one driver pin, one ladder from ``igrc wires`` and one load capacitor at the far end. It is named after its ladder and its load in fF (dfrtp_4_Q_met1_s300_c25). With the default configuration the training set gives 672 nets (28 wires, 8 driver pins, loads of 0, 10 and 50 fF) and the unseen set 352 (22 wires, 8 driver pins, loads of 5 and 25 fF). The code is in src/nets.rs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``--set NAME``
     - training or unseen, and may be given twice. Both sets are reduced when it is left out.
   * - ``--run NAME``
     - run name (``local`` by default), named in the report. The run folder is held as for the other commands.
   * - ``--jobs N``
     - workers for the reduction and for the OpenSTA sessions
   * - ``--out DIR``
     - folder of reduction.md (build/reports by default)

The receiver pin (A of sky130_fd_sc_hd__clkbuf_8) is counted exactly once in each form, as OpenSTA 3.1 reads them. OpenSTA adds no pin capacitance to an ``*R_NET``, so the network handed to ``reduce`` is the expanded ladder with the load and the pin capacitance added at the far node. The pi, the Elmore delay and the poles of the ``*R_NET`` therefore include the pin. OpenSTA adds the Liberty pin capacitance to a ``*D_NET`` itself, so the detailed form is the expanded ladder with the load alone at the far node. The pin capacitance is the rise_capacitance of A in igrc's own Liberty at tt (lib/tt/sky130_fd_sc_hd__clkbuf_8.lib), never the kit's.

The command runs these steps:

#. The SPEF set record of every chosen set is removed from build/spef/ (reference manual, SPEF, Set record), and then reduction.md.
#. The kit is held to its record, as for the other commands.
#. Every ladder of the chosen sets is read from build/wires/ under the set record of its set (reference manual, Wires, Set record). A ladder that is missing, is not valid JSON, belongs to another wire, or whose expansion differs from its Magic totals by more than 1e-9 of them fails the command with the file's name, and no net is reduced. So does a missing record, a ladder of another run or not in the record, and a Magic netlist that differs from the one the ladder was built from. build/wires/ must therefore come from one complete ``igrc wires`` of the same sets.
#. Each net is reduced, its three files are written to build/spef/ and both SPEF files are read back with igrc's reader. Every value read back must equal the written one within 5e-9 of it (half a unit of the ninth significant digit that the writer prints) plus four units of rounding. A net that fails any of this loses its files, and the command fails.
#. OpenSTA reads both forms of every net whose driver cell has igrc's Liberty in lib/tt/, each form in its own session (reference manual, SPEF, Check). Every driver pin of the plan has a cell with igrc's Liberty at tt, so the check runs on the nets of all eight. It always runs on these drivers, and any Warning or Error line, a failed session or a failed rule fails the command. A net that fails it keeps its files and session logs for inspection.
#. The benchmark runs, reduction.md is written, and the SPEF set record of each set is written last.

A driver whose cell had no Liberty of igrc's would be reduced, written and read back, but no OpenSTA session could link its nets, and its cell would stand on signoff/pending as ``plan:sta-read:CELL`` (design review U3). The test ``every_driver_without_liberty_stands_on_signoff_pending`` requires those rows to match the drivers whose Liberty is missing, which today are none.

A net whose two poles at the receiver pin are not both real, negative and distinct is refused. Neither of its SPEF files is written and no other model is put in its place. The command prints the net with its moments and lists it in the report, and still succeeds, because the refusal is a limit of the two-pole fit on one net and not a fault of the run. Each refused net must then be added to signoff/pending by name with its moments. No net of either set is refused in the committed run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - contents
   * - build/spef/NAME.rnet.spef, NAME.dnet.spef, NAME.v
     - the two forms and the netlist of each net that was not refused
   * - build/spef/NAME.rnet.tcl, .rnet.log, .dnet.tcl, .dnet.log
     - the OpenSTA sessions of a net whose driver has igrc's Liberty
   * - build/spef/SET.set.json
     - the set record of each set, written only when every net passed
   * - DIR/reduction.md
     - the report, written only when every net passed

The report names the run and gives, for each set, layer and wire shape, the least and greatest Elmore delay at the receiver pin, the two poles, and the ratios of the pi to the uniform-line values *C*/6, 12\ *R*/25 and 5\ *C*/6 of the wire's own Magic totals, over the driver pins and loads. It names the net with the worst Elmore delay and those with the largest \|*m*\ :sub:`k`\| at a sink (``pick``), lists the refused nets, and gives the largest read-back difference, the counts and CPU time of the OpenSTA check, the wire delays of every calculator of each form, and the benchmark. The CPU time of OpenSTA is that of the finished child processes of igrc over the check. reports/reduction.md is committed from the same run as reports/wires.md.

The tests are in src/nets/tests.rs. Those marked OpenSTA need ``sta`` on PATH, and the run test also makes a kit in a scratch build folder.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - what must hold
   * - the_pin_is_in_the_reduced_form_and_the_load_in_both
     - on a real ladder, the far node holds the load and the pin in the network that is reduced and the load alone in the ``*D_NET``. A negative load or a pin capacitance of 0 fails.
   * - a_missing_or_garbled_ladder_fails_with_its_file
     - a missing file, broken JSON, the ladder of another wire, Magic totals 2e-9 away from the expansion (0.5e-9 passes) and a ladder of 0 sections each fail with the file's name
   * - written_training_nets_read_back
     - two training ladders (dfrtp_4 Q on met1, dfxbp_1 Q_N on met4) at 0, 10 and 50 fF read back within the printed digits. R1 changed in its eighth digit, a capacitor moved to another node and a second net in the file each fail.
   * - values_read_back_within_the_printed_digits_and_no_further
     - 4.9e-9 passes and 5.1e-9 fails, a written 0 read as another value and a value that is not a number fail, and the largest difference is kept in either order
   * - a_net_without_two_real_poles_is_refused_and_not_written
     - a net whose far pin sees a single pole is refused with its moments, and the files of an earlier run are removed
   * - the_report_takes_least_greatest_and_worst_in_either_order
     - two nets given in both orders give the same least, greatest and worst, and a refused net is listed with its load and moments
   * - opensta_reports_the_load_written_in_each_form_of_a_real_net (OpenSTA)
     - dfrtp_4_Q_met1_s400 at 10 fF: report_net gives the written pi total for the ``*R_NET``, and the network as wire and the network plus the pin as total for the ``*D_NET``, each within half a unit of its sixth printed decimal. Both forms have a rising wire delay above 0 ps.
   * - a_run_writes_checks_and_reports_every_net_and_a_failed_one_writes_no_report (OpenSTA)
     - no kit fails, two ladders at three loads give six nets, twelve sessions and all files, and a missing ladder or a missing Liberty of the receiver fails with its path and leaves no report
   * - every_driver_without_liberty_stands_on_signoff_pending
     - a ``plan:sta-read`` row for each driver cell without Liberty in lib/tt/, and none for the others
   * - a_set_without_its_record_or_with_a_ladder_of_another_run_is_refused
     - a record that is missing, cut short or of the other set, and a ladder of another run, of no run, changed since the record or left out of it, each fail with the paths, and the set passes again once restored
   * - a_ladder_whose_magic_netlist_changed_is_refused_with_both_paths
     - a netlist cut in half, edited, replaced by another layout's netlist, emptied or removed fails with the netlist's and the ladder's paths
   * - a_reduce_run_records_its_spef_and_a_failed_one_leaves_no_record (OpenSTA)
     - the record of a run lists the three files of its net and passes the bench's check. A net file or a ladder changed since, and a load that was not reduced, each fail, and a failed run leaves the files without a record.

Benchmark
---------

``bench::benchmark()`` in src/reduce/bench.rs times the whole reduction of a generated net (the checks, the moments to *m*\ :sub:`3` at every node, the Elmore delay at every node, the pi model and the two-pole fits at the sinks). Each row is the median of 21 runs. The dense LU row solves the same moments with nalgebra's LU of G in natural order, and the ratio column is its time over the time of the row. Before timing, the traversal is compared with the sparse solve on the 10,000-node tree and the dense LU with the sparse solve on both 1,000-node nets, and the benchmark fails when they differ by more than 1e-9 of the largest moment of each order.

The tree has node *i* hang from node *i* - 1 with probability 0.8 and otherwise from any earlier node, with resistors from 1 to 50 ohm and capacitors from 0.05 to 2 fF, drawn with SplitMix64 from seed 9. Its sinks are its leaves. The mesh is a grid of width ⌈√n⌉ driven at one corner, with the last row cut short, the same value ranges and seed, and one sink at the far corner. The path traversal does not apply to the mesh.

The dense LU is run at 1,000 nodes only. ``igrc reduce`` runs the benchmark after its nets and writes the table to its report with the number of processors, the CPU model and the one-minute load average before and after. The figures of the committed run are in the reduction report (Reduction, section Benchmark). In that run the path traversal reduced the 10,000-node tree within the goal of 5 ms and the sparse solve did not. ``reduce`` takes the traversal for every tree. The figures depend on what else runs on the machine at the time. ``cargo run --release --example reduce_bench`` prints the same table without the rest of the command.

Sources
-------

- W. C. Elmore, "The transient response of damped linear networks with particular regard to wideband amplifiers", Journal of Applied Physics, 1948.
- J. Rubinstein, P. Penfield and M. A. Horowitz, "Signal delay in RC tree networks", IEEE Transactions on Computer-Aided Design, 1983.
- P. R. O'Brien and T. L. Savarino, "Modeling the driving-point characteristic of resistive interconnect for accurate delay estimation", ICCAD 1989.
- L. T. Pillage and R. A. Rohrer, "Asymptotic waveform evaluation for timing analysis", IEEE Transactions on Computer-Aided Design, 1990.
- C. L. Ratzlaff and L. T. Pillage, "RICE: rapid interconnect circuit evaluation using AWE", IEEE Transactions on Computer-Aided Design, 1994.
- P. R. Amestoy, T. A. Davis and I. S. Duff, "An approximate minimum degree ordering algorithm", SIAM Journal on Matrix Analysis and Applications, 1996.
