==========================
muster Design Review Table
==========================

1. Findings of the Plan Review
==============================

The plan was examined once before any design work, and its eleven findings
are recorded in the muster-rows Design Review, section 1. The table below
carries each finding with its failing case, its severity, the fix taken and
the test or run that covers it in this repository. Where that test or run
does not exist yet, the row says so, and the part it waits for is a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The platform power grid widens the rails.
     - The platform draws 0.44 um Metal1 followpins over 0.30 um rails, which
       leaves a wire on track 1 0.12 um from the rail (M1.b needs 0.18 um).
     - serious
     - The block flow gets its own power grid script with followpins of the
       rail width exactly.
     - ``die/pdn.tcl`` draws 0.30 um Metal1 followpins and meets them with a
       Metal3 and Metal4 ring beyond the row ends, so no via stack lands
       inside a row. The routed check of ``signoff run signoff/elff.toml``
       runs the kit DRC deck on the routed core block and finds no
       violation.
   * - 2
     - Inner gates of a stack cannot take a contact at 0.31 um.
     - A 0.30 um poly pad between two gates at 0.31 um lies 0.095 um from the
       next poly (Gat.b needs 0.18 um).
     - serious
     - The template has a third gate pitch of 0.395 um for gates that each
       take their own pad.
     - The derivation is tested in ``tests/test_template.py``
       (``test_gate_pitches``). The placer takes 0.395 um only where both
       pads can sit two tracks apart (``test_stack_of_narrow_gates_takes_the_padded_pitch``)
       and 0.48 um where the fingers leave one track pair
       (``test_stack_of_wide_gates_keeps_pads_side_by_side``). ELFF_NAND2,
       DDFF_ELM_NAND2 and ELFF_MUX2 route with every pitch widened by 20 nm,
       so their stacks sit 0.415 um apart, and all three pass the drc check
       of ``signoff run signoff/elff.toml``.
   * - 3
     - Generated views overwrite the committed ones.
     - A view written in place makes the rebuilt check compare a file with
       itself.
     - serious
     - Every view is built under ``build/``, ``make views`` copies it, and
       ``[[rebuilt]]`` pairs each committed path with its built path.
     - The rebuilt check of ``signoff run``, and the fault
       ``lef_pin_edited``, which lengthens a pin rectangle of the committed
       INV_1 abstract and is caught by rebuilt.
   * - 4
     - The tap distance passed to the flow is doubled.
     - ``tapcell -distance 38.4`` spaces taps 76.8 um apart and starts rows
       38.4 um from a tie, beyond LU.b.
     - moderate
     - The template gives the in-row pitch of 38.4 um and the flow distance
       of 19.2 um separately.
     - The derivation is tested in ``tests/test_template.py``
       (``test_tap_pitch_and_distance`` and a case just past LU.a and LU.b).
       The routed core block is 96 um wide, ``die/tapcell.tcl`` places TAP
       with ``tapcell -distance 19.2``, and the kit DRC deck, LU.a and LU.b
       included, finds no violation in it in the routed check.
   * - 5
     - A stored 1 captured again glitches Q.
     - At CLK rise X1 is still high, so NM3 and the X1 device pull X2 low,
       and at the slow corner Q dipped for 158 ps.
     - serious
     - The X2 pull-down gets a third series device on CLKD.
     - ELFF_NAND2 has MNM5 on CLKD in the X2 pull-down. The bench
       ``elff_nand2`` on the extracted cell, run by ``signoff run``, gives
       a QN excursion of 0.0055 (typ_1p20V_25C) and 0.0046
       (slow_1p08V_125C) of VDD in one cell and a two-cell chain, against
       the row nand2_glitch of 0.10. The bench ``elff_mux2`` gives a Q
       excursion of 0.011 at both corners, alone and in a two-cell chain,
       against mux2_glitch. The ELFF_MUX4 hold loop waits for that cell.
   * - 6
     - The window margin holds only at a sharp CLK edge.
     - The window ratio at the slow corner fell from 1.58 at a 20 ps edge to
       0.98 at 2.5 ns.
     - moderate
     - The window bench runs at the CLK max_transition, which the Liberty
       sets where the ratio reaches 1.5.
     - The benches ``elff_nand2`` and ``elff_mux2`` run with CLK at
       0.35 ns. On the extracted cells the ratio is 1.62 and 1.64
       (typ_1p20V_25C) and 1.71 and 1.72 (slow_1p08V_125C), and
       nand2_window and mux2_window pass. At 0.5 ns the extracted ratios are
       1.51 and 1.55 at typ_1p20V_25C, which leaves too little room, so the
       Liberty sets the CLK max_transition of the three ELFF cells to
       0.35 ns. The liberty and arcs checks of ``signoff run`` pass for them.
   * - 7
     - The X2 retention search cannot fail.
     - At the slow corner and 125 C the X2 leakages balance above the PM2
       trip, so the search would print its own bound as a rate.
     - moderate
     - The bench reports the balance level against the trip, and the hand
       check uses both leakages at that level.
     - The bench ``elff_nand2`` prints the balance level of X2 (1.062 V at
       slow_1p08V_125C) against the MPM2 trip (0.286 V), states that X2
       holds indefinitely, and prints its search bound of 0.5 kHz as a
       bound. ``tests/test_benches.py`` checks the two leakage currents at
       that level against each other (``test_leakages_balance_where_the_bench_says``,
       ``test_balance_off_by_a_factor_of_two_is_caught``) and the retention
       time of a decaying node from C x dV / I
       (``test_retention_time_of_a_decaying_node``).
   * - 8
     - Characterisation does not fit its slot.
     - 5 x 5 constraint tables with eight-step bisections need about 33,000
       transients, 107 minutes on 2 cores.
     - serious
     - Constraints use a 2 x 2 grid with a fixed six-step bisection in one
       ngspice process.
     - The engine finds setup, hold, recovery and removal of ELFF_NAND2,
       DDFF_ELM_NAND2 and ELFF_MUX2 on a 2 x 2 grid with a fixed six-step
       bisection inside one ngspice process, and ``tests/test_sequential.py``
       tests the bisection at the ends of its range. ``.ci/run`` prints the
       stage time. The stage now holds 460 jobs and 1710 bisection trials
       per corner (981 of them for ELFF_MUX2, whose select pin is
       constrained for both stored levels), which took 630 s on 8 workers.
   * - 9
     - The padded die as routed block breaks the budget.
     - A 1.28 mm mock die took 502 s of DRC on 8 cores, and the seal-ring
       fault would repeat it on one core.
     - serious
     - The routed block is the core without pads, and the seal-ring fault is
       a command fault on the own seal-ring check.
     - The routed block of ``signoff/elff.toml`` is the core block of
       ``die/config.mk``, with no pads, and its DRC and LVS in the routed
       check take seconds. Each ``[[fault]]`` of ``signoff/elff.toml`` that
       touches one cell names that cell's item and rebuilds only that cell:
       ``mux2_d0_d1_swap`` fails logic of ELFF_MUX2, ``x2_only_contact``
       lvs of ELFF_NAND2, ``router_drops_net`` lvs of DDFF_ELM_NAND2 and
       ``liberty_clk_q_as_reset`` arcs of ELFF_NAND2. In the faults check
       of ``signoff run signoff/elff.toml`` on the working tree of that
       change, all five faults were caught by their named items in 324 s on
       eight cores. The padded die and the seal-ring fault do not exist yet
       and stand on ``todo:die:pad_ring``, ``todo:die:seal_ring`` and
       ``todo:fault:sealring_gap``.
   * - 10
     - There is no budget for the 2-core machine.
     - The plan's figures give about 70 minutes on 2 cores.
     - serious
     - Budgets are kept in CPU-minutes, and the 2-core figure is measured
       under ``taskset -c 0,1``.
     - The stage wall times that ``.ci/run`` prints, measured on 8 cores and
       under ``taskset -c 0,1``, each run alone on a clean clone with HOME
       empty. With the six cells of the library, faf02b0 took 707 s on 8
       cores (cells and views 55 s, characterisation 290 s, check 293 s)
       and 1804 s under ``taskset -c 0,1`` (cells and views 58 s,
       characterisation 1056 s, check 613 s). Before the window-only
       benches, the turns of the layout search and the shared test
       fixtures, 1f65c62 took 1277 s on 8 cores (cells and views 150 s,
       characterisation 267 s, check 802 s) and 2357 s under
       ``taskset -c 0,1`` (cells and views 190 s, characterisation 1037 s,
       check 1050 s). All four runs fit the specification's 60 minutes.
       The projection of the full cell list does not (section 3, finding 5).
   * - 11
     - Unpaired devices and tight routing.
     - A device without a same-gate partner takes its own column, which
       leaves few spare sites in the ELFF cells.
     - moderate
     - The placer counts unpaired devices as columns, and the area report
       prints the spare sites.
     - The placer gives an unpaired device a column of its own
       (``test_unpaired_device_takes_a_column_of_its_own``). ELFF_NAND2 has
       21 gate columns and is 32 sites wide, against 27 sites for its goal,
       and ELFF_MUX2 has 24 columns and is 38 sites wide, against 32 sites.
       The goals check of ``signoff run`` lists both misses with the
       measured 51.610 um2 and 61.286 um2. ELFF_MUX2 grew to 38 sites when
       every pin took a Metal2 stub for the block router. The area report
       (muster Area and Transistor Count, section 2) prints the spare sites
       of each cell, -5 for ELFF_NAND2 and -6 for ELFF_MUX2.

