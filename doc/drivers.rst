Driver models
=============

A driver model stands in for the output stage of a cell when it drives a wire. igrc fits a Thevenin model (Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with RC loads") to every arc and output edge of each driver pin, at each corner, from one ngspice sweep of the cell into lumped loads. The model is a saturated ramp behind a resistance Rd, and its ramp start t0 and duration dt are tabulated over input slew and load. The same sweep gives the drive resistance and intrinsic delay of each arc, which later studies use in place of Rd. Models are fitted on lumped loads only, so every wire of the unseen set is a point they never saw. The Thevenin models are written. Played back against the transistor cell into lumped loads between the fitted slews, several miss the specification's 5% or 2 ps in the last slew interval, with the delay short. The driver-plus-wire check and the alpha-power model are not built yet. The code is in src/driver/.

Arcs
----

The sweep holds every arc that igrc's Liberty writes into an output pin, each with its output edges.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - cell
     - pin
     - from
     - edges
   * - dfrtp_4
     - Q
     - CLK (rising_edge), RESET_B (clear)
     - rise and fall, fall
   * - dfxtp_1
     - Q
     - CLK (rising_edge)
     - rise and fall
   * - dfxbp_1
     - Q, Q_N
     - CLK (rising_edge)
     - rise and fall
   * - dlxtp_1
     - Q
     - D (combinational), GATE (rising_edge)
     - rise and fall
   * - dlclkp_2, sdlclkp_4
     - GCLK
     - CLK (combinational)
     - rise and fall
   * - clkbuf_1, _2, _4, _8, _16
     - X
     - A (combinational)
     - rise and fall

A model is named by its key, CELL/PIN/FROM/EDGE/CORNER, for example sky130_fd_sc_hd__dfrtp_4/Q/CLK/rise/tt.

Sweep
-----

One deck per cell and corner, decks/driver_sweep.sp, runs in one ngspice process. Each arc is an instance of the cell of its own, with the stimulus of the characterisation's deck of that arc (Characterisation, Cell kinds), its inputs that the stimulus leaves alone tied low and a load capacitor on its output pin. The other output of dfxbp_1 is left unloaded, as a wire would leave it. The input ramps and the solver settings are those of the table decks, so the driver sees the waveforms that its Liberty describes. The slot is that of the table decks, sized for the grid's slew_max_ns (1.5 ns), unless the sweep's greatest slew is larger, and then it is sized for that slew. ``alterparam`` and ``reset`` step the input slew and the loads of every pin together over the grid below, and each point measures, for every arc and output edge, the input's 50% crossing and the times at which the output has covered 10, 20, 50, 80 and 90% of its swing. A falling output covers 20% of its swing at 80% of vdd. Crossings are kept relative to the input's 50% crossing. The clear arc of dfrtp_4 measures its four side states, and each point keeps the state with the largest 50% delay, which is the Liberty's rule for that arc. A failed measure or an ngspice error stops the deck with the model's key, the slew and the load of the point, and crossings that are not in order stop it the same way.

Each pin has 5 slews and 6 loads, spaced geometrically from the least to the greatest index value of the pin's tables in igrc's Liberty (lib/CORNER/CELL.lib) and in the kit's Liberty of the corner. The ends are the union's ends, so every point of the kit's tables lies inside the fitted range (design review D2: the kit's loads of dfxtp_1 Q at tt reach 0.162 pF against 0.142 pF in igrc's Liberty). At ss the kit's slews reach 5 ns against igrc's 1.5 ns, so the ss sweep spans 5 ps to 5 ns and its slots are longer. A corner that a specification marks unlike_kit is not compared with the kit, and there only igrc's index is spanned.

Thevenin fit
------------

The source is 0 before t0, the full swing after t0 + dt and linear between. Through Rd into the load C, with tau = Rd C and x = t - t0, the output covers

.. math::

   v(x) = \begin{cases} 0 & x \le 0 \\ \left(x - \tau\,(1 - e^{-x/\tau})\right)/dt & 0 \le x \le dt \\ 1 - \tau\,(e^{dt/\tau} - 1)\,e^{-x/\tau}/dt & x \ge dt \end{cases}

of its swing, and 1 - exp(-x/tau) for dt = 0. The third branch is evaluated with both exponents negative, so that a slow ramp into a light load does not overflow. The crossing of a share is found by bisection with Newton steps inside the bracket, to 1e-12 of dt plus the step response's crossing time, in at most 60 steps.

For a given Rd, each point of the sweep gets the dt (0 or more) and t0 that fit its 20, 50 and 80% crossings in least squares. t0 is the mean offset for a given dt, and dt is found by a scan of 16 steps and 30 golden-section steps. A ramp that ends before the 20% crossing, dt below 0.4642 tau, gives the same three crossings as any shorter one, so dt is taken at that shortest ramp there. The residual of a point is the rms misfit of its three crossings. One Rd is fitted per pin, arc, edge and corner, as the Rd with the least rms residual over all points: a scan of 20 points a decade from 1 ohm to 1 Mohm, then 30 golden-section steps between the neighbours of the least. A least at either end of the scan fits no model. The Rd range is where the rms residual stays within 10% of the least, each of its edges found by 20 bisection steps between the last scan point inside and the first outside.

The model's crossings at a slew and a load interpolate t0 and dt bilinearly and solve the closed form above with Rd and the load. A slew or load outside the fitted axes is refused with its value and the range, and never extrapolated. A relative 1e-9 at either end is taken as the end, for the rounding of a value written and read back.

Design review D4 found, in a probe of dfrtp_4 fall at tt, that 50 ohm fitted almost as well as 593 ohm. In this fit each point keeps three crossings for its two free values, and the range is narrow. It spans under 5% of Rd on every model of run local-20261221T0300Z, and most widely 4.4% on dfrtp_4 RESET_B fall at tt (reports/drivers.md).

Drive resistance
----------------

The drive resistance and intrinsic delay are the slope over ln 2 and the intercept of the least-squares line of the 50% delay against load, at each slew of the sweep (design review D4). They are written with every model, a withheld one too, and are not the Thevenin Rd. A delay that falls with load gives no drive resistance and withholds the model with that reason.

Records
-------

``igrc drivers`` writes its results for each cell and corner to build/drivers/CORNER/.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - CELL.PIN.json
     - the written models of one pin: cell, pin, corner, run, vdd, slew derate, and per arc and edge Rd with its range, the slews, loads, t0, dt and residual tables, the rms residual and the drive figures
   * - CELL.manifest.json
     - every model of the cell and corner, written or withheld with its reason, with Rd, its range, the rms residual, the drive figures and gate 1 against the kit's tables and igrc's Liberty at every point, the bound, the sweep's ngspice usage and the fit's CPU time

A run first removes the cell and corner's manifest and records, then writes the records and the manifest last, so a set never mixes two runs, and a reader refuses a record whose run differs from its manifest's. ``--spice DIR`` writes the playback subcircuit of every written model to DIR/CORNER/CELL.PIN.sp.

The playback subcircuit is rendered from the record whenever it is used. It is a PWL source from one rail to the other, starting at its parameter t0 and lasting dt (a dt of 0 plays back as 1 fs, because ngspice warns on two equal PWL times), behind a resistor of Rd. t0 is the caller's own time of the start, the input's 50% crossing plus the model's t0, and both parameters must be set, because their defaults name the ``.param`` that would set them and ngspice stops on an undefined one.

Gate 1
------

At every point of the kit's table of the arc and edge (cell_rise and rise_transition for a rising output, cell_fall and fall_transition for a falling one), the model's delay is its 50% crossing and its slew the 20 to 80% time times slew_derate_from_library. The error is the model's value less the table's over the table's. Gate 1 pools the delays and slews of every fitted model of a cell at a corner, as the bench and its spec rows do, and takes the median absolute error. When that median is above the specification's driver_median_pct (25%) at a corner that the specification compares with the kit, every model of the cell at that corner is withheld, each with the cell's median and its own. Each model's own median is reported beside it. The specification compares every corner with the kit, ss included. In run local-20261221T0300Z the pool withheld dfxtp_1 at tt (25.3%) and ff (25.8%), clkbuf_16 at tt (28.1%), and every cell at ss but clkbuf_1 (21.9%), clkbuf_2 (18.2%) and clkbuf_4 (21.6%), from dlclkp_2 at 25.2% to dfxbp_1 at 37.2%. It wrote dfrtp_4's CLK to Q rise at tt, whose own median is 27.5%, because dfrtp_4 pools to 20.6% there. The same figures against igrc's Liberty are reported at every corner, and they show how closely the model follows the transistor cell that it was fitted to, apart from the offset between the plain netlists and the kit's tables.

Gate 1 is the only gate that ``igrc drivers`` applies. The Thevenin models are written. Played back against the transistor cell into lumped loads between the fitted slews, several miss the specification's 5% or 2 ps in the last slew interval, with the delay short. The driver-plus-wire check and the alpha-power model are not built yet.

Every withheld model stands on signoff/pending by its key with its error, as ``igrc drivers`` lists it in drivers.md.

Bench
-----

``igrc bench driver --cell CELL`` judges gate 1 again at signoff's corner (``--corner`` or $SIGNOFF_CORNER) from the manifest and records, and simulates nothing. Every arc and edge of the cell, as the cell kinds give them, must stand in the manifest, written or withheld, and a written one must stand in its pin's record, or the bench fails with the model's key. A missing or garbled manifest or record fails with its path, as does a record of another run. The errors of every written model are pooled, and the bench prints

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - name
     - value
   * - driver_models_written, driver_models_withheld
     - counts of the cell's models at the corner
   * - driver_median_pct
     - median absolute error of the written models' delays and slews against the kit's tables, in percent
   * - driver_median_share
     - the same as a share of driver_median_pct
   * - driver_worst_pct
     - the largest absolute error, whose point and model go to stderr

At a corner that a specification marks unlike_kit the three last figures are named driver_liberty_* and are taken against igrc's Liberty. The bench fails when every model is withheld. It exits with status 1 when driver_median_share is above 1 at a compared corner, unless ``--figures-only`` leaves that verdict to signoff, as signoff/igrc.toml does. The spec rows driver_median_dfrtp_4 and driver_median_sdlclkp_4 bound driver_median_share to 1 at tt and ff. They do not bind ss, where gate 1 withholds every model of both cells, so signoff runs these benches at tt and ff alone.

Report
------

``igrc drivers`` writes DIR/drivers.md (``--out``, build/reports by default) with the medians of each corner, the withheld models as signoff/pending rows and a line per model with Rd and its range, the rms residual, the drive resistance and intrinsic delay at the middle slew of the sweep, and gate 1 against the kit and igrc's Liberty. The histograms, one SVG file per corner and arc class in DIR/drivers/CORNER/ (clock to output, clear, latch data to output, clock gate, buffer), count the absolute errors of every model against the kit in 5% bins with everything past 100% in the last, for the rising and falling output apart. A class without points is drawn empty.

Run local-20261221T0300Z wrote reports/drivers.md for all eleven cells at tt, ss and ff. The sweeps took 1138 CPU-seconds, of which the ss sweeps of dfrtp_4 and sdlclkp_4 took 184.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - what it holds
   * - the_fit_recovers_a_driver_simulated_in_ngspice
     - a sweep of an ideal ramp behind 1.5 kohm (rise) and 900 ohm (fall) into the loads, simulated in ngspice (tests/cases/driver/known_driver.sp), gives back Rd, t0 and dt within 1%
   * - the_played_back_subcircuit_follows_the_closed_form
     - the rendered subcircuit in ngspice into a capacitor at a point off the grid, both edges, against the closed form within 0.1%. Twice or half the Rd moves t50 by 15% or more
   * - a_slew_or_load_just_past_the_fitted_range_is_refused
     - 1e-6 past each end of either axis is refused, and 1e-12 past it or just inside accepted
   * - t0_and_dt_interpolated_off_the_grid
     - a 3 by 3 table whose corners all differ, off the grid in both axes and in the last interval, against hand values
   * - least_of_unequal_values_in_both_orders, range_around_the_least_in_both_orders, a_least_at_either_end_of_the_scan_fits_no_driver
     - the least Rd and the edges of its range on unequal values in both orders, 1.0999 and 1.1001 times the least on either side of the bound, and a least at either end of the scan
   * - the_sweep_covers_the_kit_index_of_every_pin_at_every_corner
     - the range of every pin of the eleven cells holds every index of igrc's and the kit's tables at tt, ss and ff, every range at ss ends at the kit's 5 ns slew, and dfxtp_1 Q at tt ends at the kit's 0.162 pF
   * - clkbuf_1_crossings_ascend_and_agree_with_the_table_deck, dfrtp_4_clear_arc_keeps_the_slowest_side_state_at_each_point, a_load_the_output_cannot_cross_stops_the_sweep_at_its_point
     - the sweep against the Liberty's table deck within 0.1%, the clear arc's side-state rule, and a stop named by its point
   * - errors_against_a_small_library, median_of_unequal_errors_in_both_orders, worst_of_unequal_errors_in_both_orders
     - gate 1 against hand-worked errors of a small Liberty, and the median and worst pickers in both orders
   * - written_models_are_judged_and_withheld_ones_counted, a_model_neither_written_nor_withheld_fails_by_name, a_missing_garbled_or_mixed_file_fails_with_its_path
     - the bench on records written by the tests
