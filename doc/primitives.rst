Primitive datasheet
===================

Every primitive draws its devices with the kit's SG13_dev PCells and adds the wiring, substrate ties
and pins. The subcircuit is written from the same parameters as the layout, never read back
from it. Pins are rectangles on the pin purpose of their metal with a text of the net, centred on a
routing track of their layer (Metal1, Metal3 and Metal5 every 0.42 um in y, Metal2 and Metal4 every
0.48 um in x). The area is the bounding box, ring included.

HBT array (``hbt_array``)
-------------------------

``devices`` npn13G2 PCells of ``nx`` emitters each stand in a row. The PCell draws a substrate ring
without contacts around each device, and the array adds contacts and Metal1 to it. Neighbours share
one wall of that ring, and each device sits in a closed, contacted ring. Collectors go up on Metal2
to one bus, bases go down on Metal2 to a bus (or to pins ``B1``, ``B2`` and so on when
``join_bases`` is false), and emitters go up to Metal4 and down past the base bus to the emitter bus.
``guard = true`` adds an outer guard ring tied to the device ring.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``nx``
     - 1 to 10
     - emitters per device (the kit's model scales only with ``Nx``)
   * - ``le``
     - 0.9 um
     - emitter length (the kit's model and LVS take 0.9 um only)
   * - ``devices``
     - 1 to 16
     - devices in the row
   * - ``join_bases``
     - true, false
     - one base pin or one per device
   * - ``guard``
     - true, false
     - outer guard ring

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``C``
     - collector
     - Metal2
     - bus of all collectors
   * - ``B``
     - base
     - Metal2
     - bus of all bases, or ``B1``, ``B2`` and so on (one per device) when ``join_bases`` is false
   * - ``E``
     - emitter
     - Metal4
     - bus of all emitters
   * - ``VSS``
     - substrate
     - Metal1
     - device rings, and the guard ring when there is one

NMOS mirror (``nmos_mirror``)
-----------------------------

One reference unit and ``ratio`` output units of sg13_lv_nmos, each a PCell of total width ``w``,
length ``l`` and ``ng`` fingers, stand in a row with ``dummies`` units at each end. The reference
sits in the middle unless ``order`` (a string of ``R`` and ``O``) says otherwise. The gates of the
active units share one poly bar above the row (it starts 0.18 um beyond the Activ edge), and the
bar is taken round the left end on Metal3 and Metal4 to the reference drain. Dummy gates, sources
and drains are tied to ``VSS``. Sources and drains go down on Metal2 to Metal3 buses. A contacted
ring ties the body and is joined to the ``VSS`` bus.

Under 0.3 um the PCell widens Activ at the contacts only and its gates end short of the bar. The
cell draws each gate up to it (Gat.b fired there before). A source or drain strip over such a short
Activ is lengthened down to the least Metal1 area of M1.d. The bar of a dummy with one finger of
0.13 um is widened to hold a contact.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 0.15 to 100 um
     - unit width over all fingers. A finger is at least 0.15 um on the 5 nm grid, and a finger
       under 0.3 um must be a multiple of 10 nm.
   * - ``l``
     - 0.13 to 10 um
     - gate length
   * - ``ng``
     - 1 to 32
     - fingers per unit
   * - ``ratio``
     - 1 to 16
     - output units per reference unit
   * - ``dummies``
     - 0 to 4
     - dummy units at each end

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``REF``
     - input
     - Metal3
     - reference drain, joined to the gates of the active units
   * - ``OUT``
     - output
     - Metal3
     - drains of the output units
   * - ``VSS``
     - ground
     - Metal1
     - sources, dummy units and the body ring

Guard ring (``guard_ring``)
---------------------------

A closed ring of Activ, pSD, Cont and Metal1 around an inner box of ``width`` by ``height``, of ring
width ``ring`` (0.3 to 10 um) with ``rows`` contact rows. The same drawing function is the ring of the
HBT arrays and mirrors. Past four rows the contacts along each side stand 0.2 um apart (Cnt.b1).
Across the ring they keep 0.18 um, and the width that ``ring`` needs follows the same formula for
any number of rows. A top or bottom side too short for a contact clear of the corners is tied
through the corners, and the pSD hole of a ring around a box too small for the least enclosed area
of pSD.l is left filled.

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``VSS``
     - ground
     - Metal1
     - the ring

A lone ring holds no device, and signoff's LVS refuses such a cell. ``ring_20x10`` is therefore
checked with the kit's KLayout DRC deck (``madfeed/checks/drc.py``, run by
``tests/test_guard_ring.py``) and is listed in ``signoff/pending``.

Resistor string (``resistor_string``)
-------------------------------------

``segments`` rppd or rsil PCells of width ``w`` and length ``l`` stand side by side, 1 um apart body
to body, and are joined on Metal1 in series or in parallel. In series the joins alternate between the
top and bottom heads, or run along the bottom when the segments are folded (odd ``b``, both heads at
the bottom). In parallel the bottom heads share a Metal1 bus for ``A`` and the top heads one for
``B``. Folded segments in parallel take ``B`` down on Metal2 past the ``A`` bus to a Metal2 bus, which
is lengthened to reach a Metal2 track where one narrow segment leaves none over it. The body is tied
to ``VSS`` by a ptap1 strip at the left, or by a guard ring when ``guard = true``. A lead from a
contact head is at most 10 um wide. A lead as wide as a 50 um head, taken past the bends below it,
would need slits (Slt.c.M1), and the 0.3 um gaps beside it would break the wide-metal spacing of M1.f.

The sizing file names the resistor in its ``kind`` (``rppd`` or ``rsil``). A bent segment is given its
PCell's ``l``, which is also the ``l`` of its netlist line. The kit's model adds the bends itself
(each adds ``2 w / 1.85 + ps``), and signoff's LVS compares the bent length it extracts with the one
that the line's ``l`` and ``b`` give.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``kind``
     - rppd, rsil
     - the kit device, given in the sizing file as the cell's ``kind``
   * - ``w``
     - 0.5 to 50 um
     - segment width
   * - ``l``
     - 0.5 to 200 um
     - segment length as the PCell takes it, per stripe when bent
   * - ``segments``
     - 1 to 32
     - segments in the string
   * - ``connection``
     - series, parallel
     - how the segments are joined
   * - ``b``
     - 0 to 20 (rppd), 0 (rsil)
     - bends per segment (the kit's rsil PCell draws none)
   * - ``ps``
     - 0.18 to 9.99 um (rppd), 0.18 um (rsil)
     - space between bent stripes. With an even ``b`` at most 0.36 um, since from 0.4 um the kit's
       PCell draws a broken device and above 0.36 um its heads break pSD.b and EXTB.c. With an odd
       ``b`` at most 0.36 um or at least 0.7 um, since between them the heads leave an EXTBlock notch
       (EXTB.b). We found these limits with signoff's DRC at w of 0.5, 1 and 3 um.
   * - ``guard``
     - true, false
     - guard ring, else one ptap1 strip

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``A``
     - terminal
     - Metal1
     - first end of the string
   * - ``B``
     - terminal
     - Metal1 or Metal2
     - far end, on Metal2 for folded segments in parallel
   * - ``VSS``
     - substrate
     - Metal1
     - ptap1 strip or guard ring

Each segment is one line in the kit's symbol form, ``XR1 A n1 VSS rppd w=2u l=2.55u b=0``. A ``ps``
other than 0.18 um is written on the line as well, since the model's default is 0.18 um.

MIM array (``mim_array``)
-------------------------

``rows`` by ``columns`` cmim PCells of ``w`` by ``l`` stand 1.2 um apart. Their Metal5 bottom plates
reach 0.6 um beyond each MIM and abut into one plate. One TopMetal1 sheet covers the top plates of all
units and the gaps between them. A Metal5 strip under the array holds the ``BOT`` pin, and the
``TOP`` pin is a 1.64 um stripe on the sheet. The array is shifted in x to put the centre of the
sheet on a TopMetal1 track (every 3.28 um in x from 1.64 um).

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 2.4 to 75 um
     - unit width (under 2.4 um a unit holds one via row and its TopMetal1 is under 1.64 um wide)
   * - ``l``
     - 2.4 to 75 um
     - unit length
   * - ``rows``
     - 1 to 16
     - units in y
   * - ``columns``
     - 1 to 16
     - units in x. The MIM of one array, rows times columns times w times l, is at most 174800 um2,
       since MIM.gR allows a chip no more (16 by 16 units of 26.1 by 26.15 um, or 2 by 15 units of
       75 by 75 um).

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``TOP``
     - terminal
     - TopMetal1
     - top plate, the first terminal of every ``cap_cmim`` line
   * - ``BOT``
     - terminal
     - Metal5
     - bottom plate

The array has no substrate port. signoff's LVS matches it with ``TOP`` and ``BOT`` alone, and its
extraction ties the plates' capacitance to the substrate to ground.

Inductor (``inductor``)
-----------------------

The kit's inductor2 PCell draws the octagonal spiral on TopMetal2 with its IND keep-out. The PCell
brings its feeds out on TopMetal1 from two turns up and on TopMetal2 for one turn. The cell ends
each feed in a 2 um TopMetal2 stub below the keep-out, joined by a TopVia2 array where the feed is
TopMetal1. The ``LA`` and ``LB`` pins therefore lie on TopMetal2 at the same y for every turn count.
Their x follows the PCell's feed spacing, which is w + s between the pin centres for one and two
turns (7.1 um in the library) and 30.15 um for the three turns of ``ind_1n5``. A block's route
keeps its layer when the turns change, but it must follow the pins in x. ``ring = true`` adds a
grounded substrate ring 1 um outside the keep-out with one 2 um cut at the top, to avoid a shorted
turn. Without a ring, a small contacted tie at the lower left holds the ``VSS`` pin.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 2 to 29.99 um
     - turn width, on a 10 nm grid. A 30 um track needs TopMetal2 slits (Slt.c.TM2), and the kit's
       LVS deck would read the slit track as a narrower w.
   * - ``s``
     - 2.1 to 20 um
     - space between turns
   * - ``d``
     - the PCell's least inner diameter for w, s and turns, up to the d whose keep-out is 400 um
       across (315.76 um at the defaults)
     - inner diameter across the flats, on a 10 nm grid. The PCell covers its keep-out with no-fill
       layers, and GFil.i allows no-fill 400 um across at most. The keep-out is
       d + 2 turns (w + s + 0.01 um) - 2 s + 60 um across.
   * - ``turns``
     - 1 to 8, fewer where the keep-out at the least d passes 400 um
     - turns (at s = 2.1 um three at most of 16 um, two of 26 um)
   * - ``ring``
     - true, false
     - grounded ring with one cut

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layer
     - notes
   * - ``LA``
     - terminal
     - TopMetal2
     - on the stub below the keep-out, centred on the track at y = -2 um
   * - ``LB``
     - terminal
     - TopMetal2
     - as ``LA``
   * - ``VSS``
     - substrate
     - Metal1
     - the spiral's substrate terminal, on the ring or on the tie

The netlist line is the kit LVS deck's three-terminal device with one parameter added,
``XL1 LA LB VSS inductor w=W s=S d=D nr_r=TURNS lroute=LROUTE`` in metres and henries.
``lroute`` is the series inductance of the route between the spiral and its circuit, here the two
stubs, and the second table under Extraction gives it for each library spiral.
``models/inductor.lib`` (written by ``python -m madfeed.inductor_model``) is its model.

Inductor model
~~~~~~~~~~~~~~

The model is a pi network. Its series branch holds the DC inductance of the drawn spiral, the DC
resistance and a two-cell skin ladder, and each end has an oxide capacitance in series with the
substrate. The route's inductance sits outside the network, half at each end. Every element value
is a ``.param`` expression of ``w``, ``s``, ``d``, ``nr_r`` and ``lroute``, generated from the Python
model. The schematic and the extracted netlist therefore use the same lines.

.. list-table::
   :header-rows: 1

   * - term
     - expression
     - source
   * - thin-sheet inductance
     - current-sheet expression with the octagon coefficients
     - Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd, Lee)
   * - metal thickness
     - minus (mu0 / 2 pi) l ln((w + t) / w) over the track length l of the turns
     - the geometric mean distance of a rectangle, about 0.2235 (w + t) against 0.2235 w for a
       sheet, with t of TopMetal2 from the kit's typical interconnect file
   * - track offset
     - minus (mu0 / 2 pi) l k, with k taken by turn count
     - fitted against partial-inductance sums of the turns and feeds of 31 drawn spirals by
       ``study/inductor/fit.py``
   * - feeds
     - 2 (P(lf, g) - P(lf, D)) with P Grover's mutual inductance of parallel filaments, g the
       geometric mean distance of the feed and D the feed spacing
     - the PCell's feed length and spacing, TopMetal1 or TopMetal2 thickness from the
       interconnect file
   * - route
     - ``lroute``, half outside each end
     - filled by ``madfeed/extract.py`` from the drawn route (below), set by the schematic from the
       planned route
   * - DC resistance
     - sheet resistance of the TopMetal2 turns, the feeds and underpasses, and the TopVia2 arrays
     - the kit's typical interconnect file
   * - skin ladder
     - two R||L cells in series, fitted to the plate impedance u coth(u), u = (1 + j) t / 2 delta,
       from 0.1 to 50 GHz
     - the plate formula (t/2 delta) (sinh(t/delta) + sin(t/delta)) / (cosh(t/delta) - cos(t/delta))
       for Rac/Rdc, and mu0 t l / 12 w for the internal inductance the cells hold at DC
   * - oxide and substrate
     - oxide capacitance of the metal area, substrate as a disc of the same area
     - dielectric heights of the interconnect file, RSBLK of the SG13G2 Process Specification
       (section 2.13)

The track offset k is 0.1311, 0.05697, 0.2892, 0.2319, 0.2017 and 0.1878 for one to six turns, and
seven and eight turns take the value of six. The fit (``.venv/bin/python study/inductor/fit.py``)
leaves the 31 training spirals within 1.6%, apart from two turns of 2.5 um at a space of 5 um,
which the model reads 5.2% low. Left free beside one common offset in a fit against the sums of
the turns alone, the thickness term's coefficient comes out 0.961 in the same run, and the derived
value of 1 is kept.

Since the primitive's ranges were narrowed for the range sweep, the inductor primitive refuses six
of the training spirals (t3_5_0, t4_3_1, t4_4_0, t5_5_0, t6_3_1 and t6_4_0), and ``fit.py`` stops
at its build step (``madfeed:inductor:fit_training_set`` in ``signoff/pending``). On 2026-12-24
the 31 spirals were drawn from the kit's PCell directly, outside the project, and the fit's
functions on them gave the same offsets, the coefficient 0.961 and the 5.2% miss.

The second computation is ``madfeed/partial_inductance.py``, a partial-inductance sum over the
drawn metal of a built cell. It reads the TopMetal2 turns, the TopMetal1 underpasses, the TopVia2
arrays and the feeds inside the IND marker as straight bars, splits each bar into 5 by 3
filaments of the interconnect file's thicknesses, and sums Grover's closed forms for parallel and
inclined filaments. ``tests/test_partial_inductance.py`` holds it against Grover's bar,
square-loop and ring formulas, a numerical Neumann integral at 45 degrees, and a sum run outside
the project. ``tests/test_inductor_model.py::test_model_meets_the_sum_of_the_drawn_metal`` holds
the model's series inductance at 1 GHz within 3% of the sum for the library spirals and fifteen
more sizes of one to eight turns and w of 2.5 to 20 um. In its run on 2026-12-24
(``pytest -s tests/test_inductor_model.py``) the library spirals read -0.04% to +1.20%, and the
other sizes -1.81% to +0.94%, apart from two turns of w 2.5 um at s 5 um (d 49.18 um). That spiral
reads 5.24% low and stays in the test as a listed miss (``madfeed:inductor:model_narrow_two`` in
``signoff/pending``). Seven and eight turns use the track offset of six turns, which was not
fitted for them. The same run holds the model less its feeds term against the sum of the turns
alone (+0.42%, +2.59% and +2.20% for the three library spirals). The feed-to-turn mutual
inductance (1.5, 4.6 and 31.3 pH there) is not a term of the model and sits in the fitted track
offset.

The skin ladder adds the plate's internal inductance at DC (the second table under Extraction) and
sheds it with frequency. From 0.1 to 10 GHz the series inductance falls by 1.20% for ``ind_0n3``,
0.86% for ``ind_0n5`` and 0.60% for ``ind_1n5`` (the same run,
``test_series_inductance_is_flat_over_the_band``). Rac/Rdc stays within 1% of 1 below 0.93 GHz, where the skin depth is the
3 um of TopMetal2. A filament solution of the turns of ``ind_0n5`` with 12 by 6 filaments
(``.venv/bin/python study/inductor/skin.py build/gds/ind_0n5.gds``) gives Rac/Rdc of 1.23 at
5 GHz and 1.54 at 10 GHz, against 1.15 and 1.51 from the plate formula. The same solution gives
1.16 at 5 GHz for a lone 5 um TopMetal2 strip and 1.70 for a 40 um one, whose current crowds to its
edges. The model does not follow that crowding. It reads the resistance of the 5 um turns of
``ind_0n5`` at 5 GHz about 6.5% low (1.15 against 1.23 times their DC resistance), and the Q of that
spiral high with it. The error grows with the turn width.

The first model took Rac/Rdc from a skin on the two faces with an exponential fall, which gives
1.69 at 5 GHz and does not tend to 1 at low frequency. Against it the plate formula lowers the
turns' resistance at 5 GHz by about a third, and the Q of the library spirals at 5 GHz rises (the
corner table below), while their L was held to the values in their names by new diameters.

