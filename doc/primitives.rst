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

Corner figures
--------------

The benches ``benches/hbt_vbe.sp`` and ``benches/mirror_dc.sp`` run on the netlists that signoff
extracts from the layouts. The HBT bench forces 0.5 mA per emitter into each array with its bases
joined to the collector and reads VBE. The mirror bench feeds 100 uA into ``REF``, holds ``OUT`` at
0.6 V and reads the output current against ``ratio`` times 100 uA. The 1:1 mirror reads low at
slow_hot because its reference sits at a VGS of 0.77 V while the output sees 0.6 V.

.. include:: primitives_corners.rst
