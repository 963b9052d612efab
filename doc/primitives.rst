Primitive datasheet
===================

Every primitive draws its devices with the kit's SG13_dev PCells and adds its own wiring, substrate
ties and pins. The subcircuit is written from the same parameters as the layout, never read back
from it. Pins are rectangles on the pin purpose of their metal with a text of the net, centred on a
routing track of their layer (Metal1, Metal3 and Metal5 every 0.42 um in y, Metal2 and Metal4 every
0.48 um in x). The area is the bounding box, ring included.

HBT array (``hbt_array``)
-------------------------

``devices`` npn13G2 PCells of ``nx`` emitters each stand in a row. Neighbours share one wall of the
PCell's own substrate ring, which gets contacts and Metal1, so the ring is closed around every
device. Collectors go up on Metal2 to one bus, bases go down on Metal2 to a bus (or to pins ``B1``,
``B2`` and so on when ``join_bases`` is false), and emitters go up to Metal4 and down past the base
bus to their own bus. ``guard = true`` adds an outer guard ring tied to the device ring.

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
     - emitter length; the kit's model and LVS use 0.9 um only
   * - ``devices``
     - 1 to 16
     - devices in the row
   * - ``join_bases``
     - true, false
     - one base pin or one per device
   * - ``guard``
     - true, false
     - outer guard ring

Ports: ``C``, ``B`` (or ``B1`` ...), ``E``, ``VSS`` (substrate).

NMOS mirror (``nmos_mirror``)
-----------------------------

One reference unit and ``ratio`` output units of sg13_lv_nmos, each a PCell of total width ``w``,
length ``l`` and ``ng`` fingers, stand in a row with ``dummies`` units at each end. The reference
sits in the middle unless ``order`` (a string of ``R`` and ``O``) says otherwise. The gates of the
active units share one poly bar above the row (it starts 0.18 um beyond the Activ edge), and the
bar is taken round the left end on Metal3 and Metal4 to the reference drain. Dummy gates, sources
and drains are tied to ``VSS``. Sources and drains go down on Metal2 to Metal3 buses. A contacted
ring ties the body and is joined to the ``VSS`` bus.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 0.15 to 100 um
     - unit width over all fingers; a finger is at least 0.15 um and on the 5 nm grid, and a finger
       under 0.3 um must be a multiple of 10 nm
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

Ports: ``REF`` (reference drain and gates), ``OUT`` (output drains), ``VSS``.

Guard ring (``guard_ring``)
---------------------------

A closed ring of Activ, pSD, Cont and Metal1 around an inner box of ``width`` by ``height``, of ring
width ``ring`` (0.3 to 10 um) with ``rows`` contact rows. The same drawing function is the ring of the
HBT arrays and mirrors. Port: ``VSS``.

A lone ring holds no device, and signoff's LVS refuses such a cell, so ``ring_20x10`` is checked with
the kit's KLayout DRC deck by ``tests/test_guard_ring.py`` and is listed in ``signoff/pending``.

Resistor string (``resistor_string``)
-------------------------------------