Extraction
~~~~~~~~~~

Because Magic cannot extract a spiral, ``madfeed/extract.py`` writes the netlist of each spiral cell
for signoff. It cuts the spiral out along its IND marker, measures w, s, d and the turns from the
TopMetal2 inside the marker, extracts the rest with Magic (klayout-pex where Magic or its tech file
is missing), and writes the ``inductor`` line with ``shunt=0`` beside the model's shunt network as
explicit capacitors and resistors. ``tests/test_extract.py::test_extracted_equals_schematic_in_ac``
shows this form equal to the full model within 3% in impedance at 2 and 10 GHz.

It also fills ``lroute``. The route of each terminal is the TopMetal2 that leaves the marker at
the feed, read as Manhattan bars from the marker edge (or from the stub where the feed is
TopMetal1) to its far end. The two routes are summed as one path, the LA route walked towards the
spiral and the LB route away from it. Their mutual inductance then enters with its sign. Where the
VSS net covers half of a route's footprint on a lower metal, the current returns through the
highest such metal, taken as an ideal plane by the route's image. A route that branches or jogs
stops the extraction with its position, and so does a route that goes on past a TopVia2 onto
TopMetal1, which the sum does not follow. A comment line after each spiral's device line gives
each side's return plane and its cover, or says that there is none. 150 um of 5 um TopMetal2 gives 124 pH alone and 72 pH over
a Metal1 plane (``tests/test_partial_inductance.py::test_route_alone_and_over_a_plane``).