2. Cases of the Second Review
=============================

A second reading of the plan and the specification gave the four cases
below. Each case is carried as a rule for the part it concerns and stands
on ``signoff/pending`` as a ``miss:review`` row until its bench runs. Case 2
is simulated by the function check (muster Function Check, section 4). The
other three wait for a bench or for a cell that is not built yet.

The muster-rows Design Review, section 3, gives a probe of cases 1 and 2 on
a schematic ELFF_NAND2 in ngspice with the kit's sg13_lv models, at the slow
and typical corners. Extraction, mismatch and the fast corner were not part
of that probe, and cases 3 and 4 were not simulated. The column Probe carries
its results. The muster-rows Architecture, section 6.1, reads the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 26 26

   * - No.
     - Case
     - Probe
     - Rule for the part
     - State
   * - 1
     - A slow falling CLK edge discharges X2 and loses a stored 1, because
       PM0 pulls X1 up while NM3 still conducts and NM5 stays on for four
       inverter delays.
     - Not reproduced on the schematic. The lowest X2 was 1.060 V at the
       slow corner for CLK falls of 0.05 to 1.0 ns, and QN moved by less
       than 1 mV. A pMOS on CLKD in series with PM0 changed X2 by less than
       1 mV and raised the shortest CLK-low pulse from under 0.1 ns to
       about 0.9 ns at the slow corner.
     - The slow-fall bench runs on the extracted cell, with whole cycles and
       both CLK edges at the CLK max_transition. The series pMOS on CLKD is
       added only where that bench shows X2 falling towards the PM2 trip,
       because of the pulse width it costs.
     - Not built yet. Pending as ``miss:review:clk_fall_x2``.
   * - 2
     - With RN held low and the clock running, the evaluation stack still
       discharges X1 at each CLK rise, so the output pulses.
     - Reproduced on X1. X1 fell to 0.56 V at the slow corner and 0.60 V at
       the typical corner at every CLK rise, while QN held. With the NAND
       stage X1 stayed above 1.06 V and CLKB below 12 mV.
     - While RN is asserted, CLKB is held low so that NM2 stays off (for
       example a NAND with RN as the second delay stage). A bench measures
       the peak output disturbance with RN low over several CLK rises with F
       true.
     - The second delay stage of ELFF_NAND2 and ELFF_MUX2 is a NAND with RN.
       The function check (``make function``) holds RN low with CLK running
       through every data vector, four cycles of ELFF_NAND2 and eight of
       ELFF_MUX2 with F true in the first, on the klayout-pex extraction.
       QN stayed between 1.198 and 1.200 V at typ_1p20V_25C and between
       1.078 and 1.080 V at slow_1p08V_125C, and Q between -0.002 and
       0.001 V at both corners, against a bound of 10% of VDD. The row
       ``miss:review:reset_clock_running`` is dropped.
   * - 3
     - DOMINO_AND2 modelled as A&B&CLK is a static three-input AND to the
       mapper, which can place it in ordinary logic, while the cell holds Y
       until CLK falls.
     - Not simulated.
     - DOMINO_AND2 is dont_use in every Liberty, its model holds Y until CLK
       falls, and A and B get setup to CLK rise and hold to CLK fall.
     - Not built yet. Pending as ``miss:review:domino_static_and``.
   * - 4
     - The die's capture chain samples DOMINO_AND2 on the same CLK rise at
       which Y starts to rise, so it reads 0 for a working cell.
     - Not simulated.
     - The DOMINO_AND2 under test takes its own clock input, held high
       across the capture edge of the chain, and the array readout is
       simulated with A = B = 1 expecting 1.
     - Not built yet. Pending as ``miss:review:domino_capture``.