``segments`` rppd or rsil PCells of width ``w`` and length ``l`` stand side by side, 1 um apart body
to body, and are joined on Metal1 in series or in parallel. In series the joins alternate between the
top and bottom heads, or run along the bottom when the segments are folded (odd ``b``, both heads at
the bottom). In parallel the bottom heads share a Metal1 bus for ``A`` and the top heads one for
``B``. Folded segments in parallel take ``B`` down on Metal2 past the ``A`` bus to a Metal2 bus. The
body is tied to ``VSS`` by a ptap1 strip at the left, or by a guard ring when ``guard = true``.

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
     - the kit device (sizing file: the cell's ``kind``)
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
     - bends per segment; the kit's rsil PCell draws no bends
   * - ``ps``
     - 0.18 to 9.99 um (rppd), 0.18 um (rsil)
     - space between bent stripes. With an even ``b`` at most 0.36 um, since from 0.4 um the kit's
       PCell draws a broken device and above 0.36 um its heads break pSD.b and EXTB.c. With an odd
       ``b`` at most 0.36 um or at least 0.7 um, since between them the heads leave an EXTBlock notch
       (EXTB.b). We found these limits with signoff's DRC at w of 0.5, 1 and 3 um.
   * - ``guard``
     - true, false
     - guard ring, else one ptap1 strip

Ports: ``A``, ``B`` (the two ends, on Metal1, or ``B`` on Metal2 for folded parallel segments),
``VSS`` (substrate). Each segment is one line in the kit's symbol form,
``XR1 A n1 VSS rppd w=2u l=2.55u b=0``. A ``ps`` other than 0.18 um is written on the line as well,
since the model's default is 0.18 um.

MIM array (``mim_array``)
-------------------------

``rows`` by ``columns`` cmim PCells of ``w`` by ``l`` stand 1.2 um apart, so their Metal5 bottom plates
(0.6 um around each MIM) abut into one plate. One TopMetal1 sheet covers the top plates of all
units and the gaps between them. A Metal5 strip under the array holds the ``BOT`` pin, and the
``TOP`` pin is a 1.64 um stripe on the sheet. The array is shifted in x so that the sheet's centre lies
on a TopMetal1 track (every 3.28 um in x from 1.64 um).

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 2.4 to 75 um
     - unit width; under 2.4 um a unit holds one via row and its TopMetal1 is under 1.64 um wide
   * - ``l``
     - 2.4 to 75 um
     - unit length
   * - ``rows``
     - 1 to 16
     - units in y
   * - ``columns``
     - 1 to 16
     - units in x

Ports: ``TOP`` (TopMetal1, first on every ``cap_cmim`` line), ``BOT`` (Metal5). The array has no
substrate port. signoff's LVS matches it with ``TOP`` and ``BOT`` alone, and its extraction ties the
plates' capacitance to the substrate to ground.

Inductor (``inductor``)
-----------------------

The kit's inductor2 PCell draws the octagonal spiral on TopMetal2 with its IND keep-out. The cell
adds the ``LA`` and ``LB`` pins on the leads at the bottom edge (TopMetal1 from two turns up, where a
pin sits on a 3.28 um track; TopMetal2 on a single turn, whose leads are stretched 2 um down to the
track at y = -2 um). ``ring = true`` adds a grounded substrate ring 1 um outside the keep-out with one
2 um cut at the top, so the ring is no shorted turn. Without a ring, a small contacted tie at the
lower left holds the ``VSS`` pin, the spiral's substrate terminal.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - meaning
   * - ``w``
     - 2 to 30 um
     - turn width, on a 10 nm grid
   * - ``s``
     - 2.1 to 20 um
     - space between turns
   * - ``d``
     - the PCell's least inner diameter for w, s and turns, up to 400 um
     - inner diameter across the flats, on a 10 nm grid
   * - ``turns``
     - 1 to 8
     - turns
   * - ``ring``
     - true, false
     - grounded ring with one cut

Ports: ``LA``, ``LB``, ``VSS``. The netlist line is the kit LVS deck's three-terminal device,
``XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=2``, and ``models/inductor.lib`` (written by
``python -m madfeed.inductor_model``) is its pi model with a two-branch skin ladder.

Magic cannot extract a spiral, so ``madfeed/extract.py`` writes each spiral cell's netlist for
signoff. It cuts the spiral out along its IND marker, measures w, s, d and the turns from the
TopMetal2 inside the marker, extracts the rest with Magic (klayout-pex where Magic or its tech file
is missing), and writes the ``inductor`` line with ``shunt=0`` beside the model's shunt network as
explicit capacitors and resistors. ``tests/test_extract.py`` shows this form equal to the full model
within 3% in impedance at 2 and 10 GHz. Against Magic's capacitance of the uncut cell, which counts
the spiral's metal, the netlists hold the following (Magic run by ``madfeed.extract.run_magic`` on
``build/gds/CELL.gds``, netlists from ``make build``):

