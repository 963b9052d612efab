Design review table
===================

The plan was reviewed before design work, and a second review added four cases. A review of the
changed plan added findings 16 to 23 and corrected the buffer, a review of the buffer choice added
findings 24 to 27, and a review of the documents added finding 28. Each finding is listed with the
case that fails, its severity, the fix, and the test or run that covers it. A finding whose part is
not built yet names the part that will carry its test, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - R1 of 1.3 kohm gives IC1 = 0.27 mA with Q1 diode-connected through Lf, and a low-band S11
       of -11.0 dB at tt, inside the 1.5 dB margin
     - serious
     - Every stage-1 hand model carries IC1 = (VDD - VBE) / R1, and R1 is taken from the study and
       the sizing.
     - ``tests/test_equations.py::test_coupled_model_against_kit_tt`` compares the coupled model of
       the equation study with a kit operating point at tt. In the LNA, RE1 is in the loop, and
       ``tests/test_lna_benches.py::test_q1_current_against_its_bias_relation`` holds
       IC1 = (VDD - VBE1) / (R1 + RE1) to the ``op_inner`` bench at tt, with R1 doubled moving it by
       more than 40%. The figures are in the LNA sizing note (Supply current).
   * - 2
     - Q2 sized by emitter ratio alone ignores IC2 Re2 = VT ln(n IC1 / IC2) and lands at 2.27 mA
     - serious
     - Size n from that relation or make the degeneration RF-only.
     - ``tests/test_lna_benches.py::test_q2_current_against_its_bias_relation`` holds IC2 of the
       ``op_inner`` bench at tt to the relation with RE2 and REB2, solved by hand, and shows the hand
       value move with n. The sizing sets IC2 from that relation, and the current split per corner
       is in the LNA sizing note (Supply current).
   * - 3
     - the IIP3 budget leaves out Q1, whose VBE is the input voltage
     - serious
     - A hand model with Q1, Q2 and the beat and second-harmonic impedances, and a bench that states
       its tone spacing.
     - ``study/lna/ip3_model.py`` (Volterra series of Q1, Q2, the buffer and the bias devices with
       the impedances at the beat, the fundamental and the second harmonic) agrees with
       ``signoff sim signoff/lna.toml ip3 --schematic`` within 0.2 dB at both spacings, both products
       and three corners, and ``tests/test_lna_ip3_model.py`` holds it to closed forms (LNA sizing
       note, IIP3).
   * - 4
     - NF, S21, IIP3 and current do not close with resistive degeneration alone
     - serious
     - A joint budget before sizing, inductive degeneration, and three recorded attempts before a
       row is called out of reach.
     - The LNA sizing note gives the joint budget, the trade over the levers (inductive degeneration
       of Q2 among them) from ``make trade``, and more than three recorded attempts. NF stays unmet,
       and its row stays in ``signoff/pending`` with its best figure.
   * - 5
     - our extracted netlist of a spiral holds under half of Magic's capacitance
     - serious
     - The shunt capacitance of the spiral is written as explicit capacitors, and the shunt
       capacitors of the model are turned off.
     - ``tests/test_inductor_model.py::test_shunt_off_with_explicit_elements_equals_full_model``
       shows the two forms equal in an AC run. The four spirals of ``signoff/primitives.toml`` pass
       pex in ``signoff run signoff/primitives.toml``, and
       ``tests/test_extract.py::test_half_of_magic_capacitance`` checks that the netlist of a 0.5 nH
       spiral holds at least half of Magic's capacitance. The ratio of each spiral is given in the
       Primitive datasheet (Inductor).
   * - 6
     - NF is referenced to the corner temperature
     - serious
     - The source resistor is held at 290 K, or a noiseless port is used with 4kT0R added.
     - The ``noise`` bench uses a noiseless 50 ohm source and load and adds 4 k T0 R at 290 K.
       ``tests/test_lna_benches.py::test_pad_nf_refers_the_source_to_290_kelvin`` holds a matched
       3 dB pad at 85 C and at -40 C to 1 + (L - 1) T / T0, and
       ``test_lna_nf_matches_sp_noise_at_290_kelvin`` holds the LNA's noise figure to that of
       ngspice's ``sp`` noise at 290 K. Whether a resistor's ``temp=`` or ``dtemp=`` would hold its
       noise at 290 K was not tested. The bench needs neither, because its two 50 ohm resistors are
       noiseless (``noisy=0``).
   * - 7
     - no bench sees instability of the follower with its base inductor
     - serious
     - The locked ``stability`` row of mu, and a supply-ramp transient.
     - The ``stability`` bench prints mu from 0.1 to 50 GHz and kicks the buffer's base and Q1's
       collector with both ports terminated. Project rows hold the ringing left 10 periods after each
       kick against its first 4 periods, at the frequency that a fit of damped modes finds in the
       response.
       ``tests/test_lna_stability.py`` holds mu of a pad and of a negative-resistance two-port to
       hand values. At tt and fast_cold the kick flags ``tests/cases/lna/follower_unstable.spice``
       and its mu falls below 1. That case is a follower with an ideal 1.8 nH base inductor and no
       base stopper or snubber, and its NMOS sink is doubled to 260 um. ``follower_stable.spice``,
       the same circuit with the snubber, passes the kick and mu rows at all three corners.
       ``follower_unstable_padded.spice`` puts a 20 dB pad at each port of the unstable follower.
       Its mu stays above 1 while the kick still flags it, which shows an oscillation inside the
       block caught that mu alone misses. The ``startup`` bench ramps the supply and is item 20.
   * - 8
     - LVS does not compare an inductor's turns
     - serious
     - Our check of the turns and outer diameter inside the IND marker, with a planted wrong-turns
       case.
     - ``make turns-check`` (``madfeed.checks.turns``) and ``tests/test_turns_check.py``, with the
       planted fault ``tests/faults/inductor_extra_turn.patch`` run by the fault check of
       ``signoff run signoff/primitives.toml``. The numbers of the finding do not hold for this
       PCell, which enlarges a small d (Primitive datasheet, Inductor). The check measures d as well
       as the turns (``tests/test_turns_check.py::test_wrong_diameter_fails``) and catches that
       enlargement too.
   * - 9
     - inner operating points probed by device name on the extracted netlist void the run
     - serious
     - signoff benches read ports and labelled nets only, and inner points go in a ``--schematic``
       deck.
     - The benches in ``benches/primitives/`` read ports only and run on the extracted netlists in
       ``signoff run signoff/primitives.toml``. The LNA ``op`` bench reads the VDD source and, for
       ``i_mirror_ua``, Q3 by device name. Since the LNA sizing, Q3 is two npn13G2 of 6 emitters
       inside the buffer sub-block, and signoff keeps the name for probes only of an npn13G2 drawn
       as one device. No run shows that this probe survives extraction, and the item stays open for
       the LNA layout (``madfeed:lna:op_mirror_probe`` in ``signoff/pending``). The other inner
       operating points are in the ``op_inner`` bench, which no row reads and which is run with
       ``signoff sim signoff/lna.toml op_inner --schematic``.
   * - 10
     - the ``r1_scaled`` factor taken with gm held fixed never crosses -10 dB upward
     - minor
     - A factor from the coupled model (about x2.2 or x0.45).
     - The equation study gives the crossings on the kit model and recommends a factor
       (``make study``, Equation study of the input stage, Recommended r1_scaled factor). The
       ``r1_scaled`` fault is not built yet.
   * - 11
     - skin effect fixed at 5 GHz reads Q about 20% high at 10 GHz
     - minor
     - A two-branch ladder in the pi model.
     - ``tests/test_inductor_model.py::test_skin_ladder_follows_closed_form`` at 2, 5 and 10 GHz,
       against the plate formula that replaced the first closed form (Primitive datasheet, Inductor
       model), with ``test_ladder_is_near_one_where_the_skin_is_deeper_than_the_metal`` and
       ``test_ladder_adds_no_more_than_the_internal_inductance`` for the low band.
   * - 12
     - a 5 nm grid accepts w = 1.18 um with ng = 4, whose 0.295 um fingers the kit draws without
       contacts
     - minor
     - Refuse values off the 5 nm grid and fingers under 0.3 um that are not on 10 nm.
     - ``tests/test_params.py::test_finger_under_0u3_off_10nm_is_refused`` and the off-grid cases of
       ``tests/test_params.py``.
   * - 13
     - ``lf_turns_doubled`` at a fixed placement lets the larger spiral's IND marker cut wires
     - minor
     - Place each spiral from the bounding box its primitive returns, and try each fault on a copy.
     - Not built yet (the LNA layout and its fault run). The inductor primitive already returns its
       bounding box, keep-out included, as its area.
   * - 14
     - pending rows for parts without a configuration can never fail and would be stale under a
       signoff key
     - minor
     - List parts not built yet under ``madfeed:`` keys, which signoff leaves to the project.
     - ``signoff run signoff/primitives.toml`` ends in SIGNOFF PASS with ``signoff/pending`` in
       place.
   * - 15
     - S11 and S22 meet their negative maxima only by being negative
     - minor
     - Confirm with ``signoff sim`` on the first ``sp`` bench whether ``as_printed`` is needed.
     - The ``sp`` bench lists no ``as_printed``, and the run of the LNA datasheet draft (Figures on
       the schematic) judges both S11 rows as met against their negative maxima. The bench therefore
       needs none.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - about 0.12 nH of route in series with 0.2 nH matching inductors is seen by no model, and can
       move S11 by about 2 dB
     - serious
     - A lead-inductance parameter on the inductor subcircuit, filled by ``madfeed/extract.py`` from
       the drawn leads, with an estimate in the sizing.
     - Built are the model's ``lroute`` parameter, its reading from the drawn route by the
       extraction, with the return through a ground plane below it, and the planned route that the
       LNA schematic carries on each spiral. The tests are
       ``tests/test_extract.py::test_route_inductance_is_the_sum_of_the_drawn_route``,
       ``test_route_over_a_ground_plane_returns_through_it`` and
       ``test_schematic_and_extraction_carry_the_same_route``, and the planned values and the
       trade's route variants are in the LNA sizing note (Route inductance). Because no LNA layout
       exists, the comparison of the schematic's planned route with the extracted route of the block
       is open (``madfeed:lna:route_inductance`` in ``signoff/pending``).
   * - 2
     - with a wide tone spacing the source terminates the beat, and IIP3 can pass at 1 GHz spacing
       and fail for close tones
     - serious
     - Two spacings (10 MHz and 100 MHz about 6 GHz), with the lowest IIP3 over both spacings and
       both IM3 products as the figure.
     - The ``ip3`` bench (``benches/lna/ip3.py``) prints the lowest IIP3 over both spacings and both
       products, with the slopes it saw. ``tests/test_lna_ip3.py`` holds it to the closed form of a
       cubic, with the worst value put on each spacing and product in turn.
   * - 3
     - the attenuator has no control ports and no complements, and a bench with four ideal gate
       sources passes while a two-pin block would not work
     - serious
     - Ports B0 (4 dB), B1 (8 dB), VDD and VSS, with high attenuating. The complements are made by
       kit-device inverters, and the bench drives B0 and B1 only.
     - Not built yet (``madfeed:attenuator:ports`` in ``signoff/pending``).
   * - 4
     - a closed Metal1 ring around a spiral is a shorted turn that takes about a fifth of Q at
       10 GHz, unseen by the model
     - serious
     - The ring of an inductor has one gap through Activ and Metal1, and a closed one fails. HBT
       arrays and mirrors keep closed rings.
     - ``make ring-check`` (``madfeed.checks.ring``) asks the ring of an inductor for one cut of at
       least 1 um through Activ and Metal1 and fails a closed ring (``tests/test_ring_check.py``,
       and ``tests/test_inductor.py::test_closed_ring_is_a_shorted_turn`` on a kit spiral whose cut
       is filled in). The inductor primitive draws its ring with one cut (Primitive datasheet,
       Inductor).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - an inductive follower sink of 12.5 nH cannot be built and sets the supply current by its DC
       resistance
     - serious
     - The follower's current is set by an NMOS sink, its base bias leaves that sink headroom, and
       every spiral in sizing is the project's model.
     - ``designs/lna.toml`` sinks the follower by an NMOS mirror, whose headroom at each corner is
       given in the LNA datasheet draft (Bias point, from ``signoff sim signoff/lna.toml op_inner
       --schematic``). Every spiral of ``xschem/lna/lna.sch`` is the project's ``inductor`` model
       (LNA sizing note).
   * - 17
     - the spiral keep-outs alone fill the 0.16 mm2 area row
     - serious
     - An area budget spiral by spiral before a lever is chosen.
     - ``study/lna/area.py`` tables every spiral from the model with its keep-out, and the LNA sizing
       note (Core area and spirals) gives the budget before any spiral lever, with its total at the
       kept sizing. ``tests/test_lna_study_tools.py`` holds each keep-out to the square of the outer
       diameter plus 60 um.
   * - 18
     - Lf as a trace is a short in LVS, its turns fault can open the loop, and the schematic simulates
       the route 0.1 nH short
     - serious
     - Lf is a one-turn inductor2, the pins lie on one layer for every turn count, the route is
       modelled with its mesh return, and the schematic carries the route's value.
     - Lf is a one-turn spiral in ``designs/lna.toml`` whose line carries ``lroute``, and the
       extracted netlist fills the same parameter (second review case 1).
       ``tests/test_inductor.py::test_pins_on_one_layer_for_every_turn_count`` holds the pins on
       TopMetal2 over one to three turns. The route values of the sizing are estimates until the
       layout plans the routes.
   * - 19
     - inductive degeneration gives up the beat-frequency term of the IM3 cancellation
     - serious
     - An Re bypassed at RF keeps the beat term, and the hand model evaluates Z at the beat, the
       fundamental and the second harmonic.
     - The trade's ``re2_bypass`` (RE2 bypassed by about 5 pF) and ``le2`` variants, and the IIP3
       model's beat and second-harmonic terms, in the LNA sizing note (IIP3, Trade).
   * - 20
     - a self-biased PTAT loop also solves at zero current
     - serious
     - A start-up branch with no zero-current solution, a supply sweep from 0 V, fast and slow ramps
       and an operating point from near zero, at every corner.
     - The sizing biases Q2 and the follower's mirror from resistors to VDD, which have no
       zero-current state. The ``startup`` bench sweeps the supply from 0 V, ramps it in 1 ns and in
       1 us, and releases the bias nets from 0 V, at every corner, and project rows hold the settled
       supply and Q2 currents within 1% of the operating point. ``tests/test_lna_stability.py``
       shows the held run flag a self-biased loop without its start-up branch
       (``tests/cases/lna/startup_dead.spice``) and pass it with one, and that the held run starts
       within 10 mV of 0 V. The supply sweep and both ramps start that loop even without its
       branch, because its subthreshold current gives it a loop gain near 4. Only the held run
       flags it, and the three other cases stay in the test as listed misses.
   * - 21
     - no primitive draws a PMOS
     - minor
     - NMOS inverters with rppd loads, or a PMOS extension of the mirror primitive.
     - Not built yet (the attenuator).
   * - 22
     - the kit-deck DRC module looked like a wrapper
     - minor
     - It runs only on the lone guard ring of the ``tool:`` row, and nothing else calls it in place of
       signoff.
     - ``madfeed/checks/drc.py`` is called by ``tests/test_guard_ring.py`` only
       (``madfeed:primitives:lvs:ring_20x10`` in ``signoff/pending``).
   * - 23
     - the thickness correction would count the feeds twice
     - minor
     - Derive the correction from turns-alone sums and add the feeds once.
     - The thickness term is derived from the rectangle's geometric mean distance over the turns alone
       and the feeds are a separate term (Primitive datasheet, Inductor model), held by
       ``tests/test_inductor_model.py::test_thickness_term_by_hand`` and
       ``test_feeds_against_a_filament_sum``.