3. Findings of the Third Review
===============================

The third review is recorded in the muster-rows Design Review, section 4. It
read the plan's characterisation, power and budget sections beside a
transistor-level comparison of the ELFF cells with the kit pairs. The table
below carries its five findings with the test or run that covers each here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 24 24

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The kit pair's Liberty delays were read with the setup sign swapped
       and an ideal clock.
     - OpenSTA's "library setup time" line was read as the setup, so the
       kit pair's data to output came out as 0.09 and 0.20 ns against 0.39
       to 0.46 ns in ngspice, and the ELFF looked four to eight times slower
       instead of 0.85 to 1.53 times.
     - The delay and power report (``muster/reports/ppa.py``, muster Delay
       and Power against the Kit Pairs) reads slacks, not report lines,
       from OpenSTA with a propagated clock and a 0.1 ns transition on every
       input, and takes data to output as the arrival that setup allows
       plus CLK to output. Its definitions are stated in its section 1.
     - ``tests/test_ppa.py`` runs the characterisation's setup and hold
       searches and the clock-only energy on the extracted ELFF_MUX2 and on
       the extracted sg13g2_mux2_1 driving sg13g2_dfrbp_1 at typ_1p20V_25C.
       Nine of the twelve delay and hold figures agree within 10% and the
       clock-only energy ratio with data 0 within 20%. The four others stand
       on ``miss:ppa`` rows with both figures. The kit pair's CLK to Q rise
       in the report, 252.6 ps, is also worked out by hand from the kit
       table, which an ideal clock would read near 0.21 ns.
   * - 2
     - The energy method was never shown on a complete power view.
     - OpenSTA gave 18.4 uW for the two kit pairs at 100 MHz and activity
       0.5, while ngspice with only the data pin toggling gave 9.3 uW. The
       Liberty of the ELFF cells carried internal power only on the output,
       so the clock energy of an ELFF, the largest part of its power, was
       left out.
     - Every clocked cell carries CLK groups in each stored value and data
       state, data and RN groups at both CLK levels, and leakage in each
       stored value at both CLK levels (muster Characterisation, section
       5). A fixed random sequence of 64 cycles at 100 MHz runs on each
       extracted cell and on the kit pairs in ngspice, and OpenSTA reports
       the power of the same sequence from a VCD, with the kit pairs as the
       control.
     - ``tests/test_energy.py`` requires agreement within 20% at both
       corners. The ELFF cells and DDFF_ELM_NAND2 agree within 5% to 16%.
       The planted fault ``liberty_drops_clock_power`` on a copy of the
       Liberty writer fails the comparison for ELFF_MUX2. The control does
       not agree. OpenSTA adds the kit's internal power groups without a
       when condition to its state groups, which about doubles the kit
       pair's CLK energy, and the control therefore reads a copy of the
       kit's Liberty without those groups. With data toggling it still
       reports 66% to 75% more than ngspice, and each control stands on a
       ``miss:energy`` row with its figures.
   * - 3
     - The slow Liberty allows a CLK-high pulse that loses a 0.
     - ELFF_MUX2's min_pulse_width at slow_1p08V_125C was 1.0 ns, found at
       18.6 ps edges. With 0.35 ns edges a 0 was not captured at 1.0 or
       1.1 ns, and was at 1.2 ns.
     - Pulse widths are found with the pin's edges at 0.0186 ns and at its
       max_transition, and the Liberty holds each as a table over the two
       slews. A pulse shorter than its ramp is drawn as a triangle.
     - The CLK-high width of ELFF_MUX2 at slow_1p08V_125C and 0.35 ns is
       now 1.242 ns. Each ELFF bench has a cell that stores a 0 after a 1
       with the slow Liberty's CLK-high width at 0.35 ns, and
       ``tests/test_benches.py`` checks that the bench's width is the
       Liberty's and that the 0 is captured on the extracted cell at both
       corners. In a trial at slow_1p08V_125C, pulses of 0.95 and 1.05 ns
       lost the 0 in both cells.
   * - 4
     - A cheaper characterisation was judged only by the arcs check.
     - A 20 ps largest step kept delays within 0.2% but moved a 1 fF slew by
       26% and flipped the sign of a current read for the leakage
       correction, while the arcs check compares few points and accepts
       energy within a wide factor.
     - The default method (muster Characterisation, section 9.1) takes a
       30 ps step in the searches, 10 or 20 ps in the arc runs by load, one
       arc run per load with a phase fitted to it, and the held state's
       operating-point leakage for the arc energies. ``make compare`` runs
       it beside the reference method on the same netlists in one run, and
       ``muster/char/compare.py`` compares every Liberty entry with the
       plan's tolerances.
     - The comparison run of this change, in the muster Characterisation
       Method Comparison. Of 1307 entries at each corner, every delay and
       slew agrees within 0.72 of its tolerance, every constraint within one
       bisection step, and capacitance and leakage exactly. The 28 entries
       past tolerance are arc energies at 0.3 pF, where the reference's
       phase ended before the output settled and gave ELFF_MUX2 a negative
       CLK-to-Q rise energy at slow_1p08V_125C. ``tests/test_method.py``
       now requires positive CLK and RN arc energies in the built Liberty.
       The default took 1668 s of ngspice CPU time against 5266 s, a share
       of 0.317.
   * - 5
     - The budgets cannot land the whole library in 60 minutes on 2 cores.
     - The characterisation alone took 2430 s under ``taskset -c 0,1`` for
       six cells, a cut to a third still leaves about 70 minutes for the
       full list, and the 30 mismatch samples of the 15-instance
       ``elff_mux2`` bench were most of ``signoff run``.
     - The mismatch rows read ``benches/elff_mux2_window.sp`` and
       ``benches/elff_nand2_window.sp``, the window cells of each cell's
       bench alone, and ``benches/elff_mux2_chain.sp``, its two chained
       cells alone, each stopped once its figure is read. The full benches
       run only the cycles that their figures read (five and six CLK
       cycles against eight). The maze router keeps each search's
       congestion counts and step costs, and the placements of one width
       take their negotiation rounds in turns. The unit tests draw each
       cell once in the test session and run their modules side by side.
     - ``.ci/run`` on clean clones. Before, 1f65c62 took 1277 s on 8
       cores (cells and views 150 s, characterisation 267 s, unit tests
       411 s, ``signoff run`` 387 s with faults 306 s) and 2357 s under
       ``taskset -c 0,1`` (cells and views 190 s, characterisation 1037 s,
       unit tests 483 s, ``signoff run`` 563 s with faults 306 s).
       After, faf02b0 took 707 s on 8 cores (cells and views 55 s,
       characterisation 290 s, unit tests 102 s, ``signoff run`` 188 s with
       faults 90 s) and 1804 s under ``taskset -c 0,1`` (cells and views
       58 s, characterisation 1056 s with the block flow beside it, unit
       tests 250 s, ``signoff run`` 359 s with faults 99 s), of which the
       characterisation is 1056 s and every other stage together 748 s.
       The runs of 1f65c62 had no mismatch bench, so their spec check ran
       no sample, while those of faf02b0 ran all 90. The projection of the
       full list (muster Characterisation, section 9.4) ends at 123 minutes
       against 50, with the characterisation of ELFF_MUX4 first. ``tests/test_benches.py`` shows each short bench's
       nominal figure equal to the full bench's at both corners, within
       0.08% for the window ratios and 0.04 ps for the chain hold margin.