.. list-table::
   :header-rows: 1

   * - cell
     - Magic, uncut
     - own netlist
     - ratio
   * - ind_0n3
     - 7.60 fF
     - 8.00 fF
     - 1.05
   * - ind_0n5
     - 10.46 fF
     - 11.27 fF
     - 1.08
   * - ind_0n5_ring
     - 10.47 fF
     - 11.29 fF
     - 1.08
   * - ind_1n5
     - 19.60 fF
     - 21.23 fF
     - 1.08

The kit's LVS deck compares w, s and d but not the turns. ``make turns-check`` counts the turns
and measures the diameters inside every IND marker and compares them with the netlist's ``nr_r`` and
``d``. The planted fault ``tests/faults/inductor_extra_turn.patch`` draws one turn more than the line
says, and signoff's fault check shows that the turns check catches it.

Spiral figures come from ``benches/inductor_ac.sp`` (LB and the substrate grounded, L and Q from the
one-port impedance). The model has no process corners, so the three corners read the same. The
0.5 nH spiral's Q at 5 GHz is 4.9, under the stretch row of 5, because its 2 by 2 TopVia2 arrays
carry 1.1 ohm of its 2.5 ohm at DC.

Library sizes
-------------

The sizes live in ``designs/primitives.toml``. Areas from ``make build``
(``build/cells/primitives.areas.csv``):

.. list-table::
   :header-rows: 1

   * - cell
     - kind
     - width um
     - height um
     - area um2
   * - hbt_1x2
     - hbt_array, nx = 2
     - 8.55
     - 10.41
     - 89.0
   * - hbt_2x4
     - hbt_array, 2 x nx = 4, bases apart
     - 23.60
     - 10.41
     - 245.7
   * - hbt_4x2_ring
     - hbt_array, 4 x nx = 2, guard ring
     - 34.16
     - 13.47
     - 460.1
   * - hbt_1x1_ring
     - hbt_array, nx = 1, guard ring
     - 9.36
     - 13.47
     - 126.1
   * - mirror_1to1
     - nmos_mirror, 2 um / 0.5 um, ng = 2
     - 14.96
     - 8.18
     - 122.4
   * - mirror_1to4
     - nmos_mirror, 4 um / 0.5 um, ng = 4
     - 34.72
     - 8.18
     - 284.0
   * - ring_20x10
     - guard_ring, 0.84 um, two rows
     - 21.74
     - 11.74
     - 255.2
   * - rppd_125
     - rppd, 2 x 3 um / 2.625 um in parallel
     - 8.53
     - 6.11
     - 52.1
   * - rppd_730
     - rppd, 2 x 2 um / 2.55 um in series, guard ring
     - 8.46
     - 7.93
     - 67.1
   * - rppd_1k2_bent
     - rppd, 2 x 1 um / 4 um, b = 1, in parallel
     - 6.89
     - 8.07
     - 55.6
   * - rppd_3k8_b2
     - rppd, 1 um / 4 um, b = 2
     - 4.89
     - 9.09
     - 44.5
   * - rsil_87
     - rsil, 2 x 1 um / 5 um in series, guard ring
     - 6.42
     - 10.22
     - 65.6
   * - mim_1p
     - mim_array, 2 x 2 units of 12.8 um
     - 28.00
     - 28.80
     - 806.4
   * - mim_8p
     - mim_array, 3 x 3 units of 24.3 um
     - 76.50
     - 77.30
     - 5913.4
   * - ind_0n3
     - inductor, w 5, s 2.1, d 108, 1 turn
     - 181.05
     - 181.02
     - 32774
   * - ind_0n5
     - inductor, w 5, s 2.1, d 60, 2 turns
     - 147.27
     - 145.24
     - 21389
   * - ind_0n5_ring
     - inductor, as ind_0n5, ring with one cut
     - 147.30
     - 147.30
     - 21697
   * - ind_1n5
     - inductor, w 5, s 2.1, d 85, 3 turns
     - 186.49
     - 184.46
     - 34400