Review of the buffer choice
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - buffer
     - the plan's emitter follower was no port of the paper's common-emitter buffer
     - correction
     - Both buffers stay open as attempts, and the sizing chooses by the figures, measuring stability,
       IIP3 and S22 again for the one it keeps.
     - ``make trade`` runs the follower and the common-emitter buffer (``buffer = "common_emitter"``
       with Lg, L3 and R3) through the same benches at three corners. The follower is kept for its
       figures, and the kept point's mu, IIP3 and S22 come from ``signoff run -j 2
       signoff/lna.toml`` (LNA sizing note, The buffer).
   * - 24
     - a mirror on the common-emitter buffer's emitter is the follower's sink again
     - serious
     - Q3's emitter grounded, a DC block from Q2's collector to Lg, IC3 from a mirror-fed HBT
       reference diode through an rppd to Q3's base, and that resistor's beat impedance in the IIP3
       model.
     - The trade's ``common_emitter_grounded_reference`` variant draws it so (CC3 from Q2's collector
       to Lg, RBQ3 from the reference diode QR3 to Q3's base, no emitter resistors), except that QR3 is
       fed by RR3 from VDD rather than by a mirror. ``study/lna/ip3_model.py --netlist --sizing``
       on its netlist sees 1.4 kohm at Q3's base at 10 MHz, and its IIP3 against that of the
       ``ip3`` bench is in the LNA sizing note (The buffer) with the variant's figures.
       ``common_emitter_grounded``, which drops only RE3, shows by its supply current at fast_cold
       (same section) why the diode's emitter resistor must go with it.
   * - 25
     - the area figures for spiral levers were low
     - serious
     - Every spiral tabled from the model, and at most one spiral lever with the common-emitter
       buffer.
     - ``study/lna/area.py`` tables each spiral of a sizing from the model, and the trade records the
       area of every variant (``make trade``). The LNA sizing note gives the area with the follower
       and what the common-emitter buffer's L3 and a Q2 degeneration spiral add (Core area and
       spirals, The buffer).
   * - 26
     - L3 alone gives no output match
     - minor
     - R3 and S22 on the trade plot.
     - The trade plot prints S22 beside every point, and the ``common_emitter_r3_down``, ``_r3_up``,
       ``_no_r3`` and ``_series_r3`` variants move R3. The S22 and S21 they reach are in the LNA
       sizing note (Stretch rows).
   * - 27
     - the out-of-reach path never reached a release
     - serious
     - The sizing note's three one-line records go onto the locked row, the project copies the lock
       again, and the row stays pending and is named in the release notes.
     - The locked NF row carries a one-line record of each of the six attempts of the LNA sizing note
       (NF out of reach), the project's copy of the limits file equals the lock (``signoff run --only
       lock``), and the NF row stays in ``signoff/pending`` with its best figure.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - the figures assume an ideal supply and three corners
     - serious
     - State the supply and ground the figures need, and list the crossings that fail.
     - LNA datasheet draft (Ports, Figures on the schematic) and the crossings row of
       ``signoff/pending``.
