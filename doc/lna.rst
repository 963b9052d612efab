LNA datasheet (draft)
=====================

A 2 to 10 GHz LNA at 1.2 V with inductive shunt feedback at the input, a resistively degenerated gain
stage and an emitter-follower output buffer with base peaking. The sizing is ``designs/lna.toml``, and
the LNA sizing note gives its budgets, the trade and the attempts. This draft holds schematic figures
only. No layout exists yet, so no row is signed off, and every row stands in ``signoff/pending``.

Ports
-----

====  =========  =============================================================================
port  direction  notes
====  =========  =============================================================================
IN    input      50 ohm, AC-coupled by Cin (about 12 pF)
OUT   output     50 ohm, AC-coupled by Cout (about 4 pF)
VDD   supply     1.2 V, decoupled to VSS beside the block, which holds no decoupling capacitor
VSS   ground     ground of both ports, substrate and the spirals' ground plane
====  =========  =============================================================================

Figures on the schematic
------------------------

Every figure is taken with an ideal 1.2 V source on VDD and with VSS as the ground of both ports.
Fed through a bond wire with no decoupling capacitor beside it, the LNA fails the S11 and S21 rows
and can oscillate.

From ``signoff run -j 2 signoff/lna.toml`` at the kept sizing (2026-12-24), each row at its worst
point of the band. The mismatch rows are the worst of 30 samples at tt.

==========================================  ================  ========  ========  =========  ======
row                                         limit             tt        slow_hot  fast_cold  status
==========================================  ================  ========  ========  =========  ======
S11, 2 to 6 GHz (dB)                        at most -10       -12.95    -11.60    -14.76     met
S11, 6 to 10 GHz (dB)                       at most -10       -16.35    -13.28    -16.62     met
S21, least over 2 to 10 GHz (dB)            at least 10       12.01     10.76     12.48      met
NF at 290 K, worst over 2 to 10 GHz (dB)    at most 5.5       5.64      6.28      5.01       missed
IIP3 at 6 GHz, lowest of both spacings      at least -5       -4.62     -4.85     -4.53      met
(dBm)
supply current (mA)                         at most 10        9.02      8.33      9.47       met
mu, least over 0.1 to 50 GHz                at least 1        1.006     1.010     1.003      met
S21 in 30 mismatch samples (dB)             at least 10       11.70                          met
supply current in 30 mismatch samples (mA)  at most 10        9.43                           met
S22, worst over 2 to 10 GHz (dB)            at most -8        -2.76     -3.76     -1.92      stretch, missed
NF, stretch (dB)                            at most 4         5.64      6.28      5.01       stretch, missed
mirror spread, sigma/mean of 30 samples     at most 0.02      0.041                          stretch, missed
==========================================  ================  ========  ========  =========  ======

The three corners do not bound every row. IIP3 fails its row at -40 C with slow devices, and the
supply current fails its row at 85 C with fast devices and passives (crossings row of
``signoff/pending``).

The kicks at the buffer's base and at Q1's collector ring at 12.3 to 13.3 GHz and leave at most
4.5e-6 of their first 4 periods after 10 periods, against a limit of 0.1 (``signoff sim
signoff/lna.toml stability --schematic`` at each corner). The supply and Q2 currents settle within
1e-5 of the operating point after a supply sweep from 0 V, ramps of 1 ns and 1 us and a release of
the bias nodes from 0 V, at every corner, against a limit of 1%.

The IIP3 row is judged on the single-point figure at -40 dBm, -40 + (P1 - P3) / 2, which assumes
slopes of exactly 1 and 3. The ``ip3`` bench also prints the intercept of the lines through its two
powers (-40 and -34 dBm), ``iip3_extrapolated_dbm``. That figure reads -5.13, -5.26 and -5.23 dBm
at tt, slow_hot and fast_cold, below the row's limit, because the IM3 slopes come out 3.02 to 3.04
and the fundamental compresses slightly. At slow_hot, (P1 - P3) is 70.31 dB for the 100 MHz upper
product, and dividing it by the measured slope difference of 2.024 instead of 2 lowers the figure
by 0.41 dB. These figures are from ``signoff sim signoff/lna.toml ip3 --schematic --corner C`` at
the bench's 1 ps step, which reads the single-point figures of the table above to within 0.01 dB.

Bias point
----------

From ``signoff sim signoff/lna.toml op_inner --schematic``. IC is the collector current of all of a
stage's devices, VCE is taken at the first device, and the sink's headroom is its drain voltage.

==============================  ======  ========  =========
quantity                        tt      slow_hot  fast_cold
==============================  ======  ========  =========
IC1, Q1 (mA)                    0.598   0.608     0.568
VCE1 (V)                        0.802   0.757     0.856
IC2, Q2 (mA)                    3.378   3.287     3.227
VCE2 (V)                        0.822   0.804     0.865
Q2's bias diode QB2 (mA)        0.219   0.214     0.214
IC3, follower Q3 (mA)           4.606   4.013     5.222
VCE3 (V)                        0.858   0.848     0.892
sink headroom, V(e3) (V)        0.342   0.352     0.308
sink gate (V)                   0.651   0.667     0.641
sink reference current (mA)     0.208   0.182     0.236
==============================  ======  ========  =========

Not yet in this datasheet: the layout and its area, figures on the extracted netlist, the LEF and
the Verilog-A view (``madfeed:lna`` rows of ``signoff/pending``).
