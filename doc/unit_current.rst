Unit transistor wiring loss
===========================

The unit cells carry every source and drain column on its own met1 strip to a
met2 strap, drain strap first and source strap above it, and join the active
gates in a poly bar below the diffusion. The row unit_current compares each
extracted cell with kit devices of the same w, l and finger count at
\|Vgs\| = \|Vds\| = VDD, and asks for at most 2 % lost drain current in the
worst cell. The bench is ``benches/units.sp`` and its post script
``benches/units_post.py`` picks the worst cell.

The row is not met. The best layout we found loses 6.03 % in nfet_u8 at tt,
and the analysis below shows why no arrangement of contacts in these cells can
reach 2 % under the extraction that signoff uses.

Attempts
--------

The only free parameter of the cells is the number of licon columns in each
source and drain region (``contacts``). Each attempt was run as
``python3 -m resin build --contacts K`` followed by
``signoff sim signoff/primitives.toml units --corner C`` on 2026-12-23. The
figures are id_loss_pct per cell in %.

.. list-table::
   :header-rows: 1

   * - Columns
     - Corner
     - nfet_u4
     - nfet_u8
     - pfet_u4
     - Worst
   * - 1
     - tt / ss_cold / ff_hot
     - 6.55 / 6.19 / 6.50
     - 8.07 / 7.92 / 7.77
     - 4.94 / 3.82 / 5.81
     - 8.07
   * - 2
     - tt / ss_cold / ff_hot
     - 5.43 / 5.14 / 5.37
     - 6.88 / 6.76 / 6.61
     - 3.43 / 2.64 / 4.04
     - 6.88
   * - 3
     - tt / ss_cold / ff_hot
     - 5.41 / 5.13 / 5.34
     - 6.03 / 5.93 / 5.79
     - 3.15 / 2.43 / 3.70
     - 6.03
   * - 4
     - tt / ss_cold / ff_hot
     - 6.04 / 5.73 / 5.96
     - 6.56 / 6.45 / 6.29
     - 3.29 / 2.53 / 3.85
     - 6.56

The built cells use three columns. ``signoff run signoff/primitives.toml``
gives the same three worst figures, 6.03, 5.93 and 5.79 %, with DRC, LVS and
extraction passing.

Why 2 % is out of reach
-----------------------

The kit's extraction charges 185 ohm for each licon on n diffusion and 585 ohm
on p diffusion. Licons sit at a 0.34 um pitch along the finger, so one column
beside a gate gives about 63 ohm um on n diffusion before any wiring. The deck
``benches/licon_floor.sp`` puts exactly that resistance, 185/3 ohm, in the
source and the drain of one w 1 um nfet finger and nothing else.
``make build/reports/licon_floor.txt`` runs it with plain ngspice and gives a
loss of 3.66 % at tt, 3.47 % at ss and 1.08 V, -40 C, and 3.60 % at ff and
1.32 V, 125 C. The same deck also works the loss out to first order from the
gm, gmb and gds of the reference finger, and gets 3.66, 3.49 and 3.62 %, which
``tests/test_licon_floor.py`` holds within 10 % of the simulated floor at tt.
Almost all of the loss comes from the source, since a drain resistor alone
costs about 0.24 % at tt. The loss per finger does not depend on w, because
both the licon count and the current scale with it.

More columns do not help much after extraction. On a single w 1 um finger
with no dummies, ``signoff extract`` in a scratch configuration (not committed)
gave 85, 75 and 81 ohm from the source label to the device terminal for one,
two and three columns, where the licons alone would fall from 62 to 31 and 21
ohm. The extractor appears to lump a licon array into one contact whose
diffusion path is taken from the gate edge to the array's middle, so a wider
array adds diffusion resistance at 120 ohm per square as fast as it removes
contact resistance. With about 75 ohm um in both source and drain, a finger
loses about 4.5 % before the straps, and interior columns that feed two
fingers lose more.

The row therefore stays on ``signoff/pending`` as unmet with its best figure,
6.03 %. Meeting 2 % would take a change to the row's drive condition or to the
cells it names, neither of which the project can make.