4. Findings of the Fourth Review
================================

The fourth review is recorded in the muster-rows Design Review, section 5.
It read the plan's sizing section, with its measurement of the window
generator and a multi-bit register that shares one generator. Each finding
is covered as the table below states.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 24 24

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A shared generator lengthens the window, and a window ratio alone
       rewards it.
     - Four NM2 gates and about 45 um of row wire put about 24 fF on CLKB
       against about 11 fF in the cell, so CLKB falls 150 to 180 ps later,
       the chain hold margin of 75 ps at typ_1p20V_25C falls below zero
       while the window ratio rises, and CLKD's larger load delays the
       write of a 0.
     - The shared-generator study sizes the CLKB driver C2 and the CLKD
       driver C3 for two and four bits and 17.76 um of Metal2 per further
       bit, with every other device at the drawn ELFF_MUX2 sizing, and
       reports the window ratio of the nearest and the farthest bit, the
       chain hold margin inside the register, both CLK-to-Q edges and the
       shortest CLK-high and CLK-low pulses at slow_1p08V_125C with CLK at
       0.35 ns.
     - The run of ``python -m muster.study.shared`` on a clean clone of
       abf9d40 (the muster ELFF cell document, section 8.7). No width of C2 up to five times brings the CLKB fall back,
       because a wider C2 loads CLKN. As sized, the chain hold margin is
       -27.3 ps (two bits) and -160.0 ps (four bits) at typ_1p20V_25C and
       -49.4 ps and -269.4 ps at slow_1p08V_125C, the window ratio 1.88 and
       2.39 at typ_1p20V_25C, and the write of a 0 150 ps and 317 ps later
       than the cell's. The register is not taken further.
   * - 2
     - Sharing does not simply divide the generator's energy.
     - The CLKB and CLKD row wires (about 9 fF each) and three more NM2 and
       NM5 gate pairs switch in every cycle, about 36 fJ more, so each of
       four bits pays about 20 fJ instead of 10.5.
     - The energy per bit is the whole register's supply charge over two
       CLK-only cycles divided by the bits, so it counts the wires, every
       bit's gate load and the resized drivers. The wire's share is
       checked against C VDD^2 on the four-bit register run again without
       its wire.
     - The same run of ``python -m muster.study.shared``. Per bit the
       clock-only energy is 20.6, 19.1 and 18.0 fJ with data 0 and 67.0,
       65.9 and 65.1 fJ with data 1 for one, two and four bits. The CLKB
       and CLKD wires of four bits take 26.9 fJ per cycle against 26.0 fJ
       from C VDD^2, and without its wire the four-bit register takes
       11.3 fJ per bit with data 0.
   * - 3
     - The generator is not most of the clock-only energy with F true.
     - ELFF_MUX2 with data 1 draws 106.6 fJ on the extraction, of which the
       generator is about 42 fJ.
     - The sizing study measures the generator, the X1 and X1B discharge and
       precharge and the rest of the cell on supplies of their own, for F
       false and F true.
     - The run of ``python -m muster.study.sizing`` on fc00d68, on the
       schematic and with ``--extracted build/extracted`` (the muster ELFF
       cell document, sections 8.3 and 8.4). On the extracted ELFF_MUX2 of
       fc00d68 the generator takes 31.1 fJ and X1 and X1B 53.0 fJ of 84.0 fJ
       with F true.
   * - 5
     - The hand check of the generator's energy would read capacitance from
       a netlist that holds only the wires.
     - ``signoff extract`` writes wiring capacitors only, so a sum over the
       netlist gives 7 to 14 fJ against 42 fJ.
     - The hand sum adds gate and junction capacitance from the device
       geometry and the unit capacitances of the kit's model card to the
       extracted wiring, and leaves out CLKI's input gate.
     - ``tests/test_study.py`` in the unit tests. The hand sum lies 6% and
       11% above the run on the cells of fc00d68 and 17% to 18% above it on
       the cells of 0abc29c (the muster ELFF cell document, section 8.6).
   * - 4
     - The hold tail under mismatch is never sampled.
     - Narrower stages raise threshold mismatch about 1.4 times, the chain
       hold margin of 75 ps nominal at typ_1p20V_25C spreads by about 25 ps
       between two cells, and the die's 63 chain pairs reach about 3 sigma,
       while only the window ratio was sampled.
     - The locked row ``mux2_chain_hold_mismatch`` reads
       ``chain_hold_margin_ps`` from ``benches/elff_mux2_chain.sp``, the two
       chained cells of the ``elff_mux2`` bench alone, in 30 mismatch
       samples with a minimum of 0 ps.
     - The spec check of ``signoff run signoff/elff.toml`` in the CI runs
       of faf02b0. The 30 samples at typ_1p20V_25C lie between 53.5 and
       108.8 ps, with a mean of 75.3 ps and a standard deviation of 13.5 ps,
       so the mean less three deviations is 34.9 ps. signoff samples
       mismatch at the typical corner only, so the slow corner's tail is
       not sampled. The bench's nominal figure is 74.55 ps at
       typ_1p20V_25C and 151.20 ps at slow_1p08V_125C, against 74.56 and
       151.20 ps from the full bench (``tests/test_benches.py``).