Magic's capacitance of the uncut cell counts the spiral's metal, and our netlists hold the first
table below against it. The second table gives the route that the extraction fills in and the
model's figures at DC.

.. include:: primitives_spirals.rst

The kit's LVS deck compares w, s and d but not the turns. ``make turns-check``
(``python -m madfeed.checks.turns``) counts the turns and measures the diameters inside every IND
marker and compares them with the netlist's ``nr_r`` and ``d``. The planted fault
``tests/faults/inductor_extra_turn.patch`` draws one turn more than the line says, and signoff's
fault check shows that the turns check catches it.

The PCell silently enlarges a d below its least inner diameter, and the primitive refuses such a d.
Four turns of 5 um need d of at least 84.76 um, and four turns asked at d = 60 um are drawn as about
2.7 nH and 137 um across. The turns check measures d as well as the turns and catches such an
enlargement in a layout.

Spiral figures come from ``benches/primitives/inductor_ac.sp`` (LB and the substrate grounded, L and
Q from the one-port impedance). The model has no process corners, and the three corners read the
same. The 2 by 2 TopVia2 arrays carry a large part of the DC resistance of the spirals of two
and three turns (the second table under Extraction).

Parameter classes
-----------------

Each primitive function takes its parameter class and a ``klayout.db.Layout`` and returns a
``Primitive`` (cell, subcircuit, pins, area). The class refuses a value outside its range or off the
5 nm grid on construction, and the function refuses a cell name that is no plain identifier or that a
kit device already has. A size that passes its class but cannot be drawn raises ``DrawingError``,
which names the cell, the primitive and the parameter where the drawing knows it (otherwise every
parameter). Whole numbers and lengths may be Python or numpy numbers, and a bool is never taken for a
number.