Corner figures
--------------

The benches ``benches/hbt_vbe.sp`` and ``benches/mirror_dc.sp`` run on the netlists that signoff
extracts from the layouts. The HBT bench forces 0.5 mA per emitter into each array with its bases
joined to the collector and reads VBE. The mirror bench feeds 100 uA into ``REF``, holds ``OUT`` at
0.6 V and reads the output current against ``ratio`` times 100 uA. The 1:1 mirror reads low at
slow_hot because its reference sits at a VGS of 0.77 V while the output sees 0.6 V.

The resistor bench ``benches/resistor_dc.sp`` forces 100 uA into ``A`` of each rppd string and 1 mA
into the rsil string, returns the current from ``B`` through a 0 V source with the substrate at
ground, and reads V(A) over that current. A string whose far end went to ``VSS`` gets no current
through ``B`` and voids the run. The MIM bench ``benches/mim_ac.sp`` drives ``TOP`` with 1 V at
100 MHz and reads the capacitance from the current into ``BOT``, so the top plate's capacitance to
the substrate stays out of the figure.

The rows hold the resistance within 15% of its nominal value for rppd, 35% for rsil and the
capacitance within 12% for cmim. The kit's corners move rppd's sheet resistance by 10%, and its
temperature coefficient of 170 ppm/K moves the body by about 1% more at 85 C and at -40 C. rsil moves
14% in sheet resistance and 3100 ppm/K with temperature, which gives about +31% at slow_hot and -29%
at fast_cold. The cmim corners move the capacitance per area by 10%. Each bound is the kit's spread
over the three corners with a few percent to spare, the tolerance a designer would plan with.

We compare each library cell at tt with a hand calculation in ``tests/test_passives.py``, which runs
the same benches with ngspice on the schematic subcircuits. A segment reads

R = Rsh (l (b + 1) + b (2 weff / 1.85 + ps)) / (weff + dw) + 2 Rz / w

with weff = w + dw, from the kit's resistor models (rppd: Rsh = 260 ohm/sq, dw = 6 nm,
Rz = 35 ohm um; rsil: Rsh = 7 ohm/sq, dw = 10 nm, Rz = 4.5 ohm um). The width grows by dw twice,
once in the subcircuit and once by the model's own ``xw``. A MIM unit reads
C = 1.5 fF/um2 w l + 0.04 fF/um 2 (w + l). The test allows 1% on resistance and 0.5% on capacitance.

.. list-table::
   :header-rows: 1

   * - cell
     - hand calculation
     - bench at tt, schematic
     - bench at tt, extracted
   * - rppd_125
     - 124.96 ohm
     - 124.96 ohm
     - 124.96 ohm
   * - rppd_730
     - 729.05 ohm
     - 729.05 ohm
     - 729.05 ohm
   * - rppd_1k2_bent
     - 1225.50 ohm
     - 1225.50 ohm
     - 1225.5 ohm
   * - rppd_3k8_b2
     - 3804.32 ohm
     - 3804.33 ohm
     - 3804.3 ohm
   * - rsil_87
     - 86.63 ohm
     - 86.63 ohm
     - 86.63 ohm
   * - mim_1p
     - 0.9912 pF
     - 0.9912 pF
     - 0.9964 pF
   * - mim_8p
     - 8.0066 pF
     - 8.0066 pF
     - 8.028 pF

The schematic column is the bench run that ``.venv/bin/pytest tests/test_passives.py`` makes at tt
(its ngspice output stays in ``build/tests/passives/resistor`` and ``build/tests/passives/mim``). The
extracted column is from ``signoff sim signoff/primitives.toml resistor --corner tt`` and ``signoff sim
signoff/primitives.toml mim --corner tt``. The extracted arrays read 0.5% and 0.3% higher, which is
the wiring capacitance between the plates that Magic extracts (5.1 fF in mim_1p).

.. include:: primitives_corners.rst
