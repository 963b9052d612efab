Design review table
===================

The plan was reviewed before design work, and a second review added four cases. Each finding is
listed with the case that fails, its severity, the fix, and the test or run that covers it. A finding
whose part is not built yet names the part that will carry its test, and that part stands in
``signoff/pending``.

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
     - R1 of 1.3 kohm gives IC1 = 0.27 mA with Q1 diode-connected through Lf, so low-band S11 is
       -11.0 dB at tt, inside the 1.5 dB margin
     - serious
     - every stage-1 hand model carries IC1 = (VDD - VBE) / R1; R1 comes from the study and the
       sizing (near 730 ohm for a DC match)
     - the equation study's coupled model against a kit-model operating point at tt
       (``tests/test_equations.py::test_coupled_model_against_kit_tt``). The study found that the
       plain relation is off for an Nx = 1 device, whose emitter resistance and knee add about
       40 ohm, so a DC match there needs about 284 ohm at 1.1 mA (``make study``); the LNA ``op``
       bench is not built yet
   * - 2
     - Q2 sized by emitter ratio alone ignores IC2 Re2 = VT ln(n IC1 / IC2) and lands at 2.27 mA
     - serious
     - size n from that relation or make the degeneration RF-only
     - not built yet: LNA sizing report and an ``op`` check
   * - 3
     - the IIP3 budget leaves out Q1, whose VBE is the input voltage
     - serious
     - hand model with Q1, Q2 and the beat and second-harmonic impedances; the bench states its
       tone spacing
     - not built yet: the study's Volterra model against the ``ip3`` bench
   * - 4
     - NF, S21, IIP3 and current do not close with resistive degeneration alone
     - serious
     - joint budget before sizing; inductive degeneration; three recorded attempts before a row is
       called out of reach
     - not built yet: LNA sizing report
   * - 5
     - own extraction of a spiral holds under half of Magic's capacitance
     - serious
     - the spiral's shunt capacitance is written as explicit capacitors, the model's own turned off
     - the two forms are equal in an AC run
       (``tests/test_inductor_model.py::test_shunt_off_with_explicit_elements_equals_full_model``);
       the four spirals of ``signoff/primitives.toml`` pass pex with 1.05 to 1.08 times Magic's
       capacitance of the uncut cell (``tests/test_extract.py::test_half_of_magic_capacitance``
       and the table in the primitive datasheet)
   * - 6
     - NF is referenced to the corner temperature
     - serious
     - source resistor held at 290 K, or a noiseless port with 4kT0R added
     - not built yet: the matched-pad test at 85 C in the LNA benches
   * - 7
     - no bench sees instability of the follower with its base inductor
     - serious
     - locked row of mu of at least 1 from 0.1 to 50 GHz, and a supply-ramp transient
     - not built yet: the LNA ``stability`` and ``startup`` benches
   * - 8
     - LVS does not compare an inductor's turns
     - serious
     - own check of turns and outer diameter inside the IND marker, with a planted wrong-turns case
     - ``make turns-check`` and ``tests/test_turns_check.py``, with the planted fault
       ``tests/faults/inductor_extra_turn.patch`` run by signoff's fault check in
       ``signoff/primitives.toml``. The finding's own numbers do not hold for this PCell: four
       turns of 5 um need d of at least 84.76 um, and the PCell silently enlarges a smaller d, so
       four turns at d = 60 um are drawn as about 2.7 nH and 137 um across. The check measures d
       as well as the turns, so it catches that enlargement too
   * - 9
     - inner operating points probed by device name on the extracted netlist void the run
     - serious
     - signoff benches read ports and labelled nets only; inner points in a ``--schematic`` deck
     - primitive benches (``benches/hbt_vbe.sp``, ``benches/mirror_dc.sp``) read ports only and
       run on the extracted netlists in ``signoff run signoff/primitives.toml``; the LNA ``op``
       bench is not built yet
   * - 10
     - the ``r1_scaled`` factor taken with gm held fixed never crosses -10 dB upward
     - minor
     - factor from the coupled model (about x2.2 or x0.45)
     - the equation study gives the crossings on the kit model and recommends x4.1 at Nx = 1
       (``make study``, report section on the npn13G2 port); the ``r1_scaled`` fault is not built
       yet
   * - 11
     - skin effect fixed at 5 GHz reads Q about 20% high at 10 GHz
     - minor
     - two-branch ladder in the pi model
     - ``tests/test_inductor_model.py::test_skin_ladder_follows_closed_form`` (2, 5 and 10 GHz)
   * - 12
     - a 5 nm grid accepts w = 1.18 um with ng = 4, whose 0.295 um fingers the kit draws without
       contacts
     - minor
     - refuse values off the 5 nm grid and fingers under 0.3 um that are not on 10 nm
     - ``tests/test_params.py`` (``test_finger_under_0u3_off_10nm_is_refused`` and the off-grid
       cases)
   * - 13
     - ``lf_turns_doubled`` at a fixed placement lets the larger spiral's IND marker cut wires
     - minor
     - place each spiral from the bounding box its primitive returns; try each fault on a copy
     - not built yet: the LNA layout and its fault run. The inductor primitive returns its
       bounding box with the keep-out as its area, ready for that placement
   * - 14
     - pending rows for parts without a configuration can never fail and would be stale under a
       signoff key
     - minor
     - list parts not built yet under ``madfeed:`` keys, which signoff leaves to the project
     - ``signoff run signoff/primitives.toml`` accepts ``signoff/pending`` (SIGNOFF PASS with the
       list in place)
   * - 15
     - S11 and S22 meet their negative maxima only by being negative
     - minor
     - confirm with ``signoff sim`` on the first ``sp`` bench whether ``as_printed`` is needed
     - not built yet: the first LNA ``sp`` bench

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
     - a lead-inductance parameter on the inductor subcircuit, filled by ``extract.py`` from the
       drawn leads, with an estimate in the sizing
     - not built yet: ``madfeed:inductor:lead_inductance`` in ``signoff/pending``
   * - 2
     - a wide tone spacing lets the source terminate the beat, so IIP3 can pass at 1 GHz spacing
       and fail for close tones
     - serious
     - two spacings (10 MHz and 100 MHz about 6 GHz); the lowest IIP3 over both and over both IM3
       products is the figure
     - not built yet: ``madfeed:lna:ip3:spacings``
   * - 3
     - the attenuator has no control ports and no complements, so a bench with four ideal gate
       sources passes while a two-pin block would not work
     - serious
     - ports B0 (4 dB), B1 (8 dB), high attenuates, VDD, VSS; complements by kit-device inverters;
       the bench drives B0 and B1 only
     - not built yet: ``madfeed:attenuator:ports``
   * - 4
     - a closed Metal1 ring around a spiral is a shorted turn that takes about a fifth of Q at
       10 GHz, unseen by the model
     - serious
     - an inductor's ring has one gap through Activ and Metal1 and a closed one fails; HBT arrays and
       mirrors keep closed rings
     - ``madfeed/ring_check.py`` asks an inductor's ring for one cut of at least 1 um through Activ
       and Metal1 and fails a closed ring, while HBT arrays and mirrors keep closed rings
       (``tests/test_ring_check.py``, and ``tests/test_inductor.py`` on a kit spiral whose cut is
       filled in). The inductor primitive draws its ring with one 2 um cut
