Design review
=============

The plan of the library was reviewed before any design work, and the project keeps the findings here with the test or run that covers each. A part that is not built yet names the part that will cover the finding, and its row in ``signoff/pending``. Later reviews of changes to the plan follow in their own tables.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - Guard stripes contacted only in rhd_tap break the kit's LU.d and LU.d1 (tie Activ at most 6.00 from a contact) in any cell of 25 sites or more and in rows tapped every 28 um.
     - high
     - Every row cell and filler contacts both stripes and straps them to the rails in its side paddings. A cell wider than 11.04 um needs inner straps, and the template pass refuses it without them.
     - signoff ``drc`` and ``abutment`` on every cell; the ring benches (``ring_tap``, ``ring_fill``, ``ring_inv``, at most 70 mV at 1 mA); ``tests/test_template.py`` (24 and 26 sites without an inner strap are refused). ``tests/test_hardening_deck.py::test_dr1_strap_removed_breaks_rh_gr_d``: a 26-site cell drawn by the template pass with one inner strap passes RH.GR.d of ``hardening/rhd_hardening.drc``, and with that strap's contacts and Metal1 removed its stripe contacts stand 12.14 apart and RH.GR.d marks both stripes. The hardening bench found no marker on any cell, the abutted test rows or the routed block (``hardening/README.md``). signoff ``routed`` passed on the block in the CI run of commit 3e1074f, with rhd_tap at both ends of every row and no tap inside.
   * - DR2
     - lclayout leaves edge Activ 0.075 from the cell side, so two mirrored cells meet with 0.15 of Activ space against Act.b 0.21.
     - high
     - The template pass pads every core by half a site on each side and refuses a core whose Activ, GatPoly or Metal1 comes nearer than half its kit spacing to a side edge.
     - ``tests/test_padding.py`` (a core with Activ 0.075 from its edge lands 0.315 from the padded edge; 0.005 nearer than 0.105 is refused); signoff ``abutment``.
   * - DR3
     - lclayout reads only M devices and takes the channel type from the model name's first letter, so the kit's ``XN0 ... sg13_lv_nmos`` gives no transistors or an all-PMOS layout.
     - high
     - lclayout is fed a generated copy with M devices and models ``nmos`` and ``pmos``; the committed schematic stays in the kit's form.
     - ``tests/test_lclayout_copy.py`` (device count, types, nets and sizes kept; garbled, unknown and missing input refused); ``make lclayout-trial`` at commit fe75790, whose lvs passed on lclayout's rhd_inv_1 (8 of 8 items) while its drc failed M1.b. The committed rhd_inv_1 is drawn by klayout.db, so signoff ``lvs`` in CI does not exercise the copy.
   * - DR4
     - The cut-feedback patch renames a net in the schematic only, so the layout build aborts and signoff counts the crash as no catch.
     - high
     - The patch also renames the net in the committed placement.
     - signoff ``faults`` entry cut_div2_feedback, whose patch moves the gates of XP0 and XN0 from QB to a new net in the schematic and in the placement, so the layout rebuilds and lvs passes on it. The ratio bench then reads 32 wrong samples at tt, ss and ff, and spec row div2_ratio catches it in every ``signoff run``, the CI run of commit 04a1be0 included.
   * - DR5
     - Committed Verilog outside ``[[rebuilt]]`` lets stale specify delays pass after a resize.
     - medium
     - ``[[rebuilt]]`` covers Verilog as well as LEF and Liberty.
     - signoff ``rebuilt`` compares ``verilog/*.v``, ``lib/*.lib`` and ``lef/*.lef`` with the views rebuilt by ``make verilog``, ``make liberty`` and ``make lef``.
   * - DR6
     - A ratio figure that counts wrong output periods reads 0 for a stuck output.
     - high
     - Mid-cycle sampling against the expected sequence, with the lock time as its own figure.
     - ``tests/test_ratio.py``: stuck, divide-by-1 and divide-by-3 outputs, and a lock one period past the limit; div2_ratio and div2_lock met at tt, ss and ff in the CI run of commit 04a1be0. The prescaler's ratio rows wait for rhd_presc23_1.
   * - DR7
     - A minimum frequency at 50% duty misses rhd_div2_1 clocked by rhd_presc23_1 in divide-by-3 mode.
     - medium
     - The longest clock high and low times at ff and 125 C, each found by stretching one phase.
     - Not built: the leakage bench (``rhd:spec:div2_thigh``, ``div2_tlow``, ``presc23_thigh``, ``presc23_tlow``).
   * - DR8
     - The kit platform sets the tie cells after the design's file, and the flow deletes an unloaded rhd_tielo.
     - high
     - The assembled platform's ``config.mk`` names the rhd ties and buffer, and rhd_tielo drives a second prescaler.
     - The assembled platform's ``config.mk`` takes our part after the kit's, and the block's rhd_tielo drives the D of a flip-flop whose output reaches a port. With the ties named in the design's configuration alone, the flow asked for sg13g2_tielo and stopped at the floorplan. signoff ``routed`` passed on the block with both ties in the CI run of commit 3e1074f.
   * - DR9
     - The qcrit bench as separate ngspice runs costs about 1.7 hours on 2 cores.
     - high
     - One ngspice process a cell, corners tt and ss, pairs committed in ``hardening.toml``.
     - ``benches/qcrit.py`` runs one ngspice process a cell and corner and loops over nodes, states, shapes and the 14 bisection steps in ``.control``. Its time is in ``doc/budget.md``. signoff 1.6c runs it at tt and ss only, the corners that its rows name. The pair search is a design step: ``benches/qcrit.py --search`` for rhd_dfftg_1 and ``benches/qcrit_div.py --search`` for the dividers, at tt, and its result is a comment in each cell's ``hardening.toml``. No cell lists a pair (least joint over lower single charge 1.28, 2.00 and 1.99). The qcrit bench re-checks each listed pair with one bisection, and fails at tt when it is no longer below its ``single_fc`` (``tests/test_qcrit_pairs.py``, ``tests/test_qcrit_div.py``).
   * - DR10
     - Characterisation as one ngspice process a point takes about 32 minutes on 2 cores.
     - high
     - One process a cell and corner, looping in ``.control``.
     - ``char/`` runs one ngspice process with one thread a cell and corner; the timed run on 2 cores and the projection for eleven cells are in ``doc/budget.md``. The sequential part of the projection rests on a kit flip-flop's transient cost and waits for the sequential characteriser to be timed (issue 4).
   * - DR11
     - The guard-ring fault regenerated every layout, and an energy deck with a 10 ps step costs about 100 CPU minutes.
     - medium
     - lclayout results and drawn cores are kept in ``build/``, so the template pass reruns alone; the energy deck lets its step grow.
     - ``make templates`` reruns the template pass alone on ``build/core`` and ``build/lclayout``. ``benches/energy.sp`` sets no maximum step and runs at ``reltol=1e-4`` (10,392 solver points over 163 cycles, 38 s at tt on one core, in the runs of the energy repairs on the tree that became commit d398a6d). Its clock part then agrees within 1% over the four patterns, which the rows ``dfftg_energy_clock_spread`` and ``dfrbpq_energy_clock_spread`` hold on every run. The fault ``narrow_guard_ring`` narrows the N+ stripe to 0.20 um in ``tech/template.py`` and its build reruns the template pass alone on ``build/core`` for every cell. ``signoff run`` with a configuration holding this fault alone caught it by spec row hardening_rules (24 RH.GR.a markers) in 58 s on the working tree at f464b22 plus this issue's changes. The kit's deck also rejects the narrowed cells on Cnt.c, which the plan did not expect.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each held for the plan as written, and each concerns a part that is not built yet, so none could be simulated. The rule that each part takes is in ``doc/plan_changes.md`` (Parts not built yet), and each case is a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 46 20 26

   * - case
     - failing case
     - status
     - row
   * - 1
     - A strike on the inverted clock made inside rhd_dfftg_1 opens the master's input gate while CLK is high, and D overwrites the master. The qcrit bench strikes only storage nodes, so a small clock inverter passes every row.
     - fixed
     - The qcrit bench now strikes CLKB at both CLK levels and DB across the capturing edge, and the project's rows ``dfftg_qcrit_clock`` (18 fC at tt) and ``dfftg_qcrit_clock_ss`` (14 fC at ss) hold the least of them: 37.72 fC and 27.48 fC in the ``signoff run`` of 2026-12-20 at commit 83db62f, and again in the CI run of commit 0b8f02d, which strikes from the settled holding state, with the weakest case a short strike on DB 75 ps before the capturing edge. The case as written (CLKB pulled high while CLK is high) needs 68.75 fC at tt.
   * - 2
     - In divide-by-3 mode a TSPC output stage gives a short false pulse at the edge where Q should stay low. Mid-cycle samples miss it, and the rhd_div2_1 that Q clocks in the block toggles twice.
     - fixed
     - The ratio script counts breaches of the whole waveform (rows ``div2_glitches`` and ``presc23_glitches``), and ``test_short_false_pulse_missed_by_the_samples_is_a_breach`` shows a pulse that the mid-cycle samples miss. For rhd_presc23_1 the count restarts after the lock window that follows each change of MC, and ``test_false_pulse_after_the_lock_window_is_counted`` counts a pulse after that window and none inside it. Both rows read 0 at tt, ss and ff in the ``signoff run`` on the working tree that became commit 16f1ca7.
   * - 3
     - With a slow CLK edge both clocked devices of a TSPC stage conduct, and Q can toggle twice on one edge. Every bench drives CLK with sharp edges and no slew limit is stated.
     - not built yet
     - ``review2:case3:clk_max_transition``
   * - 4
     - presc23_lock covers a change of MC, but the planned bench holds MC fixed, so a change of MC while CLK is high is never simulated.
     - fixed
     - The ratio bench steps MC low to high in states 00 and 11 and high to low in states 00, 01 and 11, each at eight offsets across the clock cycle, 40 cases in all, and the worst lock after a change goes into ``rhd_presc23_1_lock_periods`` (row presc23_lock). It read 0 output periods at tt, ss and ff in the ``signoff run`` on the working tree that became commit 16f1ca7. The script reads S1 and S2 before each change and the MC crossing from its record, and fails a case in the wrong state, at the wrong offset or missing. ``test_change_taken_one_period_late_locks_one_period_later`` shows a change that the output takes one period late. The MC setup and hold of Liberty come from a bisection of both edges in ``char/prescaler.py``, started from a fixed bracket, not from the bench's coarse sweep.
   * - 5
     - A divider without reset modelled from Liberty starts at X and stays at X in a user's simulation, though signoff is given a start state of its own.
     - fixed
     - ``verilog/rhd_div2_1.v`` and ``verilog/rhd_presc23_1.v`` hold a behavioural state with a parameter START, default the declared start, and ``tests/test_div2_char.py`` and ``tests/test_presc23_char.py`` simulate them with iverilog from every state, the prescaler's unused state 10 included, in both modes, and check the ratio. signoff takes one start a cell, so the prescaler declares one state (00) and its model defaults to it; signoff's logic check needs that default, and fails a model that starts unknown.

Review of the changes to the plan
---------------------------------

The changes in ``doc/plan_changes.md`` were reviewed with only the plan, the locked specification and the change in hand, by reasoning from the rule values without simulation. The status column says what the project did with each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - failing case
     - severity
     - status
   * - PC1
     - In a three-site rhd_inv_1 the wires A and Y fill the 0.50 um between the strap keep-outs with no margin, so a Via1 pad (0.21 wide) on either pin comes nearer than M1.b to the other pin or to a strap at Metal2 tracks of 0.48 pitch, offset 0 or 0.24.
     - high
     - Fixed by the narrow edge straps and the redrawn rhd_inv_1 (review of the narrow edge straps, below), with Metal1 tracks at a 0.36 um pitch in the block, because the detailed router places access vias on Metal1 tracks and A takes a centred pad only at 2.34 um from the cell's bottom edge. The router reached A in all four orientations, and signoff ``routed`` passed in the CI run of commit 3e1074f.
   * - PC2
     - In a 30-site flip-flop the inner straps cut every horizontal Metal1 wire in the NMOS and PMOS zones, leaving only the 0.52 um gap between the VSS and VDD strap ends, where a wire fits with M1.b on both sides and no more.
     - medium
     - Not built yet. The inner straps of the template are 0.16 wide, so M1.b and not M1.e applies beside them. The placement of rhd_dfftg_1 must show its crossings (issue 4).
   * - PC3
     - Two stripe contacts 0.09 from each edge of rhd_fill_1 overlap and form a contact bar.
     - medium
     - Already handled: a one-site cell has a single centred contact, and signoff ``drc`` and ``abutment`` passed in the CI run of commit 0b8f02d. The change note now says so.
   * - PC4
     - A PMOS finger 0.23 from the edge with pSD drawn around it leaves pSD.b gaps between abutted cells.
     - medium
     - Already handled: the template draws the PMOS pSD from edge to edge, and signoff ``abutment`` passed in every flip in the CI run of commit 0b8f02d. The change note now says so.
   * - PC5
     - Rows without taps at their ends would fail NW.c, NW.e and pSD.c1 at the open edges.
     - medium
     - Already handled for signoff: its ``abutment`` rows passed in the CI run of commit 0b8f02d. The hardening deck is not built; its abutted row must end in rhd_tap (``rhd:spec:hardening_rules``).
   * - PC6
     - The tap's pSD, 0.03 past its edge over the whole NMOS height, would sit 0.075 from a neighbour's NMOS Activ at 0.105, under pSD.d.
     - low
     - Fixed: the overhang is limited to the P+ tie and stripe bands, with a test in ``tests/test_template.py``.
   * - PC7
     - A strike on an input inverter with CLK static never meets a capture edge and reads no flip up to 200 fC, and with CLK toggling every run flips at the floor. Folding clock nodes into CELL_qcrit_min_fc departs from the locked figure.
     - medium
     - Built at commit 83db62f, and its open row is gone. CLK is held static for the clock node CLKB, the strike on DB is swept across the capturing edge, and the least is the figure ``rhd_dfftg_1_qcrit_clock_min_fc`` of the project's rows ``dfftg_qcrit_clock`` and ``dfftg_qcrit_clock_ss``.
   * - PC8
     - Fixed windows fail a correct prescaler after a change of MC, a 0.35 to 0.75 V swing passes, and a 5 ps pulse is lost at a coarse print step.
     - medium
     - Built: a held level is within 10% of a rail, Q is written with a 5 ps maximum step, the breaches are a figure of their own (``div2_glitches``, ``presc23_glitches``), and the count restarts after the lock window that follows each change of MC.
   * - PC9
     - A CLK slew limit found at 500 MHz would allow edges longer than half a period at 4 GHz, and a 0 to 100% ramp written as a 20 to 80% slew allows 1.67 times the tested ramp.
     - medium
     - Not built yet. The rule now searches at the corner's claimed fmax, in ``char/``, in 20 to 80% units (``review2:case3:clk_max_transition``).
   * - PC10
     - An MC sweep at 10 ps over a 2 ns cycle is about 4,800 runs, the whole signoff budget.
     - medium
     - Built: eight offsets for the lock figure, 40 change cases at 500 MHz, and a bisection of both window edges in ``char/prescaler.py``.
   * - PC11
     - The initial state has no default when ``start`` lists several states, and a UDP's initial value cannot take a parameter.
     - low
     - Built. Both dividers declare a single start state to signoff, which takes one a cell, so both models default to it; a user of the prescaler sets START for any other power-up state.
   * - PC12
     - The new runs, about 3,200 transients, have no budget.
     - medium
     - Not built yet. Each bench is timed on 2 cores when built and entered in ``doc/budget.md``.

Review of the cell wiring
-------------------------

The section on cell wiring in ``doc/plan_changes.md`` was reviewed in the same way, with only the plan, the locked specification and that change in hand, by reasoning from the rule values without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - failing case
     - severity
     - status
   * - CW1
     - Horizontal cell Metal2 blocks the router's vertical Metal2 over the cell, and a block at about 5% utilisation routes anyway, so it cannot show the cost.
     - medium
     - The dense trial (``make dense``) placed 114 rhd_dfftg_1 with buffers, inverters and ties at 70% utilisation and routed them with no violation after detailed routing, with 728 um of Metal2 and 505 um of Metal4 (run on the tree that became commit 3e1074f, see the block README, section Dense trial). It is a measurement and does not run in CI.
   * - CW2
     - A pin Via1 near y = 4.45 has a window of about 0.045 um between the Metal2 ceiling of 4.14 and the VDD rail, off every track.
     - high
     - Fixed: the cell Metal2 ceiling is now 3.73 um, so a pin Via1 fits at y = 4.20 on the 0.42 um grid with Mn.b to all cell Metal2. signoff ``drc`` and ``abutment`` pass on the new layout.
   * - CW3
     - Pin vias on neighbouring 0.40 um columns break V1.b and Mn.b, and most columns lie off the Metal2 tracks.
     - medium
     - Rule added: pins stand at least 0.80 um apart; rhd_dfftg_1's pins are 1.2 um or more apart. The router reached every pin of rhd_dfftg_1 in the block of the CI run of commit 3e1074f (``rhd:routed`` is closed).
   * - CW4
     - In a flipped row, Metal2 leaving a pin upwards runs towards the shared VDD rail and the neighbouring row's pin vias.
     - medium
     - Rule changed: pin access is a Via1 and a Via2 to Metal3 on the same spot, with no Metal2 across the rail.
   * - CW5
     - Cell Metal2 next to the VSS rail can meet the power grid's via stacks.
     - medium
     - Rule added: cell Metal2 at y = 0.43 um or above; rhd_dfftg_1's lowest Metal2 starts at 0.45 um.
   * - CW6
     - The 0.40 um column pitch costs width, and a flip-flop of 13 gates in 5 strips would pass the 73.48 um2 goal.
     - medium
     - Measured on rhd_dfftg_1: 10 gates in 3 strips in 23 sites (55.64 um2), after a first layout of 12 gates in 27 sites. Each new flip-flop is counted from its own placement.
   * - CW7
     - Full-width clock devices make about 30 fJ a cycle from the clock alone, so the energy row (55 fJ) is at risk.
     - medium
     - Still open: the energy bench gives 71.9 fJ a cycle at tt, and the CLK pin alone 27.3 fJ, in the CI run of commit 3e1074f (``rhd:spec:dfftg_energy``). The clock devices are full width in rhd_dfftg_1; narrower clock strips are the next step.
   * - CW8
     - A single inner strap on a supply column cannot hold RH.GR.d in cells wider than 22.26 um, and a supply column may not fall in the window.
     - low
     - Already handled for the current cells: the template pass refuses a cell whose stripe contacts leave a gap over 11.04 um, with a clear error, and a unit test shows it. No cell is that wide.
   * - CW9
     - Cell Metal2 has no clearance from the side edge.
     - low
     - Already handled: the template pass holds cell Metal2 0.105 um from each side edge.
   * - CW10
     - The kit platform's Metal2 tracks have a 0.42 um x pitch, unlike the 0.48 um site grid.
     - low
     - Fixed: ``block/platform/make_tracks.tcl`` gives every vertical layer a 0.48 um pitch and the horizontal ones pitches that divide the 5.04 um row (Metal1 0.36, Metal2 to Metal5 0.42).

Review of the first flip-flop
-----------------------------

The tests, benches, characteriser, configuration, open list and documents at commit ab9dd44 were read, a few one-line changes were planted in a copy and reverted, and an independent bench was run on the same extracted netlists. Each finding was mended at its cause. The last column names what now fails where the old code passed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - item
     - failing case
     - test or run that covers it
   * - 1
     - A strike that flips nothing gave 200 fC and passed the qcrit rows, with the clock or input strike's sign inverted or its charge halved.
     - ``tests/test_qcrit.py``: ``test_planted_inverted_strike_sign_fails_the_bench``, ``test_planted_halved_strike_charge_fails_the_bench`` (patches ``qcrit_sign_inverted`` and ``qcrit_amp_halved`` on a copy), ``test_delivered_charge_past_the_tolerance_fails`` in both stored states, ``test_top_strike_that_moves_nothing_fails``. The old bench with the sign inverted printed ``rhd_dfftg_1_qcrit_clock_min_fc = 200.00``.
   * - 2
     - The clock and input strikes had no second method.
     - ``test_hand_check_of_db_across_the_capturing_edge_at_tt``: delivered charge, and the charge that swings DB to mid-supply from its extracted capacitance against the driving inverter.
   * - 3
     - The storage-node hand check had no upper bound.
     - ``test_hand_check_of_node_s_at_tt`` and ``test_ratio_bounds_let_no_factor_of_two_through``: the figure over its estimate must lie within 1/1.4 to 1.4.
   * - 4
     - The ring bench passed with its strap term doubled or its stripe width halved.
     - ``tests/test_ring.py``: ``test_filler_pstripe_beside_its_hand_sum`` (28.79 ohm from the drawn sizes, within 0.5%) and ``test_planted_ring_bugs_miss_the_hand_sum`` on both planted patches.
   * - 5
     - The D-Q check passed with ``cell_rise`` and ``cell_fall`` swapped, and with clock-to-Q halved.
     - ``tests/test_dq_check.py``: ``test_clock_to_q_at_a_grid_point`` and ``test_planted_clock_to_q_bugs_miss_the_grid``.
   * - 6
     - Only the all-ones energy parts had a second method, and a garbled or repeated value in the log was skipped or overwritten.
     - ``tests/test_energy_check.py``: ``test_data_part_either_side_of_the_bound``, ``test_log_with_a_bad_line_fails``, ``test_log_value_that_is_no_finite_number_fails``.
   * - 7
     - The least D-Q and the greatest pin capacitance were picked without a test in both orders.
     - The pick moved to ``benches/dq_pick.py``, with ``test_least_fine_point_in_either_order``, ``test_least_coarse_point_in_either_order`` and ``test_least_at_an_end_of_the_coarse_range_fails``; ``tests/test_char.py``: ``test_greatest_capacitance_in_either_order``.
   * - 8
     - The clock part of the energy moved with the data pattern by up to 5% and with the time step.
     - The rows ``dfftg_energy_clock_spread`` and ``dfrbpq_energy_clock_spread`` (at most 1%), which the old deck missed at 5.17% and 7.92% at tt.
   * - 9
     - The kit's flip-flop was struck before its feedback stack had settled (net9 at 0.75 V of 1.03 V).
     - ``test_kit_feedback_stack_settles_far_later_than_the_old_strike``, and ``test_node_at_the_strike_time_against_its_settled_value`` just inside and past 2% of VDD in both directions.
   * - 10
     - ``tests/test_sequential.py`` ran OpenSTA, Yosys and iverilog, which signoff's liberty and logic checks run.
     - Those tests are deleted. The midpoint and kit bounds are named as the project's own.
   * - 11
     - Figures were credited to runs that did not make them.
     - Each figure in ``doc/`` now names its commit and command.
   * - 12
     - pip's egg-info was committed, and the LEF files did not name their writer.
     - ``tests/test_lef.py``: ``test_committed_lef_names_its_writer``. ``*.egg-info/`` is ignored.
   * - 13
     - ``.ci/run`` failed on an empty open list.
     - ``tests/test_ci.py``: ``test_empty_list_is_no_error`` on the print step, which the old ``grep`` under ``set -e`` failed.
   * - 14
     - ``make lclayout-trial`` left rhd_dfftg_1 out, and lclayout left a Gat.b notch.
     - ``tests/test_lclayout_copy.py``: ``test_notch_layers_take_kit_spacings``, ``test_lclayout_inverter_has_no_gatpoly_notch``, ``test_trial_places_every_library_cell``; ``make lclayout-trial`` at commit fe75790.
   * - 15
     - Duplicated runner, bisection, node-list reader, hand-check command lines, Liberty table writers and test setups.
     - ``test_shared_bisection_gives_the_failing_end_only_when_asked``; ``tests/test_handcheck.py``: ``test_unknown_corner_fails``; the Liberty of every corner is rebuilt byte for byte by signoff ``rebuilt``.

Review of the narrow edge straps
--------------------------------

The change of the edge straps in "Changes to the plan" (section Template) was reviewed by a fresh reviewer who had only the plan's Template, Tap policy and Hardening rules sections, the kit's rule values and decks, the template table and the change. The reviewer drew scratch rows of the changed cells (tap, inverter and one-site filler in every flip, and a second row sharing the VDD rail) and ran the kit's KLayout deck on them. The change as reviewed drew the inverter's pins up to y = 4.60 beside source columns starting 0.105 inside the Activ keep-out. The inverter was then drawn as the status column says.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - failing case
     - severity
     - status
   * - SC1
     - A PMOS source column at x = 0.175..0.335 joined to its strap and running to the VDD rail leaves no room for both pins across the PMOS zone: A at 0.43 stands 0.095 from it (M1.b), and a 1.44 um cell needs 1.445 um for the column, two pins and their spaces.
     - high
     - Fixed in the drawn inverter: A ends at its PMOS gate pad (y = 3.23), the source columns stand at 0.25..0.41 over their contacts only and reach the rails through the straps, and only Y runs up to 4.60. The change note now says that signals keep M1.b from supply Metal1 joined to a strap as well.
   * - SC2
     - Via1 pads on A and Y at the same height, each against its pin's outer edge, stand 0.16 apart (M1.b) and their vias 0.18 apart (V1.b); the two vias need 0.375 between their heights.
     - medium
     - Closed by routing: the detailed router reached A and Y of rhd_inv_1 in the block and in the dense trial, where 12 inverters were placed, with no violation, and signoff ``routed`` passed in the CI run of commit 3e1074f.
   * - SC3
     - On the kit's Metal2 tracks (0.48 pitch, offset 0) an on-track via on A or Y breaks M1.b to a strap; only off-track access at the pins' edges works.
     - medium
     - Closed by routing: on Metal1 tracks at 0.42 um the router found no access point for A in any orientation (DRT-0073), and on the block's own Metal1 tracks at 0.36 um, offset 0.18, it reached every pin of every row cell in R0, MX, MY and R180 in a probe of the block flow.
   * - SC4
     - A tap column ending at the top of its P+ stripe contact (y = 2.03) and starting at the bottom of its N+ stripe contact (2.65) breaks M1.c1.
     - low
     - Already handled: the tap's column ends at 2.08 and starts at 2.60, as every strap does, and signoff ``drc`` passes on rhd_tap.
   * - SC5
     - A signal wire wider than 0.30 beside a strap for more than 1.0 needs M1.e (0.22), not M1.b.
     - low
     - The change note now says so.
   * - SC6
     - ``tech/template.py`` still gave the old strap (0.25 from the edge, clearance 0.22), and its padding of 0.24 is narrower than the strap's reach.
     - low
     - Fixed: the table gives the strap's edge (0.09) and reach (0.25) and a clearance of 0.18, and the padding is named as the core's offset, not as the strap zone.

One finding is not from the review: the Activ of a row cell must start 0.18 from a side edge (pSD.c and pSD.d against the tap's implant), which signoff ``drc`` and ``abutment`` found on the first drawing of the new inverter. The change note now carries it.

Review of the hardening checks
------------------------------

The decisions in the section Hardening checks of ``doc/plan_changes.md`` were given to a fresh reviewer with the issue, the plan's sections on the hardening rules, the benches and the planted faults, and the locked rows. The reviewer ran the cases marked as run in its own folder.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42

   * - id
     - failing case
     - severity
     - status
   * - HC1
     - The 26-site DR1 cell with its inner strap's Metal1 cut down to pads over its two contacts, joined to no rail, passes RH.GR.d, although its stripes reach no rail for 12.14 um (run).
     - medium
     - Fixed: RH.GR.d counts a contact only under a merged Metal1 piece that reaches both side edges. ``test_contacts_under_a_floating_pad_do_not_count`` marks the floating case, and the test cases of contact spacing and edge reach now strap their contacts to the rails.
   * - HC2
     - The pair search of rhd_presc23_1 had covered divide-by-2 mode only, where A2, B2 and S2 are not upset up to 200 fC; the least single-node charges lie in divide-by-3 mode (A2 3.30 fC).
     - medium
     - Fixed: the search of divide-by-3 mode ran to its end (4984 s on one core), and the lower single charge is taken over both modes. The least ratio is 1.99 (S1 and S2 in divide-by-3 mode), so no pair is listed (``hardening/README.md``).
   * - HC3
     - A ``[[pair]]`` added to a divider is never re-bisected, because the qcrit bench ran only rhd_dfftg_1 and the kit's flip-flop, and ``benches/qcrit_div.py`` has no bench mode.
     - medium
     - Fixed: the qcrit bench hands rhd_div2_1 and rhd_presc23_1 to ``benches/qcrit_div.py``, which re-checks each listed pair and fails at tt when it is no longer below its ``single_fc``; ``test_bench_hands_the_dividers_to_their_own_strikes``.
   * - HC4
     - Any contacted tie under 0.30 um breaks the kit's Cnt.c, so the narrowed-ring fault as first built (the whole stripe at 0.20 um) showed no layout that the kit accepts and only RH.GR.a rejects.
     - medium
     - Fixed: the patch narrows the stripe between its contacts and keeps 0.30 um under each. The kit's deck passes the narrowed cells and their abutment, and the hardening bench finds 60 RH.GR.a markers (``tests/faults/README.md``).
   * - HC5
     - While no pair is listed, the spacing bench exits with "no cell lists a [[pair]]" on every run, and the open list still said the script was not built.
     - low
     - The open list gives the reason as the search's result.
   * - HC6
     - signoff runs the hardening and spacing benches at all three corners although each has ``no_corners``.
     - low
     - Left as it is: about 6 s a corner for the deck, and the spacing bench stops before its LVS while no pair is listed. ``doc/budget.md`` states it.
   * - HC7
     - ``hardening/README.md`` ended with an empty section on pairs, and gave the bench time on one core only.
     - low
     - The section now gives the search and its results, and the budget on 2 cores is in ``doc/budget.md``.
   * - HC8
     - The flip-flop search compares a pair with the single-node charge of the same shape and drain type, the divider search with each node's least; no result changes at the ratios found (1.28 and above).
     - low
     - Left as it is and stated in the change note: the flip-flop's bound is never below the node's least, so its list can only be longer.
   * - HC9
     - The plan's planted-fault table names the row hardening_violations; the locked row is hardening_rules.
     - low
     - Stated in the change note; the project follows the locked file.

Review of the clocked keepers
-----------------------------

The change "The TSPC cells keep a high state bit in the low phase" in "Changes to the plan" (section Circuits) was reviewed by a fresh reviewer who had only the plan, the issue that asked for it and the change, with XP5 of rhd_div2_1 at 1.24 um as first drawn. The reviewer ran ngspice decks of their own on the schematics, with the kit's models and its mismatch sections, and made no extraction. The status column says what the project did with each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - failing case
     - severity
     - status
   * - KR1
     - rhd_div2_1 at ff and 125 C with 0.45 ns CLK edges, a 5 ns period and Q on 0.5 fF, kit mismatch, seeds 1 to 20: 4 of 20 fail (three divide by 1, one glitches to 0.22 V). On the slow rising edge QB falls while XP1 still conducts, so A rises to 0.33 V, B droops through XN1 in the high phase, XP3 lifts QB part way and the keeper completes the flip on the falling edge.
     - high
     - Open, row ``review2:case3:clk_max_transition``: the cell without the keeper already fails this edge without mismatch, and the longest-edge search is not built. The extracted cell with the 0.30 um XP5 divides at this condition without mismatch; no mismatch run was made on it.
   * - KR2
     - rhd_presc23_1 with MC high at ff and 125 C with 0.45 ns edges holds a stretched high phase for 11.7 ns, under the 20 ns of presc23_thigh (61.3 ns with 20 ps edges). The same race lifts A2 on the rising edge.
     - medium
     - Open, in the same row: the leakage bench is not built, and the longest-edge search must hold the stretched phases too.
   * - KR3
     - fmax of rhd_div2_1 at tt with an ideal 20 ps clock and two inverter loads falls from 4088 to 3939 MHz on the schematic, under the 4000 MHz of div2_fmax; through an rhd_inv_1 from 5643 to 5124 MHz. XP5 adds 29% to the CLK gate width.
     - medium
     - XP5 narrowed to 0.30 um. ``fmax.sp`` on the extracted cell passes 4.5 GHz at tt and 2.5 GHz at ss (4.0 and 2.5 GHz with the 1.24 um XP5, 5.5 and 3.5 GHz without the keeper). The fmax bench is not built, so the rows stay pending with these figures. rhd_presc23_1, whose keeper devices are 0.30 um too, gave 3633 and 2353 MHz on the schematic with the 1.24 um devices, against rows of 3000 and 1800 MHz; it has no fmax deck of its own.
   * - KR4
     - The cost was stated at 0.005 ns edges only. At 0.45 ns the Q rise of rhd_div2_1 grows from 95.2 to 124.9 ps at ff, through the fight of XN3 and XN4 with XP5 while CLK crosses.
     - low
     - The Liberty carries the cost, and ``doc/characterisation.md`` gives the tables' figures beside those of the cell without the keeper.
   * - KR5
     - The longest low phase at ff and 125 C with 20 ps edges falls from 611 to 354 ns for rhd_div2_1, and to 451 and 253 ns for rhd_presc23_1, because XP6 leaks into a low QB and the keeper completes the flip.
     - low
     - Stated. ``hold.sp`` on the extracted rhd_div2_1 holds 200 ns in each phase (500 ns fails), against rows of 20 ns.
   * - KR6
     - A strike that lifts K while QB is low flips rhd_div2_1 at 6.63 fC, as QB does, and K shares XP5's diffusion with QB, so the pair K and QB could not hold RH.CS.a if it were listed.
     - low
     - Open: K, K1 and K2 are stack nodes and are not in ``hardening.toml``, so no bench strikes them. The qcrit rows of the dividers are stretch rows, not measured in CI.

Three findings are not from the review. They came from the layout work and from signoff runs on the extracted cells.

- The first prescaler layout ran the A2 track beside the S1 track, and A2 rising in the low phase lifted a floating low S1 to 0.14 V at tt, over the ratio bench's held band. The N2 track now lies between them, and S1 stays at 0.06 V.
- The states bench at ss found a high pulse 5% above rhd_div2_1's stated width that left Q mid-rail for 0.57 ns. The characteriser now also bounds the time Q spends mid-rail after a pulse.
- At ss the ratio bench stops in rhd_presc23_1's case up_11_1, reading S1 and S2 30 ps before an MC crossing that falls as S2 starts to rise. The cell is not late; the rows stay open in ``signoff/pending``.