.. include:: primitives_params.rst

Library sizes
-------------

.. include:: primitives_areas.rst

Corner figures
--------------

The benches ``benches/primitives/hbt_vbe.sp`` and ``benches/primitives/mirror_dc.sp`` run on the
netlists that signoff extracts from the layouts. The HBT bench forces 0.5 mA per emitter into each
array with its bases joined to the collector and reads VBE. The mirror bench feeds 100 uA into
``REF``, holds ``OUT`` at 0.6 V and reads the output current against ``ratio`` times 100 uA. The
1:1 mirror reads low at slow_hot because its reference sits at a VGS of 0.77 V while the output sees
0.6 V.

The resistor bench ``benches/primitives/resistor_dc.sp`` forces 100 uA into ``A`` of each rppd
string and 1 mA into the rsil string, returns the current from ``B`` through a 0 V source with the
substrate at ground, and reads V(A) over that current. A string whose far end went to ``VSS`` gets
no current through ``B`` and voids the run. The MIM bench ``benches/primitives/mim_ac.sp`` drives
``TOP`` with 1 V at 100 MHz and reads the capacitance from the current into ``BOT``. The top plate's
capacitance to the substrate then stays out of the figure.

The rows hold the resistance within 15% of its nominal value for rppd, 35% for rsil and the
capacitance within 12% for cmim. The kit's corners move rppd's sheet resistance by 10%, and its
temperature coefficient of 170 ppm/K moves the body by about 1% more at 85 C and at -40 C. rsil moves
14% in sheet resistance and 3100 ppm/K with temperature, which gives about +31% at slow_hot and -29%
at fast_cold. The cmim corners move the capacitance per area by 10%. Each bound is the kit's spread
over the three corners with a few percent to spare, the tolerance a designer would plan with.

