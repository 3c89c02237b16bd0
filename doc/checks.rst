Ring and centroid checks
========================

``python -m resin.checks GDS [GDS ...]`` reads each layout down to its single
top cell and runs two checks on it. ``make build/reports/checks.txt`` runs it on
every cell of the Makefile's CELLS list, and the build stops on a failure.
Layers come from ``resin/tech.py``.

Guard rings
-----------

Every merged tap polygon whose bounding box holds other diff, poly or tap is
taken as a guard ring. A tap polygon that holds nothing, such as the n-tap
strip of a pfet unit, is not a ring. A ring passes when it has exactly one
hole, all the diff, poly and tap in its bounding box lie inside that hole, and
the loop is nowhere narrower than the least tap width (difftap.1, 0.15 um). The
last rule catches sides that meet only at a corner, which KLayout merges into
one loop of zero width. Each ring is printed with its type (p-tap under psdm,
n-tap under nsdm), its bounding box and the least width of its loop, which is
the least distance from the outer edge to the hole. A ring under neither
implant, or under both, fails.

A ring broken into pieces that each hold nothing is not seen as a ring at all,
so a cell that must have one is named with ``--expect-ring CELL``, and then a
missing ring fails. A cell with several rings can lose one of them that way
while the others still pass, so ``--expect-ring CELL=N`` also fails the cell
unless exactly N rings are found. The Makefile names every cell of RING_CELLS
with its count (three for nfet_dnw, two for nfet_u4_nring, one elsewhere).

Capacitor groups
----------------

Nets are extracted with KLayout's LayoutToNetlist on a flat copy of the cell,
over this stack:

.. list-table::
   :header-rows: 1

   * - Layer
     - Joined to
   * - met1 (68/20)
     - met2 through via (68/44), because routed summing nets may cross on met1
   * - met2 (69/20)
     - met3 through via2
   * - met3 (70/20)
     - met4 through via3 that is not over capm
   * - capm (89/44)
     - met4 through via3 over capm

Each capm polygon is one unit. Units belong to one array when a chain of units
joins them in which no step, measured edge to edge between the units' bounding
boxes, is wider than 20 um. A primitive cell holds one array this way, and a
block falls apart into its arrays and Cboot banks. The gap sits between the
widest step inside an array and the least spacing between two arrays, and the
check prints both for every file, so a layout that comes close to the gap shows
it. On the sampler (``make build/reports/checks_sampler.txt``) the widest step
is 9.200 um, across the gapped column of the routed b1/c1 array, and the closest
two arrays are the Cboot banks of the two bootstraps, 31.050 um apart.

A unit's group is the net of the met3 plate under the unit's centre, taken
within the unit's own array. The vss dummies of the DAC and of the b1/c1 array
share one net in the sampler, and they form one group in each array. A group
takes its name from the texts on its net, read on met1 to met4 from the label,
pin and drawing purposes (met3 is 70/5, 70/16 and 70/20). Where texts in
several levels of the hierarchy land on one net, only those of the shallowest
cell count, as in a netlister. In the sampler the top cell's xboot_p_bottom
names the plate net of boot_p's Cboot, and the bootstrap cell's own label bottom
on the same net is not a second name.