5. Findings of the Sixth Review
===============================

The sixth review is recorded in the muster-rows Design Review, section 7. It
read the plan's exact placer and maze router beside the cost table and the
pending list of main e865618. Findings 1 and 2 belong to the exact placer
and the router and are covered as the table below states. Findings 3 to 5
wait for ELFF_MUX4, DOMINO_AND2 and the next change of a device size, and
have no row here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 24 24

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 1
     - An exact placer that minimises width and density alone stretches the
       dynamic nets.
     - A 38-site ELFF_MUX2 order with long dynamic nets put 4.8 fF on X1
       and 7.5 fF on X1B and fell to a window ratio of 1.34 against 1.5,
       and with density in one objective the proven bound is not a bound
       on width.
     - The spans of X1, X1B and X2 are hard constraints, no longer than in
       the cells drawn on main e865618. The solve has two stages, the width
       alone with its proven bound, then density and spans at that width.
     - ``tests/test_layout.py`` holds the dynamic spans of the drawn
       ELFF_NAND2 and ELFF_MUX2 to those of the order search and to the
       limits, and ``tests/test_exact.py`` fails a span limit 1 nm short
       of the hand placement. The window rows nand2_window and mux2_window
       of ``signoff run signoff/elff.toml`` were run on the new layouts,
       with the figures in the muster ELFF cell document, section 5.
   * - 2
     - Metal2 verticals already exist, so adding them changes nothing.
     - The maze router runs Metal2 on tracks 1 to 7 with verticals at the
       inner site centres, and the 35-site ELFF_MUX2 order still does not
       route.
     - The shared nodes of the last round were counted on that order and
       on the exact placer's placements that did not route. The near
       misses held two Via1 pads on neighbouring site centres of one
       Metal2 track, so the router gained the upright Via1 pad and Metal1
       area growth across a track. DDFF_ELM_NAND2 went from 24 to 23
       sites, and ELFF_MUX2 stays at 37.
     - The counts in the muster ELFF cell document, section 5, and the
       unit tests of the upright pad in ``tests/test_layout.py``. The
       35-site order still fails, so its test is the listed miss
       ``miss:draw:mux2_order_35`` with the router's error.

6. Findings of the Fifth Review
===============================

The fifth review is recorded in the muster-rows Design Review, section 6. It
read the plan's characterisation section, which gained constraint tables that
reach each pin's max_transition. Finding 5 is covered as the table below
states. Findings 1, 3 and 4 wait for the side-state screen, the kit cells'
own characterisation and ELFF_MUX4. Finding 2 is met by the sweeps of the
muster Characterisation document, section 4, which centre the bracket of
each later point on the points before it, and has no row of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 24 24

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 5
     - A middle data point alone leaves the 18% hold reading.
     - Tables ending at 0.35 ns left 78 of 176 slow edges wrong.
     - Five data points to 2.5 ns, and CLK keeps two.
     - ``tests/test_readback.py``, and ``make between`` with its misses on
       ``miss:liberty:constraint_between``.