.. include:: primitives_corners.rst

Values at tt
~~~~~~~~~~~~

We compare each resistor string and MIM array at tt with a hand calculation in
``tests/test_passives.py``, which runs the same benches with ngspice on the schematic subcircuits. A
segment reads

R = Rsh (l (b + 1) + b (2 weff / 1.85 + ps)) / (weff + dw) + 2 Rz / w

with weff = w + dw. The kit's resistor models give Rsh = 260 ohm/sq, dw = 6 nm and Rz = 35 ohm um
for rppd, and Rsh = 7 ohm/sq, dw = 10 nm and Rz = 4.5 ohm um for rsil. The width grows by dw twice,
once in the subcircuit and once by the ``xw`` of the model. A MIM unit reads
C = 1.5 fF/um2 w l + 0.04 fF/um 2 (w + l). The test allows 1% on resistance and 0.5% on capacitance.

.. include:: primitives_passives.rst

The extracted arrays read higher than the schematic by the wiring capacitance between the plates
that Magic extracts, which is the difference of the last two columns.

Range sweep
-----------

Every size that a parameter class accepts must draw a cell that is clean alone on the kit's deck,
matches its netlist with device sizes, and has its pins on their tracks.
``tests/cases/sweep/sweep.toml`` holds the range corners that show it. Each parameter stands at its
least and greatest value with the others at their defaults, and then come the corners where
parameters interact. These are the inductor's w with turns and d, the keep-out at 400 um, the
mirror's narrow fingers with ``ng`` and ``dummies``, the rppd bends with ``ps``, and MIM rows and
columns at the largest unit. ``make sweep`` builds the sweep into ``build/sweep``, and
``signoff/sweep.toml`` signs off every cell in it but the guard rings with DRC and LVS with device
sizes. Density stays off, since no lone cell is a finished tile. Because signoff's LVS refuses a
ring that holds no device, ``tests/test_sweep.py`` runs the sweep's rings through the kit's DRC deck
in one layout. The same test holds every pin of the sweep on its track.

