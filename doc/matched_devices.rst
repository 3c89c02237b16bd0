Mirror and ABBA pair
====================

Both cells are drawn on the finger row of the unit cells (``resin/cells/fingers.py``).
The row is built from units of an even number of fingers, each unit sitting
around its own drain columns, so that neighbouring units share a source column
and every unit starts and ends on the source. Dummies close both ends of the
row and are tied to the source. Each drain net has its own met2 strap below the
source strap, and every drain strip runs up to the top drain strap, so each
drain net carries the same met1 whichever strap its vias land on.

In the mirror (``resin/cells/mirror.py``) the reference units are spread
evenly and symmetric about the middle of the row, and all active gates join in
one poly bar. For a ratio of 4 with one reference unit the order is
B B A B B. An odd ratio needs an even number of reference units (1:3 with two
gives B B A B B A B B), and a ratio or unit count that has no symmetric order
is refused. The reference is diode-connected in the bench, not in the cell.

In the pair (``resin/cells/abba_pair.py``) the four units stand in the order
A B B A. Every unit has its own poly strap under the row and an identical met1
drop that crosses both met2 gate buses, with a via only on its own bus. The two
drain straps span the same columns, so A and B carry the same met1 and met2 on
every terminal. ``tests/test_abba_pair.py`` traces both nets from their pins
and compares the areas.

A pfet row gets an n-tap strip at each end, so every p diffusion lies within
the 15 um of LU.3 of a tap. A pfet row longer than about 29 um is refused.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - nmirror_1to4
     - nfet_01v8_lvt, w 1 um, l 0.5 um, 1:4, units of 2 fingers, one dummy a side, in a p-tap ring that is its bulk
     - da db g s b
   * - pmirror_1to4
     - pfet_01v8_lvt, w 1 um, l 0.5 um, 1:4, units of 2 fingers, one dummy a side, n-taps at both ends, in a p-tap ring on vss
     - da db g s b vss
   * - npair_abba
     - nfet_01v8_lvt, w 1 um, l 0.5 um, ABBA, units of 4 fingers (8 fingers a side), one dummy a side, in a p-tap ring that is its bulk
     - da db ga gb s b

Benches
-------

``benches/mirror.sp`` feeds each reference with 20 uA, ties its drain to the
gate at the cell's ports and holds the output drain at the gate voltage with an
ideal follower. It prints the ratio error of each mirror, and
``benches/mirror_post.py`` passes on the larger as ``ratio_error_pct``.

``benches/pair.sp`` draws a 20 uA tail from the common source, holds both
drains at vdd and sweeps the differential input from -1 mV to 1 mV in 1 uV
steps about a 0.7 V common mode. The offset is the zero crossing of
id_a - id_b, found by ``meas`` with linear interpolation. With ``reltol=1e-6``
the method reads a planted 0.3 uV offset as 0.30000 uV.

Results
-------

``signoff run signoff/primitives.toml`` on the extracted netlists gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - mirror.ratio_error_pct (pmirror_1to4, the worse)
     - 0.088
     - 0.104
     - 0.073
     - 0.5
   * - mirror.ratio_error_n_pct (nmirror_1to4)
     - 0.052
     - 0.059
     - 0.046
     - no row
   * - pair.offset_uv
     - 1.87
     - 1.88
     - 1.86
     - 100

The error grows with the reference current, because it comes from the source
wiring. At tt and 100 uA the nfet mirror reads 0.11 % and the pfet mirror
0.21 % (``signoff sim signoff/primitives.toml mirror --corner tt --at iref=100u``).
The pair reads 9.4 to 9.5 uV at a 100 uA tail at the three corners
(``signoff sim signoff/primitives.toml pair --corner C --at itail=100u``).

Where the residue comes from
----------------------------

The source column at each end of the row carries one finger, while every inner
source column carries two, so the end fingers see about half the source drop.
Probing the extracted nmirror_1to4 at tt shows 0.84 mV on the end source
columns and 1.07 mV on the inner ones, which puts about 23 ohm in each column.
The output fingers average 47 uV less source drop than the reference, and with
gm/Id = 9.4 /V that gives 0.045 % to first order, against the 0.052 %
simulated.

In the pair, A holds both end fingers. With units of 2 fingers the end effect
alone is R I_tail / n_A^2 = 23 ohm x 20 uA / 16 = 29 uV, where n_A is the
number of A fingers, and the bench read 33.4 to 33.8 uV at the three corners. It falls with
the square of the finger count, so the pair is built from units of 4 fingers.
There a second term of opposite sign, which grows with the length of the row,
nearly cancels what is left (units of 6 fingers read +7.0 uV at tt).

Cross-checks
------------

``tests/test_matched_benches.py`` runs both decks with plain ngspice at tt on
the cells' own netlists, in about 20 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Simulated
     - First-order
   * - nmirror_1to4 and pmirror_1to4 as drawn in the netlist
     - below 1e-10 %
     - 0
   * - 10 ohm in series with the nfet reference's source, ratio error 100 R (gm + gmb + gds)
     - +0.2215 %
     - +0.2233 %
   * - npair_abba as drawn in the netlist
     - below 1e-6 uV
     - 0
   * - 0.3 uV in series with gate A
     - -0.30000 uV
     - -0.3 uV
   * - 10 ohm in series with the A sources, offset I R (gm + gmb + gds) / gm
     - +117.49 uV
     - +117.48 uV