The array centre is the centre of the bounding box of all capm in that array,
dummies included, and a group's centroid error is the distance from the mean of
its unit centres (each the centre of the unit's bounding box) to its own
array's centre. A group passes when its error is at most 0.01 um. Each array's
figure is its worst group's error.

An array whose units all sit on one plate net, such as a Cboot bank, holds no
ratio, so a shift of its centroid changes nothing that the design relies on.
Its one group is printed with its units and centroid error and the words "not
judged", together with the reason. Its name is still checked, so an unnamed
bank fails.

A cell fails when any of these hold:

* a group's plate net carries no name, or more than one,
* one name labels two plate nets that are not joined,
* a text on met1 to met4 lies on no shape of its metal,
* a capm unit has no met3 under its centre, or reaches past its plate.

For example, swapping one b1p unit with a c1p unit one pitch of 4 um away
moves the b1p centroid by 4/8 = 0.5 um and the c1p centroid by 4/20 = 0.2 um,
and the tests expect exactly those figures. A cell that must hold an array is
named with ``--expect-mim CELL``, and ``--expect-mim CELL=N`` also fails the
cell unless it holds exactly N arrays, one-net banks included. On a 90-unit
array the check takes about 7 ms, and on the whole sampler about 1 s.

The sampler
-----------

``make build/reports/checks_sampler.txt`` runs both checks on
``build/gds/sampler.gds`` alone, with the counts of BLOCK_RING_CELLS and
BLOCK_MIM_CELLS in the Makefile. The primitive cells are checked apart in
``build/reports/checks.txt``, so that a fault planted in the block is judged on
the block alone. The counts follow from what ``resin/blocks/`` places, and
``tests/test_sampler_checks.py`` matches them against the hierarchy of the
built GDS.

.. list-table::
   :header-rows: 1

   * - Count
     - Where it comes from
   * - 12 rings
     - a vss p-tap ring round each of the eight cells drawn by
       ``resin/blocks/driver.py`` (the two bootstraps, sum_driver, the two
       switch banks, the two cross-coupled dummies and the clock inverters),
       and the p-well ring and the n-well ring of each bootstrap's island
   * - 5 arrays
     - the DAC (sump 8, sumn 8 and 24 vss dummies), the b1/c1 array (b1p 8,
       b1n 8, c1p 20, c1n 20 and 40 vss dummies), and the Cboot banks of
       boot_p and boot_n (21 units each, on xboot_p_bottom and xboot_n_bottom)
       and of sum_driver (56 units on xdriver_bottom)

The DAC and the b1/c1 array pass with a worst error of 0.0000 um. The banks are printed
with their errors (6.8106 um for each bootstrap, whose 21 units fill a row of 15
and six places of a second, and 0.0005 um for sum_driver) and are not judged.

Results
-------

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every ring and group passed, or the files hold neither
   * - 1
     - a ring or group failed, an expected ring or array is missing, or a
       cell holds another number of rings or arrays than its count
   * - 2
     - a file could not be read (missing, garbled, no top cell or several), the
       kit is missing, a count on the command line is garbled, or an expected
       cell is in none of the files

A file with no ring and no capm passes and says that it found none.

Planted faults
--------------

``tests/faults/ring_segment.patch`` leaves the tap out of one side of the
p-tap ring. ``tests/test_checks.py`` applies it to a copy of the package,
builds nfet_u4 from the copy and expects the check to fail, and expects the
unpatched copy to pass. ``tests/faults/centroid_swap.patch`` swaps one b1p
unit with its c1p neighbour in the top row of the b1/c1 map in
``resin/cells/mim_array.py``, and its test expects mim_b1c1 to hold groups b1p,
c1p, b1n and c1n of 8, 20, 8 and 20 units that pass, and b1 and c1 groups that
fail once the patch is applied. Both are faults of ``signoff/primitives.toml``.

The sampler has faults of the same names in ``signoff/sampler.toml``. Each
rebuilds ``build/gds/sampler.gds`` and runs ``make
build/reports/checks_sampler.txt``, which passes on a clean copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch changes
     - What the check prints
   * - ring_segment (``tests/faults/sampler_ring_segment.patch``)
     - a 1 um piece of tap cut across the west side of the clock inverters'
       vss ring, a ring that only the sampler draws
     - ``not one closed loop (0 holes)`` under ring 1 (box 100.890 -47.915
       136.590 -39.315 um), the other eleven rings passing
   * - centroid_swap (``tests/faults/centroid_swap.patch``, shared with the
       primitives)
     - the b1p and c1p neighbours of the b1/c1 map swapped, in the sampler's
       b1/c1 array
     - ``off the array centre`` under b1p (0.6531 um) and c1p (0.2613 um),
       that is one pitch of 5.225 um over 8 and over 20 units

``tests/test_sampler_checks.py`` builds each fault's copy with the entry's own
build and command and expects the entry's ``says`` text in a failing run.