Where the kit cannot draw a size clean, the parameter class refuses it with the parameter, the value
and the allowed range, and the range tables above say why. ``tests/cases/sweep/refused.toml`` holds
a set just past each such limit, and the test asks that each is refused with its parameter named.
The set at the limit is drawn in the sweep. The narrowed ranges are these:

- inductor ``w`` up to 29.99 um (Slt.c.TM2)
- inductor ``d`` and ``turns`` within a keep-out of 400 um (GFil.i)
- inductor ``s`` on the 0.01 um grid for one and two turns (off grid)
- MIM array of at most 174800 um2 of MIM (MIM.gR)

The kit's deck as signoff runs it checks all cells of a run as one layout, and MIM.gR then sums the
MIM of every array in the sweep. The sweep's arrays hold 174760 um2 together, which is why its 16
columns of 75 um units are 67.7 um long. The array that takes the whole budget (16 by 16 units of
26.1 by 26.15 um) is drawn by the test alone.

The configuration's benches simulate seven range corners of the resistor strings and MIM arrays
(``benches/sweep/passives.sp``) and hold them to the hand calculation above with the spread of the
library's rows. Three rows hold the spirals at the edge of the no-fill size to 403.1 um across, the
keep-out and the tie or ring beside it.

The sweep was run as ``signoff run -j 3 signoff/sweep.toml`` (84 cells and 6 rings), and that run
ended in SIGNOFF OPEN. DRC, LVS and extraction passed on all 84 cells, and the kit's deck found the
6 rings clean. The one open row is ``sweep:spec:mim_small_c`` in ``signoff/pending``, whose reason
gives the figures. The plates between 256 units of 2.4 um add their capacitance to that of the
devices, and the array reads above its bound at slow_hot. The hand calculation counts the devices
alone, and the row keeps that bound.

An earlier run failed extraction of ``sw_ind_turns1`` (one turn, d = 60 um). The turns measure took
the spiral's centre from its TopMetal2 box, which the feeds pull below the flat of a one-turn spiral
under about 72 um. It then read w and d on a diagonal (7.08 and 54.85 um). It now takes the centre
from the IND marker (``tests/test_turns_check.py::test_one_turn_spiral_is_measured_on_its_flat``).

Random draw
~~~~~~~~~~~

``make random SEED=1 COUNT=20`` writes a sizing file of COUNT sets of each primitive drawn from its
accepted ranges (``scripts/random_sizing.py``, lengths even in their logarithm), builds it into
``build/random``, checks its pins and runs its configurations through signoff with
``--only drc,lvs,pex``, since a draw has no bench. The MIM arrays are shared over as many
configurations as keep each within one chip's MIM. The guard rings go through the kit's DRC deck.
The draw is a score for review, and CI does not run it. Each failing set goes into the sweep with
its fix or its refusal.

The first draw of seed 1 (140 sets) built every set, put every pin on its track and passed LVS on
all 103 cells with devices. DRC found two spirals off the 5 nm grid, at s = 7.425 um with one turn
and s = 10.665 um with two, and the 20 rings were clean. The inductor class now refuses such an s,
and both sets are in the sweep on the 0.01 um grid. Seed 1 draws other sets since then, as the
refused ones are drawn again. That draw passed DRC, LVS and extraction on all 120 cells with
devices in its three runs, the kit's deck found its 20 rings clean, and every pin was on its track.
