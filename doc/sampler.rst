Input sampler schematic
=======================

The sampler is the fully differential input network of the modulator. Each
side has a bootstrapped nfet_01v8_lvt switch from its input to the in-side
plates of the b1 and c1 arrays, and the sum-side plates of both arrays and of
the DAC array are tied to vcm by bootstrapped switches while tracking. The
reference schematic is ``xschem/sampler.sch``. It uses two blocks of its own,
``xschem/bootstrap.sch`` (one input switch with its gate driver) and
``xschem/sum_driver.sch`` (the shared gate driver of the sum-side switches).
``make build/spice/sampler.spice`` writes the netlist that signoff simulates
and that LVS will hold the layout to.

Operation
---------

While phi1 is high the sampler tracks. The gate of each input switch is lifted
to about vin + VDD, so its on-resistance hardly moves with the input, and the
sum-side switches hold b1p, c1p and sump (and their n-side twins) at vcm. Each
array then charges to the difference between its input and vcm.

phi1e falls 0.3 ns before phi1. The sum-side switches open first, which fixes
the charge on the sum-side plates and so sets the sampling instant. When the
input switches open after them, their channel charge moves xp and xn, but the
charge across an array can change only through the small parasitic capacitance
of its floating sum-side plate. On signoff's extraction of the block the held
voltage less the tracked one is about -1.3 mV across b1 and -3.60 mV across c1
for a 0.5 V differential sample at tt (Smoke test, which gives each corner and
the b1 figure at three time steps).

In hold the boosted gates are pulled to vss, the p-well of each input switch is
tied to vss, and both plates of every array float. The held output is the
charge stored on the arrays, read as the voltage across each array and
differenced between the sides, (v(xp) - v(b1p)) - (v(xn) - v(b1n)) for b1 and
the same for c1. The DAC units have their capm plate on their own drive net and
their met3 plate on sump or sumn, which is reset to vcm with the other sum-side
plates while tracking.

A cross-coupled dummy of the same size as the input switch runs from the
opposite input to each in-side plate, with its gate and bulk on vss. It sees
the same off-state bias as the input switch in hold, so the coupling of the two
inputs into a held plate cancels differentially.

Bootstrapped switch
-------------------

The bootstrap follows the Abo and Gray topology with its protection device.

In hold, Mbottom ties the bottom plate of the bootstrap capacitor Cboot to vss
and Mcharge, whose gate sits on the grounded boosted node, charges the top
plate to vdd. Mpull_down holds the boosted node at vss through the cascode
Mcascode. Mlink_reset pulls the gate of the link pfet Mlink to vdd, so Mlink
keeps the charged capacitor off the boosted node.

When the track clock rises, Mlink_reset turns off and Mlink_down ties the link
gate to the bottom plate, which is still at vss. Mlink then connects the top
plate to the boosted node, the node rises, and Minput connects the input to
the bottom plate. The top plate and the boosted node then sit at about
vin + VDD. The link gate follows the bottom plate, so Mlink sees about VDD
across its gate and source.

At the end of track phi1_b turns on Mpull_down, which pulls the boosted node
down through Mcascode. Mbottom and Mbulk_hold are driven by bottom_drive, the
NOR of the track clock and sense, where sense is the boosted node passed
through Msense (gate on vdd), so it follows the node but never rises above
about VDD less a threshold. bottom_drive rises only after phi1_d has fallen
and the boosted node has come down below the NOR's threshold, when Minput and
Mbulk_tie are already off, so the bottom plate and the p-well are tied to vss
only after the input has been let go. The first drawing drove Mbottom and
Mbulk_hold from phi1_b, and then Minput and Mbottom conducted together and
the input lost 20 to 47 fC a period to vss. The input still gives 4.1 to
9.2 fC to the bottom plate while the node falls, which End-of-track overlap
below reads.

Mcascode has its gate on vdd, so Mpull_down never sees more than VDD minus a
threshold on its drain, and no device has the full vin + VDD across its gate
and drain. The n-wells of Mcharge and Mlink
sit on the top plate, which is the highest node of the block in both phases.
Mlink_reset is driven by the track clock and not by the boosted node. With a
pull-up driven by the boosted node, the pull-up and Mlink_down fight at the
start of tracking, and at ss_lv_cold the boosted gate then took 3 to 4 ns to
rise and the capacitor lost part of its charge in the next hold phase.

The input switch sits in its own isolated p-well, which is the port ``bulk``.
Mbulk_tie, with its gate on the boosted node, ties the p-well to the input
while tracking, and Mbulk_hold ties it to vss in hold, once bottom_drive has
risen.

The sum-side driver is the same circuit with its input on vcm and no switch of
its own. Its boosted node is the net ``sum_gate``, which drives the gates of
the six sum-side switches.

Ports
-----

The subcircuit is ``sampler`` with its ports in the order of the table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, common mode at vcm
   * - xp, xn
     - inout
     - in-side (capm) plates of the b1 and c1 arrays
   * - b1p, b1n, c1p, c1n
     - inout
     - sum-side (met3) plates of the b1 and c1 arrays
   * - dacp0 to dacp7, dacn0 to dacn7
     - in
     - drive (capm) plates of the DAC units
   * - sump, sumn
     - inout
     - common (met3) plates of the DAC units
   * - vcm
     - in
     - sum-side reset level, VDD/2, and the input of the sum-side driver
   * - phi1
     - in
     - track clock, from an ideal source with 50 ps edges at the pin in the
       benches that the rows are met with (Clock timing)
   * - phi1e
     - in
     - early clock, the same as phi1 but falling 0.3 ns sooner, with the same
       50 ps edges
   * - vdd, vss
     - supply
     - 1.2 V and ground

The block ``bootstrap`` has the ports in, out, bulk, track, hold, vdd and vss,
and ``sum_driver`` has in, gate, track, hold, vdd and vss.

Devices
-------

Every transistor is nfet_01v8_lvt at L = 0.15 um or pfet_01v8_lvt at
L = 0.35 um. Each finger and each capacitor unit is an instance of its own, with
xschem's vector names (``Cb1p[7:0]``, ``Mswitch[5:0]``), so the netlist holds
one line for each with W per finger and nf = 1. The widths below are per finger.
A sampler holds two bootstrap blocks, one for each input.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Fingers or units
     - Total
     - Source or reason
   * - bootstrap
     - Mswitch, input switch
     - 6 x 2 um
     - 12 um
     - doc/sizing.rst, main switch
   * - bootstrap
     - Cboot
     - 21 x cap_mim_m3_1 3.725 um
     - 630 fF at tt
     - alpha of 0.9 at every corner on the extracted cell, see Bootstrap
       capacitors on the extracted cells
   * - bootstrap
     - Minput
     - 1 x 2 um
     - 2 um
     - the input-side device of doc/sizing.rst's Cp
   * - bootstrap
     - Mbulk_tie
     - 1 x 1 um
     - 1 um
     - the bulk tie of doc/sizing.rst's Cp, only the p-well to charge
   * - bootstrap
     - Mbulk_hold
     - 1 x 1 um
     - 1 um
     - only the p-well to discharge, driven by bottom_drive
   * - bootstrap
     - Mcascode
     - 1 x 1 um
     - 1 um
     - the protection device of doc/sizing.rst's Cp junction
   * - bootstrap
     - Mpull_down
     - 1 x 1 um
     - 1 um
     - in series with the cascode, discharges a boosted node of about 20 fF
   * - bootstrap
     - Mbottom
     - 1 x 2 um
     - 2 um
     - discharges the bottom plate of Cboot at the start of hold, driven by
       bottom_drive
   * - bootstrap
     - Mlink_down
     - 1 x 1 um
     - 1 um
     - drives only the gate of Mlink
   * - bootstrap
     - Mcharge (pfet)
     - 1 x 1 um
     - 1 um
     - recharges Cboot to 1.079 V of 1.08 V in the hold phase at ss_lv_cold,
       where a 0.5 um device lowered alpha by its slower recharge
   * - bootstrap
     - Mlink (pfet)
     - 1 x 2 um
     - 2 um
     - raises the boosted node at the start of track (Clock timing)
   * - bootstrap
     - Mlink_reset (pfet)
     - 1 x 0.42 um
     - 0.42 um
     - minimum width, drives only the gate of Mlink
   * - bootstrap
     - Msense
     - 1 x 0.42 um
     - 0.42 um
     - gate on vdd, passes the boosted node to sense clipped below VDD, so the
       NOR never sees vin + VDD
   * - bootstrap
     - Mdrive_track_n, Mdrive_sense_n
     - 1 x 0.42 um each
     - 0.42 um
     - the NOR of track and sense on bottom_drive, which drives only the gates
       of Mbottom and Mbulk_hold
   * - bootstrap
     - Mdrive_track_p, Mdrive_sense_p (pfets in series)
     - 1 x 1 um each
     - 1 um
     - the NOR's pull-up, two in series
   * - sampler
     - Mdummy_p, Mdummy_n
     - 6 x 2 um each
     - 12 um
     - the same size as the input switch
   * - sampler
     - Cb1p, Cb1n
     - 8 x cap_mim_m3_1 3.725 um each
     - 240 fF at tt
     - architecture, b1 array of 30 fF units
   * - sampler
     - Cc1p, Cc1n
     - 20 x cap_mim_m3_1 3.725 um each
     - 600 fF at tt
     - architecture, c1 array of 30 fF units
   * - sampler
     - Cdacp0 to Cdacp7, Cdacn0 to Cdacn7
     - 1 x cap_mim_m3_1 3.385 um each
     - 25 fF each at tt
     - architecture, DAC units
   * - sampler
     - Msum_b1p, Msum_c1p, Msum_sump and the n side
     - 5 x 2 um each
     - 10 um each
     - doc/sizing.rst, sum-side switch
   * - sampler
     - Minv1 to Minv4, n and p
     - 1 x 2 um nfet, 1 x 4 um pfet
     - 
     - clock inverters, each drives a few um of gate
   * - sum_driver
     - Cboot
     - 37 x cap_mim_m3_1 3.725 um
     - 1110 fF at tt
     - alpha of 0.9 at every corner on the extracted cell, see below
   * - sum_driver
     - Minput
     - 4 x 2 um
     - 8 um
     - charges the bottom plate of the larger Cboot to vcm
   * - sum_driver
     - Mbottom
     - 2 x 2 um
     - 4 um
     - discharges the bottom plate of the larger Cboot
   * - sum_driver
     - Mcascode, Mpull_down
     - 2 x 2 um each
     - 4 um each
     - turn the 30 sum-side fingers off after phi1e falls (Clock timing)
   * - sum_driver
     - Mcharge (pfet)
     - 1 x 2 um
     - 2 um
     - recharges the larger Cboot to 1.071 V of 1.08 V at ss_lv_cold
   * - sum_driver
     - Mlink (pfet)
     - 2 x 2 um
     - 4 um
     - raises sum_gate at the start of track (Clock timing)
   * - sum_driver
     - Mlink_down, Mlink_reset
     - 1 um and 0.42 um (pfet)
     - 
     - drive only the gate of Mlink

The MIM units take the sizes that ``resin/cells/mim_array.py`` draws, 3.725 um
for 30 fF and 3.385 um for 25 fF at tt.

Sum-side driver capacitor
-------------------------

The sum-side driver carries six 10 um gates, so its boosted node is about four
times larger than the input switch's. Its Cboot was sized by running the smoke
deck below at every corner with the whole sampler as the load, and counting
alpha as v(sum_gate) / (VDD + vcm) near the end of the track phase. The least
alpha is always at ff_hot, where the MIM unit is smallest. 24 units gave
0.879 there, 29 units 0.898 and 30 units 0.900, so 30 units is the fewest that
hold alpha at 0.9. The net sum_gate runs to six switches on both sides of the
arrays, so its wiring will be longer than the input switch's boosted node. We
take 34 units, which hold alpha at 0.9 at ff_hot with about 10 fF more on the
node (Cp is 86 fF there, against the 96 fF that 34 units allow). On the
extracted sum_driver 34 units read 0.895 at ff_hot, so the driver now holds
37 units, as the next section explains.

As a hand check at tt, the gate capacitance of doc/sizing.rst (12.3 fF for
12 um) gives about 70 fF for the 68 um of gate on sum_gate, and with the
cascode's junction Cp comes to about 71 fF. Against 34 units of 30.0 fF this
gives alpha = 1020 / (1020 + 71) = 0.935, where the run reads 0.936. For the
input switch, doc/sizing.rst's Cp without its 5 fF wiring estimate is 15.8 fF,
which gives 0.938 against the run's 0.942 at the top of the input range.

Bootstrap capacitors on the extracted cells
-------------------------------------------

The first counts, 8 units for each input switch and 34 for the sum-side
driver, were read on the schematic, which has no wiring. Once the bootstrap
and sum_driver cells were laid out, we read alpha again on their extracted
netlists with ``benches/alpha.sp``. The deck holds two bootstrap instances,
one with its input at vcm - 0.25 V and one at vcm + 0.25 V, and each drives the
8 + 20 MIM units of b1 and c1 (cap_mim_m3_1, 3.725 um) from ``out`` to vcm, which
is where their other plates sit while tracking. The switch itself is the cell's
own Mswitch. The sum_driver has its input on vcm and drives the 30 sum-side
fingers (nfet_01v8_lvt, 2 um by 0.15 um, body on vss, drain and source on vcm),
which are kit devices in the deck because the cell does not hold them. The
clocks are ideal sources with 50 ps edges as in the sampler benches, and they
pass through the sampler's two inverter pairs, drawn in the deck from kit
devices of the same sizes (nfet 2 um, pfet 4 um), so that track and hold reach
the cells with the sampler's own edges and loads. alpha is read 0.7 ns before
phi1e falls in the second track phase, as the smoke deck reads it, and the deck
prints alpha_lo, alpha_hi, their least alpha_min and alpha_driver. The deck
instantiates no sampler, so signoff gives it the extracted cells.

``make build/reports/alpha.txt`` runs ``signoff sim signoff/sampler.toml alpha
-j 2`` at every corner, and ``benches/alpha_report.py`` prints each corner and
the least of each figure and fails the target when any alpha is below 0.9 or
missing. ``signoff run`` does not run the alpha bench, because no row of the
specification uses it, so it carries no [[goal]] (a goal on a bench that is not
run fails with no figure).

The least alpha is at ff_hot at every count we ran, and each count below was
read there with ``signoff sim signoff/sampler.toml alpha --corner ff_hot``. On
the first drawn cells, with 8 and 34 units, the extracted cells read alpha_min
0.846 and alpha_driver 0.895. For the driver 36 units read 0.8995 and 37 units
0.9014. The first bootstrap held 0.9045 with 15 units, where 14 read 0.8993.
The final bootstrap adds Msense and the NOR that drives Mbottom and Mbulk_hold,
and with 15 units it reads 0.8752. Msense hangs its drain on the boosted node
and charges the sense node and the two gates it drives each time the node
rises, and the larger cell has more wiring. 20 units read 0.8983 and 21 units
0.9016. Both views therefore hold 21 units in each input bootstrap and 37 in
the sum-side driver, the fewest that hold alpha at 0.9 at every corner on the
extracted cells, and both cells pass ``signoff run signoff/sampler.toml --only
drc,lvs,pex`` with them.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha at vcm - 0.25 V
     - alpha at vcm + 0.25 V
     - alpha of the driver
   * - tt
     - 0.92370
     - 0.92870
     - 0.92614
   * - ss_cold
     - 0.93313
     - 0.93569
     - 0.93675
   * - ss_hot
     - 0.92387
     - 0.92859
     - 0.92940
   * - ff_cold
     - 0.91799
     - 0.92385
     - 0.91793
   * - ff_hot
     - 0.90158
     - 0.90970
     - 0.90161
   * - sf_cold
     - 0.92329
     - 0.92801
     - 0.92657
   * - sf_hot
     - 0.91470
     - 0.92183
     - 0.91855
   * - fs_cold
     - 0.92936
     - 0.93303
     - 0.93068
   * - fs_hot
     - 0.90936
     - 0.91591
     - 0.91289
   * - ss_lv_cold
     - 0.92875
     - 0.93049
     - 0.93486

The figures come from ``make build/reports/alpha.txt`` with a 10 ps maximum
step. On the first bootstrap with 15 units, a 2 ps step at ff_hot
(``--at tmax=2p``) read the same three figures to five digits.

The extracted capacitance of each boosted node comes from
``benches/node_cap.py``, which sums every extracted capacitor with one end on
the net ``gate`` or its pieces. ``make build/reports/node_cap.txt`` adds the
device part that the sizing code measures at ff_hot and compares the whole Cp
with Cp_eff = Cb (1 / alpha - 1) from the alpha run at ff_hot, within a factor
of 2.

.. list-table::
   :header-rows: 1

   * - Node
     - extracted wiring (fF)
     - device part (fF)
     - Cp (fF)
     - Cb at ff_hot (fF)
     - Cp_eff from alpha (fF)
     - Cp over Cp_eff
   * - bootstrap gate, top of the range
     - 14.46
     - 16.35
     - 30.80
     - 534.1
     - 53.02
     - 0.581
   * - bootstrap gate, bottom of the range
     - 14.46
     - 16.35
     - 30.80
     - 534.1
     - 58.30
     - 0.528
   * - sum_driver gate
     - 8.62
     - 73.93
     - 82.55
     - 941.0
     - 102.69
     - 0.804

The input switch's boosted node carries 14.5 fF of wiring against the 5 fF that
doc/sizing.rst assumed, most of it to vss (5.5 fF), vdd (2.9 fF), the top plate
(1.4 fF), the switch's p-well (1.4 fF) and the cascode node (1.3 fF). The
first bootstrap carried 11.8 fF. Cp_eff lies well above the counted Cp, by
22 to 28 fF in the bootstrap and 20 fF in the driver. The count leaves out the
top plate of Cboot, which joins the boosted node while tracking and has its own
wiring (10.9 fF to vss in the bootstrap with 21 units, 12.6 fF in the
sum_driver), the gate of Mcharge, the junctions of the drawn diffusions and,
in the bootstrap, the sense node behind Msense. The top plate is precharged to
vdd, so its wiring costs less alpha than the same capacitance on the gate. The
bootstrap's ratio of 0.53 sits close to the factor of 2, and it is this
uncounted load that brings it there.

The sum_driver cell holds only the driver, so its extracted gate lacks the
sum_gate wiring to the six switch groups of the sampler. The 34-unit sizing
above allowed about 10 fF for that wiring. With 37 units at ff_hot alpha stays
at 0.9 up to a Cp_eff of 941.0 x (1 / 0.9 - 1) = 104.6 fF, and the cell alone
reads 102.7 fF, so only about 1.9 fF is left. 10 fF more would take about
(102.7 + 10) x 9 / 25.43 = 40 units, so the driver's count must be read again
on the extracted sampler. The input switch's boosted node lies wholly inside
the bootstrap cell with its Mswitch, so the sampler should add little to it.

In the sampler the sum_gate wiring reaches 38.0 fF, and the driver now draws
56 units. ``make build/reports/alpha_block.txt`` holds the three boosted gates
of the extracted block to 0.9 at ff_hot, the corner with the least alpha on
the cells. It runs ``benches/alpha_block.sp`` (``signoff sim
signoff/sampler.toml alpha_block --corner ff_hot``), which reads the gates of
both input bootstraps and sum_gate in the whole block, with inp at the top and
inn at the bottom of the input range, and ``benches/alpha_report.py --bench
alpha_block --corner ff_hot`` prints the figures and fails the target below
0.9. The run takes about 40 s on one core, extraction included.

.. list-table::
   :header-rows: 1

   * - Boosted gate at ff_hot
     - Extracted cells (``alpha.txt``)
     - Extracted sampler (``alpha_block.txt``)
   * - input switch, bottom of the range (alpha_lo)
     - 0.90120
     - 0.90055
   * - input switch, top of the range (alpha_hi)
     - 0.90937
     - 0.90794
   * - sum_gate (alpha_driver)
     - 0.92539 (no sum_gate wiring)
     - 0.90599

Both columns come from the ``.ci/run`` of commit 6a6dd71, with 21 Cboot units
in each bootstrap and 56 in the driver. The sampler takes 0.0007 off
alpha_lo and 0.0014 off alpha_hi, so the block's wiring to the bootstraps'
out buses adds little to the boosted node, as expected, and it takes 0.019 off
alpha_driver through the 38.0 fF of sum_gate wiring. alpha_lo keeps only
0.0005 of margin at ff_hot.

Clock timing
------------

phi1 is high for 10 ns of each 25 ns period (fs = 40 MHz). phi1e rises with
phi1 and falls 0.3 ns before it. The block makes its own complements with two
inverters in series on each clock. phi1_b and phi1_d come from phi1 and drive
the input switch bootstraps, and phi1e_b and phi1e_d come from phi1e and drive
the sum-side driver. Both chains are the same, so the 0.3 ns offset is kept.

Every binding row of the specification is met with ideal clock sources of 50 ps
edges straight at the phi1 and phi1e pins, which is how the thd, settle, stress
and mc benches clock the block. The clock generator is not part of this
release, and no bench drives the pins through a gate. With the slower edges of
a standard-cell buffer on the block's own supply, several ns at the pins, the
settling row fails under mismatch at ss, 1.08 V, -40 C. A run outside the
benches, with a sky130_fd_sc_hd__buf_4 driving each pin, showed this, and the
benches do not repeat it.

The falling edges set the sampling instant. We count a switch as off once its
gate is less than 0.7 V above its source. On signoff's extraction of the block
(Smoke test) the sum-side switches are off 0.35 ns (ff_cold) to 0.68 ns
(ss_lv_cold) after phi1e falls, and the input switch at the top of the range
turns off 0.40 ns (ff_hot) to 0.66 ns (ss_lv_cold) after them. The sum side
therefore opens first at every corner and alone defines the sample. The input
switch at the top of the range still conducts until 1.34 ns after phi1e falls
at ss_lv_cold, so a next stage must not start driving the in-side plates before
then.

The boosted gates take a while to rise after the clock. The input switch gate
passes 1.0 V 1.17 ns (ff_cold) to 2.64 ns (ss_lv_cold) after phi1 rises, and
sum_gate passes 1.2 V after 1.09 ns (ff_cold) to 2.69 ns (ss_lv_cold).
On the schematic netlist, which has no wiring, each time above is a fifth to
three quarters of the drawn block's (``signoff sim signoff/sampler_smoke.toml
smoke`` at the ten corners, commit 64c9abf), so the schematic's times are not
the ones to design with.

At the end of track the input bootstraps keep an order. phi1_b starts the
pull-down of the boosted node one inverter delay after phi1 falls, phi1_d
falls one delay later, and bottom_drive turns Mbottom and Mbulk_hold on only
once the node is down. The sum-side driver takes no care of order: phi1e_b
turns its Mbottom on while its boosted node still holds its Minput on, so vcm
is tied to vss for a moment. All of this happens after the sum side has taken
the sample, so the held charge is not moved.

Netlist
-------

``make build/spice/sampler.spice`` runs xschem in batch mode with
``xschem/xschemrc``, which loads the kit's settings and adds the ``xschem``
folder to the symbol path. xschem needs a settings folder under HOME, so the
target points HOME at ``build/xschem/home``, and it keeps the undo buffer in
memory so that parallel runs do not collide. xschem writes m=1 on every
instance. Our own symbols have a format without m, and
``python3 -m resin.schematic`` fails the target if any instance of a subcircuit
defined in the netlist carries an m. The target takes about 0.3 s.

Smoke test
----------

``benches/sampler_smoke.sp`` applies a full-scale step from -0.5 V to +0.5 V
differential in a hold phase and reads the next track and hold phases, with a
10 ps step. ``signoff sim signoff/sampler.toml smoke --corner CORNER`` runs it
on signoff's extraction of the drawn block, and ``signoff sim
signoff/sampler_smoke.toml smoke --corner CORNER`` on the schematic netlist for
design work. The track error is read 0.2 ns before phi1e falls, the hold step
at mid-hold against that, and the drift over the following 7 ns. The deck also
reads when the sum-side switches and the input switch at the top of the range
turn off after phi1e falls, and when the boosted gates rise after phi1 (Clock
timing). The table below is the extracted block's, from
``signoff sim signoff/sampler.toml smoke -j 6`` at commit 64c9abf.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha at vcm + 0.25 V
     - alpha at vcm - 0.25 V
     - alpha of sum_gate
     - b1 hold step (mV)
     - c1 hold step (mV)
     - sum side off (ns)
     - input switch off after it (ns)
     - input gate at 1.0 V (ns)
     - sum_gate at 1.2 V (ns)
   * - tt
     - 0.930
     - 0.918
     - 0.927
     - -1.31
     - -3.60
     - 0.44
     - 0.47
     - 1.45
     - 1.36
   * - ss_cold
     - 0.939
     - 0.926
     - 0.936
     - -0.69
     - -2.76
     - 0.54
     - 0.57
     - 1.80
     - 1.69
   * - ss_hot
     - 0.932
     - 0.916
     - 0.929
     - -0.77
     - -2.87
     - 0.54
     - 0.56
     - 1.77
     - 1.68
   * - ff_cold
     - 0.924
     - 0.914
     - 0.922
     - -1.94
     - -4.49
     - 0.35
     - 0.41
     - 1.17
     - 1.09
   * - ff_hot
     - 0.911
     - 0.897
     - 0.906
     - -1.86
     - -4.54
     - 0.36
     - 0.40
     - 1.26
     - 1.22
   * - sf_cold
     - 0.930
     - 0.917
     - 0.927
     - -1.73
     - -3.78
     - 0.47
     - 0.43
     - 1.72
     - 1.62
   * - sf_hot
     - 0.924
     - 0.909
     - 0.919
     - -1.49
     - -3.74
     - 0.44
     - 0.42
     - 1.60
     - 1.52
   * - fs_cold
     - 0.934
     - 0.925
     - 0.932
     - -0.78
     - -3.31
     - 0.45
     - 0.54
     - 1.34
     - 1.27
   * - fs_hot
     - 0.917
     - 0.904
     - 0.915
     - -1.32
     - -3.67
     - 0.45
     - 0.50
     - 1.45
     - 1.43
   * - ss_lv_cold
     - 0.936
     - 0.918
     - 0.933
     - 0.27
     - -2.00
     - 0.68
     - 0.66
     - 2.64
     - 2.69

At every corner the voltage across each array is within 0.08 mV of the 0.5 V
input 0.2 ns before phi1e falls (the most at fs_hot), and it drifts by at most
0.0051 mV over 7 ns of hold. The boosted gates reach about alpha (VDD + vin)
as planned. The input switch's alpha falls toward the bottom of the input
range, because more channel charge is drawn from Cboot there, and at ff_hot it
reads 0.897 at vcm - 0.25 V, below the 0.9 that doc/sizing.rst holds at the top
of the range. The deck also prints a droop, the fall of each boosted gate from
3 ns into the track phase to its end. On the extracted block the input switch
gate is still rising 3 ns into track at nine of the ten corners (by 484 mV more
at ss_lv_cold), so that figure is not tabulated.

The step was checked at the same commit with copies of the deck that change
only the ``tran`` step and add a ``wrdata`` line, run through a configuration
with the cells and solver of ``signoff/sampler.toml``. Every switching time agrees within 1.5 ps
between 10 ps and 2 ps at all ten corners, and between 10 ps and 1 ps at tt
and ss_lv_cold, and every alpha agrees to four digits. The c1 hold step
agrees within 0.013 mV. The b1 hold step moves most at tt, where it reads
-1.31 mV at 10 ps, -1.17 mV at 2 ps and -1.29 mV at 1 ps, so it is known to
about 0.1 mV there. At the other corners it moves by 0.013 mV at most.

Benches
-------

The thd, settling, stress, feedthrough, dac_ratio and mc_yield rows of
``signoff/sampler.limits.toml`` are measured by the benches in ``benches/``,
which ``signoff run signoff/sampler.toml`` runs at every corner of the limits
file (mc_yield at ss_lv_cold alone, as its row says). They ran on the
schematic's netlist until the layout existed, and now run on signoff's RC
extraction of the drawn block with ngspice's KLU solver (Block layout,
Extraction). The figures of the sections below are the schematic's unless
they say otherwise. The ktc bench measures the stretch row
ktc_snr, which is printed and gates nothing. The overlap bench measures a
figure of our own that no row of the specification holds, and
``make build/reports/overlap.txt`` holds it instead (see End-of-track
overlap). The thd, settle, stress, mc and overlap benches clock the block as
described under Clock timing, from ideal sources with 50 ps edges and the first
rising edge at 7.5 ns. The hold and dac benches
keep both clocks at 0 V and the ktc bench holds them at vdd, as described in
their sections below. Every bench other than dac ties the sixteen DAC drive
nets to vcm.

.. list-table::
   :header-rows: 1

   * - Bench
     - Files
     - Figure
     - What it reads
   * - thd
     - ``thd.sp``, ``thd_post.py``
     - thd.thd_dbc
     - 128 mid-hold samples of the voltage across b1 and across c1
   * - settle
     - ``settle.sp``, ``settle_post.py``
     - settle.error_pct
     - the voltage across b1 and across c1 as phi1e starts to fall
   * - stress
     - ``stress.py``, a command bench
     - stress.vgs_vgd_max_v
     - the gate, source and drain of every MOSFET
   * - hold
     - ``hold.sp``, ``hold_post.py``
     - hold.feedthrough_db
     - the in-side plates xp and xn in hold against a tone on the inputs
   * - ktc
     - ``ktc.sp``, ``ktc_post.py``
     - ktc.snr_db
     - the noise across b1 and across c1 while tracking, integrated over frequency
   * - dac
     - ``dac.sp``, ``dac_post.py``
     - dac.unit_error_pct
     - the charge that each DAC drive plate alone puts on the summing nodes
   * - overlap
     - ``overlap.sp``, ``overlap_post.py``
     - overlap.overlap_fc
     - the charge through Minput after phi1 falls, and the charge drawn from
       each input in one period

The thd and settle benches read the held output as the voltage across each
array, as defined under Operation, never the in-side plates alone, and their
figure is that of the worse array.

THD
~~~

``thd.sp`` applies a 1.0 Vpp differential tone (0.25 V peak on each side of
vcm) at 31/128 of fs, which is 9.6875 MHz, with a 50 ps maximum step and
reltol = 1e-4. Because tracking starts 7.5 ns into each period, mid-hold falls
on multiples of 25 ns, and ``linearize`` with the 25 ns step of the ``.tran``
line lands exactly on the samples. The first two periods are left to warm up,
and the 128 samples from 75 ns to 3250 ns are written to ``thd_samples.txt``.

``thd_post.py`` takes the FFT of each array's record without a window. The
record holds exactly 31 tone cycles, so harmonics 2 to 9 each fall into their
own bin of the first Nyquist zone (the 3rd harmonic at 93/128 of fs folds to
bin 35, for example). THD is the sum of their powers over the fundamental's. As
a second method the script fits the fundamental and the same eight harmonics to
the same samples by least squares and prints the larger difference of the two
arrays as fit_difference_db. With coherent samples the fit's sines are
orthogonal, so the two agree within 0.0001 dB at every corner, well within the
0.5 dB asked of them, and the tests check the same agreement on a record with
added noise. A record that does not hold 128 samples one period apart fails the
run.

At a 50 ps step the figure is not converged, and it can read several dB either
side of a finer run. CI keeps 50 ps only as long as it never reads more than
1 dB better than a 10 ps run at the corner with the least THD margin. The 10 ps
runs were made with
``signoff sim signoff/sampler.toml thd --corner CORNER --at tmax=10p`` at every
corner, and the 50 ps figures are those of the full signoff run.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 ps (dBc)
     - 10 ps (dBc)
     - 50 ps minus 10 ps (dB)
   * - tt
     - -84.77
     - -89.24
     - +4.47
   * - ss_cold
     - -89.10
     - -91.19
     - +2.09
   * - ss_hot
     - -95.93
     - -91.12
     - -4.81
   * - ff_cold
     - -84.80
     - -88.40
     - +3.59
   * - ff_hot
     - -92.16
     - -96.77
     - +4.61
   * - sf_cold
     - -91.84
     - -91.64
     - -0.20
   * - sf_hot
     - -88.95
     - -96.27
     - +7.32
   * - fs_cold
     - -92.65
     - -92.05
     - -0.60
   * - fs_hot
     - -86.77
     - -86.70
     - -0.06
   * - ss_lv_cold
     - -94.55
     - -105.84
     - +11.30

A positive difference means that the 50 ps run reads worse. The least margin
is at fs_hot, where the 50 ps figure reads 0.06 dB better than the 10 ps one,
so the 50 ps step holds there. 5 ps runs give -86.62 dBc at fs_hot and
-89.16 dBc at tt, within 0.1 dB of the 10 ps figures, so the 10 ps column is
converged and is the one to quote on a datasheet. At ss_hot the 50 ps figure
reads 4.8 dB better than the 10 ps one, with 31 dB of margin left. The hand HD3
estimate of doc/sizing.rst is worst at ss_lv_cold, but at 10 ps that corner
gives the lowest THD of all (-105.84 dBc).

One THD run takes the following wall time on one core, measured with
``time signoff sim -j 1 signoff/sampler.toml thd --corner CORNER`` (with
``--at tmax=10p`` for the finer step) while one other ngspice job ran on the
machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - thd.thd_dbc (dBc)
     - Wall time (s)
   * - tt
     - 50 ps
     - -84.77
     - 43.3
   * - tt
     - 10 ps
     - -89.24
     - 153.7
   * - ss_lv_cold
     - 50 ps
     - -94.55
     - 39.1
   * - ss_lv_cold
     - 10 ps
     - -105.84
     - 169.5

Settling
~~~~~~~~

``settle.sp`` holds the input at -0.5 V differential for two periods and steps
it to +0.5 V at mid-hold (75 ns), so the next track phase, from 82.5 ns, must
carry the arrays across the whole range. The error of each array is read at
92.2 ns, where phi1e starts to fall, against the input at that instant, and is
given in % of the 1.0 V step. The deck measures the error itself rather than
the held value, because ngspice's ``meas`` keeps seven digits, which would
round a 3 nV error on a 0.5 V value away. The run covers only 92.2 ns, so it
uses a 10 ps step.

``settle_post.py`` picks the worse array and fits the time constant of each
array's error on the stretch where it falls from 1 % to 0.01 % of the step
(tau_b1_ns and tau_c1_ns). The fit is compared below with the series-R estimate
R_main C_total + R_sum C_c1 of the settling budget in ``doc/sizing.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_main C_total + R_sum C_c1 (ns)
     - b1 fit (ns)
     - c1 fit (ns)
     - estimate over fit
   * - tt
     - 0.241
     - 0.193
     - 0.192
     - 1.25
   * - ss_cold
     - 0.225
     - 0.210
     - 0.209
     - 1.07
   * - ss_hot
     - 0.355
     - 0.336
     - 0.335
     - 1.06
   * - ff_cold
     - 0.172
     - 0.117
     - 0.117
     - 1.46
   * - ff_hot
     - 0.272
     - 0.192
     - 0.191
     - 1.42
   * - sf_cold
     - 0.172
     - 0.140
     - 0.138
     - 1.23
   * - sf_hot
     - 0.280
     - 0.227
     - 0.226
     - 1.23
   * - fs_cold
     - 0.230
     - 0.183
     - 0.182
     - 1.25
   * - fs_hot
     - 0.348
     - 0.291
     - 0.291
     - 1.19
   * - ss_lv_cold
     - 0.315
     - 0.301
     - 0.298
     - 1.05

The estimate is within a factor of 1.5 of the fit at every corner. It uses the
high capacitor corner's load everywhere, so it agrees best at the corners that
have that load (1.05 at ss_lv_cold, 1.07 at ss_cold), and reads 1.46 at
ff_cold, whose units are 25.4 fF rather than 35.1 fF. The 9.7 ns of track is
more than 28 time constants at every corner, and the error at 92.2 ns is below
0.0002 % everywhere, largest at fs_hot and ff_hot. At fs_hot a 5 ps step
(``signoff sim signoff/sampler.toml settle --corner fs_hot --at tmax=5p``)
gives 0.000193 % against 0.00019 % at 10 ps.

Stress
~~~~~~

``stress.py`` is a command bench, because it must list every device. It reads
the MOSFETs of ``$SIGNOFF_NETLIST`` through every subcircuit below sampler (the
xschem netlist holds the bootstrap and sum_driver subcircuits), or from one
flat subcircuit as Magic extracts it, and names each terminal as ngspice does
(``xdut.xboot_p.top``, for example). The deck starts from power-up with
``uic``, so every node, both plates of every bootstrap capacitor included,
starts at 0 V. vdd ramps from 0 V to the corner's supply in 100 ns with phi1,
phi1e and vcm following it, and from then on the input steps across the whole
1.0 V differential range at every mid-hold until 400 ns. Only the terminal nodes
are saved. The script takes the largest \|Vgs\| and \|Vgd\| of every device from
the node table and prints the worst with the device that has it. A MOSFET line
it cannot read, an instance of an unknown subcircuit, a node missing from the
table and an ngspice error each fail the run. The transient uses a 25 ps step,
because with a 20 ps step ngspice stopped with a timestep too small on the
clock edge at 82.5 ns on a test netlist. ``--step-ps`` sets a finer step.

The 25 ps step reads a little low. At fs_cold,
``signoff sim signoff/sampler.toml stress --corner fs_cold`` gives 1.7025 V,
and the same bench with ``--step-ps 10`` and ``--step-ps 5`` (run from a
scratch copy of the configuration) gives 1.7143 V and 1.7141 V on the same
device, so 1.714 V is the figure. The 12 mV between the steps is far smaller
than the 0.27 V left to the 1.98 V limit, so CI keeps 25 ps. The 5 ps run took
37.5 s on one core.

The worst device is in the sum-side driver at every corner. It is Mlink_down
(xdut.xdriver.xmlink_down), between its gate on phi1e_d and the bottom plate of
the driver's bootstrap capacitor, and at ss_cold and sf_hot it is Mlink_reset,
between the same gate and the link node that Mlink_down ties to that plate. The
bottom plate dips below ground when tracking starts, to -0.51 V at fs_cold,
before Minput lifts it to vcm. As a second reading,
``python3 benches/stress.py sampler --meas xdut.xdriver.xmlink_down`` adds a
``meas`` of the device's own vgs and vds at fs_cold. It reads 1.7018 V for
\|Vgs\| and 1.6976 V for \|Vgd\|, against 1.7025 V and 1.6970 V from the node
table.

Hold feedthrough
~~~~~~~~~~~~~~~~

``hold.sp`` keeps phi1 and phi1e at 0 V for the whole run, so the block stays
in hold, and ties the sum-side plates (b1p, b1n, c1p, c1n, sump and sumn) to
vcm along with the DAC drive nets. The inputs carry the tone of the THD bench,
1.0 Vpp differential at 31/128 of fs (9.6875 MHz). The figure
hold.feedthrough_db is the amplitude of v(xp) - v(xn) at the tone over the
amplitude of v(inp) - v(inn), in dB.

In hold the in-side plates float, and an operating point would leave them
wherever the leakage balances. A study run of the deck without the resistors
below put them at 0.095 V at tt and 0.35 V at ff_hot. A real hold starts from
a sample, so the deck holds xp and xn at vcm through 100 Mohm resistors, as
after a mid-scale sample. At the tone such a resistor is 2.3e-4
of the admittance of a 712 fF plate (the low capacitor corner), which moves the
figure by less than 1e-6 dB.

The transient warms up for 400 ns and then runs exactly 31 tone periods
(3.2 us) with a 1 ns maximum step, and ``linearize`` writes 1024 points of it,
3.125 ns apart, to ``hold_record.txt``. ``hold_post.py`` takes the DFT of the
input and of the plates without a window and reads the tone in bin 31. It
prints the level as feedthrough_db and the phase of the plates against the
input as phase_deg. A record that does not hold 1024 points at that spacing, an
input tone more than 1 % off 0.5 V, or plates that do not move at all fail the
run.

With the dummies in place the schematic reads -110 to -117 dB, about 50 dB
below the limit, so we checked how far the transient can be trusted there.

* The deck runs the transient a second time with the same tone on both inputs
  (``alterparam side_n = 1``). The block is symmetric, so it then has no
  differential signal at all, and the tone bin is printed as floor_db. It lies
  at -247.6 dB or lower at every corner. This shows that the deck and the post
  script add no differential signal of their own. It does not bound the
  solver's error on a differential tone, because the two sides of a symmetric
  run make the same numerical error, so the step and reltol runs below are the
  evidence for convergence. The largest bin away from DC, the tone and harmonics 2
  to 9 is printed as spur_db, and it is at most -166.9 dB (the 11th harmonic at
  ff_hot).
* At fs_hot, the corner with the highest figure, a 0.1 ns step, reltol = 1e-6
  and a 2 us warm-up each move the figure by at most 0.003 dB (table below).
* The deck also runs an ``.ac`` at the tone about the same operating point and
  prints ac_feedthrough_db, and the post script prints the transient figure
  minus it as ac_difference_db. The two agree within 0.02 dB at the cold
  corners. At the hot corners the transient reads up to 2.4 dB lower (ff_hot),
  because the model's coupling through an off switch changes sign where its
  source and drain swap, which here happens at every zero crossing of the
  input, and the ``.ac`` sees only one side of it.

.. list-table::
   :header-rows: 1

   * - Run at fs_hot
     - hold.feedthrough_db (dB)
   * - ``signoff sim signoff/sampler.toml hold --corner fs_hot`` (1 ns step)
     - -109.785
   * - the same with ``--at tmax=0.1n``
     - -109.788
   * - the same with ``--at reltol=1e-6``
     - -109.785
   * - the same with ``--at warmup=2u``
     - -109.785

The figure is therefore a converged reading of the schematic, good to about
0.01 dB. What it cannot show is the layout. Over C_total, the worst reading
stands for a coupling of 2.7 aF (10^(-109.785/20) x 840.9 fF at fs_hot), where
the architecture budgets Cds,eff at 0.3 fF. That budget is a one-sided bound on
the extracted switch and its wiring, and it cannot be checked until the sampler
layout exists.

The residual is at +90 degrees to the input at every corner but ff_hot and
fs_hot (98 and 97 degrees there), so it is not the capacitive path that the
dummies cancel. In a study copy of the netlist with the gates of the six
Mswitch fingers on an ideal 0 V source (run once at tt and not kept in the
project) the figure fell from -113.5 dB to -135.1 dB.
The input couples through the switch's gate overlap into its own gate, which
in hold is held low only through Mcascode and Mpull_down, and from there into
the plate. The dummies have their gates on vss, so they do not cancel this
path.

One run takes 5.4 s of wall time on one core at tt and 4.9 s at ss_lv_cold
(``time signoff sim -j 1 signoff/sampler.toml hold --corner CORNER``), and
33.8 s at tt with the 0.1 ns step, while other jobs kept the machine's load
near 8. CI keeps the 1 ns step.

Hand check on one path
~~~~~~~~~~~~~~~~~~~~~~

With the dummies in place the two inputs cancel, so the feedthrough says little
about the switch itself. ``python3 benches/hold_check.py [--corner CORNER]``
therefore copies the netlist with the drain of every Mdummy finger moved off
xp and xn to a net of its own, runs the hold deck on the copy in plain ngspice
and compares the reading with Cds / C_total. It runs the unchanged netlist as
well, and exits non-zero if the two figures are more than 3 dB apart or the
phase of the reading does not match the sign of Cds.

C_total is the sum of the MIM units that the netlist puts on xp (28 of them),
each measured by an ``.ac`` run at the corner. Cds is not one number in the
kit's model. With the input 5 mV below the plate the off switch couples
5.19 aF into the plate at tt, and with the input 5 mV above it -3.51 aF. The
script therefore runs an ``.ac`` of the six fingers at the hold bias (gate and
bulk on vss, plate at vcm) at 50 input levels across vcm +- 0.25 V, integrates
the coupling into the plate's charge and takes the fundamental of that charge
for a full-scale sine. With 250 levels the hand figure moves by 0.02 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - Cds, fundamental over the swing (aF)
     - -2.04
     - -21.39
   * - C_total (fF)
     - 840.9
     - 712.1
   * - Cds / C_total (dB)
     - -112.29
     - -90.45
   * - bench without the dummies (dB)
     - -109.90
     - -90.44
   * - its phase against the input (degrees)
     - 138.6
     - 174.7
   * - its part in phase with the input (dB)
     - -112.40
     - -90.47
   * - bench minus hand (dB)
     - 2.39
     - 0.01
   * - bench with the dummies (dB)
     - -113.54
     - -110.90

At ff_hot the hand figure and the bench agree within 0.01 dB. At tt the reading
is 2.4 dB above the hand figure because of the gate path described above,
which adds a part at right angles to the input. The part in phase with the
input matches Cds / C_total within 0.11 dB. ``tests/test_hold_check.py`` runs
the check at tt in about 20 s and requires the 3 dB match, the matching sign
and the in-phase part within 0.5 dB. The dummies gain only 3.6 dB at tt,
where the gate path dominates, and 20.5 dB at ff_hot.

Cds,eff on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture bounds Cds,eff, the net coupling of the inputs into a held
plate, at 0.3 fF on the extracted block. ``benches/cds_eff.py`` reads it from
a run of the hold bench on the extracted block as the feedthrough times
C_total, where C_total is the sum of the MIM units on xp at the corner, found
as in the hand check above (712.1 fF at ff_hot, 984.1 fF at the ss corners).
``make build/reports/cds_eff.txt`` runs the bench at every corner (``signoff
sim signoff/sampler.toml hold -j 2 --out build/signoff/hold``) and then the
script, which prints each corner and the greatest figure. It fails above
0.3 fF and on a missing corner or an unreadable figure. A phase near 0 degrees
means that the switches couple more than the dummies, and a phase near 180
degrees the reverse.

The devices themselves add almost nothing. Each dummy is the same six 2 um
fingers as its switch, so their model Cds cancels to about 2 aF, as the
schematic with the dummies reads above. What is left is the wiring, which
Magic extracts as C elements between the nets. On each plate the coupling to
its own input is that of the switch and the coupling to the other input is
that of the dummy, and Cds,eff is the mean of the two plates' differences.

.. list-table::
   :header-rows: 1

   * - Extracted coupling (fF)
     - Dummy buses on adjacent tracks
     - Dummy buses one track apart
   * - xp to inp (switch)
     - 3.712
     - 3.718
   * - xp to inn (dummy)
     - 4.256
     - 3.807
   * - xn to inn (switch)
     - 4.025
     - 4.028
   * - xn to inp (dummy)
     - 4.264
     - 3.876
   * - mean difference
     - -0.391
     - +0.031

The dummy cell first had its source bus on the track next to its drain bus,
with the drain port on the west side. The two buses then ran side by side
over the whole finger row, and Magic gave the dummy cell alone 4.00 fF from
source to drain against 3.63 fF for the input switch inside the bootstrap
cell. Each dummy now has a free track between the buses and both ports on the
east side, and the cell alone reads 3.61 fF. The ports, the nets and the
routes of the block are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_total (fF)
     - Before, hold.feedthrough_db (dB)
     - Before, Cds,eff (fF)
     - Now, hold.feedthrough_db (dB)
     - Now, Cds,eff (fF)
   * - tt
     - 840.9
     - -67.437
     - 0.3572
     - -88.601
     - 0.0312
   * - ss_cold
     - 984.1
     - -68.697
     - 0.3616
     - -89.952
     - 0.0313
   * - ss_hot
     - 984.1
     - -68.700
     - 0.3614
     - -89.821
     - 0.0318
   * - ff_cold
     - 712.1
     - -66.120
     - 0.3520
     - -87.217
     - 0.0310
   * - ff_hot
     - 712.1
     - -66.116
     - 0.3522
     - -87.246
     - 0.0309
   * - sf_cold
     - 840.9
     - -67.424
     - 0.3577
     - -88.638
     - 0.0311
   * - sf_hot
     - 840.9
     - -67.426
     - 0.3576
     - -88.589
     - 0.0313
   * - fs_cold
     - 840.9
     - -67.448
     - 0.3567
     - -88.602
     - 0.0312
   * - fs_hot
     - 840.9
     - -67.444
     - 0.3569
     - -88.552
     - 0.0314
   * - ss_lv_cold
     - 984.1
     - -68.699
     - 0.3615
     - -89.895
     - 0.0315

The figures come from ``signoff sim signoff/sampler.toml hold -j 2`` at every
corner on the block before and after the change of the dummy cell, read by
``python3 benches/cds_eff.py RUN``. Cds,eff was over the bound at every corner
before (0.352 to 0.362 fF) and is now 0.031 to 0.032 fF, greatest at ss_hot.
The phase moved from 179 degrees to between 5 and 13 degrees, so the switches
now couple a little more than the dummies.

Note that the plate carries 79 fF of wiring beside its MIM units, which also
divides the coupled charge. The figure over C_total alone is therefore about
10 % below the coupling itself at ff_hot and 7 % below it at the ss corners.
As a second method, the summed couplings over C_total plus that wiring
(``--extracted`` prints both sums) give -66.12 dB at ff_hot and -68.69 dB at
ss_cold for the old dummies, against -66.116 dB and -68.697 dB from the
bench. For the present block they give -88.10 dB at ff_hot against
-87.25 dB. The bench reads 10 % more there, because the 2 aF of the devices
and the gate path at right angles to the input (phase 8 degrees) now count
against a coupling of only 31 aF.

On the extracted block the common-mode run of the hold deck no longer reads a
floor. Its floor_db is -67 dB with the old dummies and -68.5 to -70 dB with
the present ones, because the laid-out plates take a common tone unequally
(in the table above xp takes 3.718 + 3.807 = 7.53 fF from the two inputs and
xn 4.028 + 3.876 = 7.90 fF). That figure is a real
common-mode to differential conversion of the block, not an error of the deck,
so the schematic's argument above for floor_db holds only for the schematic.

Monte Carlo
~~~~~~~~~~~

The mc_yield row asks that at least 38 of 40 fixed-seed samples at ss_lv_cold
meet both the thd and the settling rows. ``mc.sp`` makes each sample in one
transient. The input holds -0.5 V differential until mid-hold at 75 ns and then
steps to +0.5 V, and the error across each array is read at 92.2 ns, as in the
settle bench. At 100 ns the 1.0 Vpp differential tone of the thd bench takes
over from its crest, so the input has no second jump. Three tone periods are
left to warm up, and the 128 mid-hold samples from 175 ns to 3350 ns make the
THD record. The whole transient runs with the thd bench's 50 ps maximum step
and reltol = 1e-4.

``mc_post.py`` reads the two settling errors from run.log and the mid-hold
samples from ``mc_samples.txt``, takes the THD of each array with the FFT of
``thd_post.py``, and prints ``meets = 1`` only when the worse THD is at or
below the thd row's limit and the worse error is at or below the settling
row's. It reads both limits from ``signoff/sampler.limits.toml`` with tomllib
and fails when either row, its figure name or its max is missing. The worse
THD and the worse error are printed beside mc.meets as ``thd_dbc`` and
``error_pct``, so the samples show that mismatch moves them.

Without mismatch (``signoff sim signoff/sampler.toml mc --corner ss_lv_cold
--samples 0``) the mc bench reads -94.34 dBc and 1.34e-06 % of full scale. The
thd bench at the same corner and step reads -94.55 dBc and the settle bench
(10 ps) 1.9e-07 %. The 50 ps step reads the settling error several times too
high and the THD a few dB too high, which is on the safe side for both rows.
Two mismatch samples at both steps:

.. list-table::
   :header-rows: 1

   * - Sample
     - thd_dbc, 50 ps
     - thd_dbc, 10 ps
     - error_pct, 50 ps
     - error_pct, 10 ps
   * - 1
     - -98.909
     - -102.154
     - 1.34e-06
     - 4.88e-07
   * - 2
     - -97.466
     - -102.411
     - 5.29e-06
     - 9.53e-08

The 50 ps figures come from ``make mc500`` (samples 1 and 2 of the 500) and
the 10 ps figures from ``signoff sim signoff/sampler.toml mc --corner
ss_lv_cold --samples 2 --at tmax=10p``. The fine step moves each figure by
less than 5 dB and 1e-05 %, against margins of more than 37 dB and 0.049 %, so
CI keeps 50 ps. One sample takes 44.0 s of wall time on one core at 50 ps
(``signoff sim ... mc --corner ss_lv_cold --samples 0 -j 1``, the whole
command) and about 160 s at 10 ps.

``make mc500`` runs 500 samples with the same seeds outside CI,
``signoff sim signoff/sampler.toml mc --corner ss_lv_cold --samples 500``, and
``mc_yield.py`` reports the yield of the thd and settling rows and of mc.meets
from the post.log of every sample folder. It fails when a sample folder is
missing or a figure cannot be read, and when a sample's mc.meets disagrees
with its own two figures. It also prints the worst second harmonic of the 500
records, against the -70 dBc that the sizing allows HD2 under mismatch.

In CI, ``signoff run signoff/sampler.toml`` runs the 40 samples of the row and
reads a yield of 1 (40 of 40). Over those 40 the worst THD is -87.684 dBc
(sample 4) and the worst settling error 6.9e-06 % (sample 18), from
``python3 benches/mc_yield.py build/signoff/sampler/spec/mc 40`` on the CI
run's folder. ``make mc500 MC_JOBS=4`` ran once, in 86 min 31 s of wall time
and 338 CPU minutes (40.6 s a sample), and wrote
``build/reports/mc500.txt``:

.. list-table::
   :header-rows: 1

   * - Row
     - Yield over 500
     - Worst sample
   * - thd
     - 1.0000 (500 of 500)
     - -86.866 dBc (sample 150)
   * - settling
     - 1.0000 (500 of 500)
     - 8.0e-06 % (sample 346)
   * - mc_yield (both)
     - 1.0000 (500 of 500)
     -
   * - HD2, against -70 dBc
     - 0 of 500 above
     - -87.499 dBc (sample 150)

Over the 500 samples the THD has a mean of -94.05 dBc with a standard
deviation of 2.65 dB, and the settling error a mean of 2.5e-06 %. The first 40
samples of ``make mc500`` use the same seeds as the CI row (sample 4 reads
-87.684 dBc in both). The worst sample is set by its second harmonic, which
the side-to-side mismatch brings in, and it stays 17 dB inside the -70 dBc
budget. All figures are at the 50 ps step, which reads THD a few dB worse than
10 ps.

CI budget
~~~~~~~~~

CI must end within 60 minutes on a 2-core machine. The times below come from
one ``.ci/run`` on a clean clone, pinned to 2 cores with ``taskset -c 0,1``,
an empty HOME and ``CI=true``. It took 1436 s (23 min 56 s) of wall time. The
time of each simulation is the span of its run folder's files, with two runs
sharing the two cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Time per run (s)
     - CPU time (s)
   * - thd (50 ps)
     - 10
     - 40.3
     - 396
   * - settle
     - 10
     - 4.3
     - 43
   * - stress
     - 10
     - 8.1
     - 80
   * - hold
     - 10
     - 4.2
     - 42
   * - dac
     - 10
     - 0.6
     - 6
   * - ktc
     - 10
     - 1.0
     - 10
   * - mc (ss_lv_cold)
     - 40
     - 40.4
     - 1627
   * - sampler spec, all rows
     - 100
     -
     - 2204 (1105 s of wall time)
   * - sampler faults (three planted)
     -
     -
     - 52 s of wall time
   * - unit tests
     -
     -
     - 164 s of wall time

The sampler's spec check takes 1105 s, the tests 164 s, and everything else
(installs, cells, the primitives configuration and the study reports) the
remaining 167 s. The mc row is three quarters of the spec's CPU time.

A second run on a later commit with the same benches took 1633 s (27 min 13 s)
pinned to 2 cores, with its spec check at 1239 s, while another ``.ci/run`` on
the machine's other six cores took 811 s beside it. The shared machine
slowed the 2-core run, so we take 24 to 27 minutes as the present figure.

With the bootstrap and sum_driver cells laid out, the kept schematic at 21 and
37 Cboot units, and the overlap, alpha and node capacitance reports in ``make
all``, ``.ci/run`` on a clean clone of commit 491450c took 2260 s (37 min 40 s)
pinned to 2 cores, while another ``.ci/run`` of the same commit took 1123 s on
the machine's other six cores beside it. Of the 2-core run, the unit tests took
259 s, the sampler's spec check 1636 s, its faults 86 s (bulk_via_open
included), DRC, LVS and extraction of the two cells 13 s, the overlap report
181 s and the alpha and node capacitance reports 46 s. The spec check runs the
same benches as before, and it took 1105 s and 1239 s in the two earlier
2-core runs, so part of the rise is the machine shared with the 6-core run and
part the larger Cboot. We have not timed it alone.

The total stood at about 38 of the 60 minutes while the spec check ran on the
schematic.

Since the block has a layout, every run of the spec check simulates a flat RC
netlist of the whole sampler, so we timed each bench again on the extracted
block. Each run was alone on one core of this machine (``taskset -c 7``),
with ``signoff sim CONFIG BENCH --corner tt -j 1 --out DIR``, and for mc
``signoff sim CONFIG mc --corner ss_lv_cold --samples 2 -j 1 --out DIR``.
Three set-ups were timed. The first two simulate signoff's extraction of the
block (``signoff extract signoff/sampler.toml sampler``, 7.1 s on one core),
with ngspice's default solver (Sparse 1.3) and with KLU. CONFIG is then a
scratch copy of ``signoff/sampler.toml`` under build/ without the
``extracted`` line, and for the default solver without the ``[spice]`` table
as well. The third is what ``signoff/sampler.toml`` runs now, the own
extraction described under Extraction (``make build/own/sampler.spice``, 1.5 to 2.1 s) with
KLU. A time in the table is the span of the deck in its run folder, and for
stress, a command bench, the time of the whole command. Where a bench was timed
twice, the larger time is given (the two differ by up to 28 %, with other jobs
on the machine's other cores). The default solver was timed on the block
of commit c21fce9, with 37 Cboot units in the driver, apart from its thd runs
at ss_cold, fs_hot and ss_lv_cold. Every other time is on the 56-unit block of commit
b8ae5db.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Default solver (s)
     - KLU (s)
     - Own extraction and KLU (s)
   * - thd (50 ps)
     - 10
     - 1413.5 (tt), 1186.9 (ss_cold), 1205.6 (fs_hot), 1363.6 (ss_lv_cold)
     - 240.3 to 287.2, 2683 for the ten corners
     - 123.6
   * - settle
     - 10
     - 139.6
     - 25.4 to 32.1, 286 for the ten corners
     - 14.1
   * - hold
     - 10
     - 130.1
     - 23.5 to 35.4, 285 for the ten corners
     - 13.9
   * - stress (25 ps)
     - 10
     - 253
     - more than 930 at ss_cold (stopped)
     - 33.4, or more than 20 minutes (see below)
   * - dac
     - 10
     - 4.7
     - 3.6 to 6.5, 50 for the ten corners
     - 1.9
   * - ktc
     - 10
     - 30.4
     - 31.9 (ktc keeps the sparse solver)
     - 6.3
   * - mc (ss_lv_cold), one sample
     - 40
     - not run, about 1300
     - 267 to 298
     - 117.7 to 123.8
   * - spec check, CPU time
     -
     - about 70,000
     - more than 14,700, stress left out
     - 6,884
   * - spec check, wall time on 2 cores
     -
     - about 10 hours
     - more than 2 hours
     - 57.4 minutes

The mc deck runs 3.35 us of transient at the 50 ps step, against 3.25 us for
thd, and with the own extraction one mc sample takes as long as one thd run.
The default solver's mc figure is therefore the thd time, not a run of its
own. A run of the spec check is one simulation a core, so its wall time on 2
cores is half its CPU time.

The rest of CI runs after or beside the spec check and adds the following wall
time on 2 cores with the own extraction and KLU. The unit tests, the overlap
report and the alpha and node capacitance reports are the figures of the
2-core ``.ci/run`` of commit 491450c above, and the last part is that of the
first ``.ci/run``. DRC, LVS and extraction took 14.1 s on one core (``signoff
run signoff/sampler.toml --only drc,lvs,pex``). The overlap report still runs on
the schematic, and the alpha report on the extracted bootstrap and driver
cells, so neither changes with the block. The sampler's faults are counted from
the table. sum_switch_open and bootstrap_quarter each rebuild the GDS (about
8 s) and the own extraction (2 s) and run the settling row at ten corners,
dac_summing_coupling does the same with the dac_ratio row, and bulk_via_open
rebuilds the bootstrap and runs LVS. Their THD forms run only at a release.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time on 2 cores (s)
   * - unit tests
     - 260
   * - sampler faults (CPU time about 350 s)
     - 175
   * - DRC, LVS and extraction of the sampler, bootstrap and sum_driver
     - 15
   * - own extraction of the sampler
     - 2
   * - overlap report (schematic, ten corners)
     - 181
   * - alpha and node capacitance reports
     - 46
   * - installs, primitive cells, the primitives configuration and the other
       reports
     - 167
   * - sum
     - 846

With the own extraction and KLU, CI therefore takes about 3,440 s for the spec
check and 850 s for the rest, or 71 minutes on 2 cores. With KLU on signoff's
extraction the spec check alone takes more than 2 hours, and with the default
solver about 10 hours. Neither remedy brings CI within 60 minutes, and the two
together do not either. The 40 mc samples are 41 of the 57 minutes of the spec
check. The own extraction also fails its judgement below, so it can't be
counted as a remedy at all.

Each remedy is judged like the step. At the corner with the least THD margin
it may read at most 1 dB better than what it replaces, and every row must pass
or fail alike under both. The figures below are ``signoff sim CONFIG thd
--corner C -j 1`` on the 56-unit block. The own extraction's figures are those
of ``signoff run signoff/sampler.toml --only spec -j 3`` on the same block, and
the KLU column on signoff's extraction is ``signoff sim CONFIG thd settle hold
dac stress ktc -j 1`` over the ten corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Default solver (dBc)
     - KLU (dBc)
     - Own extraction and KLU (dBc)
   * - ss_lv_cold
     - -71.392
     - -71.373
     - -75.739
   * - fs_hot
     - -71.502
     - -71.505
     - -74.393
   * - ss_cold
     - -73.179
     - -73.164
     - -77.382
   * - tt
     - not run
     - -78.386
     - -85.700

On signoff's extraction the least margin is at ss_lv_cold, with fs_hot
0.13 dB behind it. KLU reads 0.019 dB worse than the default solver there, 0.003 dB worse at fs_hot and
0.015 dB worse at ss_cold. On the block of commit c21fce9 the two solvers gave
-78.800 dBc (default) and -78.730 dBc (KLU) at tt and the same settling error,
0.0010119 % of full scale. KLU takes a fifth of the default solver's time for a
THD run, and it is kept for every run (``[spice] options = "klu"`` in
``signoff/sampler.toml``).

The own extraction reads 4.4 dB better than signoff's at ss_lv_cold, 2.9 dB at
fs_hot, 4.2 dB at ss_cold and 7.3 dB at tt, far past the 1 dB the judgement
allows. It leaves vss, vdd and the wells of the two input switches (well_p,
well_n) without resistance, and the THD of the extracted block depends on
that resistance by several dB. signoff's pex check passes the own extraction,
because it holds only the connectivity and the capacitance. By the
architecture's rule the own extraction can't stand in for signoff's.

.. list-table::
   :header-rows: 1

   * - Row
     - KLU, signoff's extraction
     - Own extraction and KLU
   * - thd
     - met, -71.373 dBc (ss_lv_cold)
     - met, -74.393 dBc (fs_hot)
   * - settling
     - met, 0.00783 % (fs_hot)
     - met, 0.0193 % (ss_lv_cold)
   * - stress
     - not measured, the ss_cold run stopped after 15 minutes
     - not measured, "Timestep too small" at tt
   * - feedthrough
     - met, -66.116 dB (ff_hot)
     - met, -66.393 dB (ff_hot)
   * - dac_ratio
     - missed, 0.41668 % (ff_cold)
     - missed, 0.41668 % (ff_cold)
   * - mc_yield
     - samples 1 to 9 met, the rest not run
     - met, 40 of 40
   * - ktc_snr (stretch)
     - not measured, the noise integral does not converge (tt)
     - not measured, the same

Every row that both set-ups measured passes or fails alike, but the figures
move in both directions. The own extraction reads the settling error 4.1 times
larger at ss_lv_cold (0.0193 % against 0.00469 %), and in the first 9 mc
samples it reads THD 3.2 to 4.9 dB better and the settling error 3.9 to 4.4
times larger. The dac_ratio miss is the same on both, since that row reads only
capacitance. With the default solver only thd (four corners) and settling (tt)
were run, because one default run of the spec check would take about 10 hours
of CPU time. On those, the two solvers agree within 0.07 dB on thd and to the
last printed digit on settling.

Two more effects limit what the 50 ps figures can tell. Magic writes the
elements of the own extraction in a different order on each run. Three
extractions of the same GDS hold the same elements (one capacitance differs in
its last digit) in three orders, and they gave -85.882, -85.700 and
-85.795 dBc at tt, a spread of 0.18 dB. The order also decides
whether the stress run at tt ends. With one order it took 33.4 s and read
1.4117 V. With the order of the full spec run it stopped after about 21
minutes with "Timestep too small" at 114 ns, and with a third order it was
still running after 26 minutes and was stopped. A stress run that stalls costs
more than the whole budget's margin, and a run that fails leaves the row
unmeasured. The own extraction's thd at tt reads -85.594 dBc at the 10 ps
step (436 s on one core) against -85.882 dBc at 50 ps on the same netlist, and
at fs_hot -74.314 dBc at 10 ps (463 s) against -74.393 dBc at 50 ps in the
spec run, so there the 50 ps step reads 0.08 dB better than 10 ps.

With signoff's extraction and KLU, ``.ci/run`` on a clean clone (empty HOME,
``CI=true``) took the following wall time. The 2-core run was pinned with
``taskset -c 0,1`` while other jobs used the machine's other six cores, among
them the 6-core run, which was pinned to cores 2 to 7 and ran beside the
2-core run for all of its time. Commit 4ed2306 holds the block with the first
dummy cells and the layout faults but not yet the cds_eff and summing-node
reports, which took 214 s and 12 s more in the 6-core run of 6a6dd71.

.. list-table::
   :header-rows: 1

   * - Part
     - 2 cores, commit 4ed2306 (s)
     - 6 cores, commit 6a6dd71 (s)
   * - unit tests
     - 460 (915 tests)
     - 490 (975 tests)
   * - sampler spec check
     - 10,024
     - 3,923
   * - sampler faults (8 planted)
     - 361
     - 348
   * - the study reports after the sampler
     - 257
     - 453
   * - whole ``.ci/run``
     - 11,166 (3 h 6 min)
     - 5,273 (1 h 28 min)

On 2 cores CI therefore takes about 3 h 10 min with the two later reports,
more than three times the 60 minutes of the architecture. The spec check alone
is 2 h 47 min, and the 40 mc samples are most of it. One mc sample took 274 to
484 s (median 334 s) in the 2-core run and 337 to 469 s (median 412 s) in the
6-core run, against 267 to 298 s alone on one core. A 6-core run of commit
360667b had taken 3,742 s with its spec check at 2,899 s. The slower runs
here were not timed alone, and the machine was shared by both runs and by
other jobs. A later 6-core run of commit 533182c, which differs from 6a6dd71
only in documents, comments and the wording of the spacing report's printed
lines, and which had the machine to itself for its last 33 minutes, took
4,136 s, with the spec check at 3,003 s and the faults at 275 s. Its thd row
read -71.378 dBc at ss_lv_cold against -71.350 dBc in the run of 6a6dd71 on
the same GDS, a spread of the kind that Magic's element order gives (see
above).
resin:review:ci_budget stays open with these times.

kT/C noise
~~~~~~~~~~

``ktc.sp`` holds the block in track with phi1 and phi1e tied to vdd, and puts
both inputs and the DAC drives at vcm. Four voltage-controlled sources in the
deck form the voltage across each array on each side, and the noise output is
the difference of the two sides, (v(xp) - v(b1p)) - (v(xn) - v(b1n)) for b1 and
the same for c1. ngspice's ``noise`` integrates each from 1 Hz to 100 THz at
50 points a decade. The deck sets ``sqrnoise``, so the totals and every
device's share are in V^2 and a negative share would keep its sign. The shares
go to ``ktc_b1.txt`` and ``ktc_c1.txt``. A second pair of runs from 0.1 Hz to
1 PHz gives the same noise with a decade more at each end.

``ktc_post.py`` refers the two figures to the input as eq. (4) of
``doc/sizing.rst`` does. Each array holds a sample in each of the two clock
phases, so the in-band noise is 2 (v_b1^2 + v_c1^2) / OSR at OSR 16, and the
SNR is 10 log10(0.5 x 0.5^2 / noise) for a 1.0 Vpp differential sine. With
kT/C on each side, v_b1^2 is 2kT/C_b1, and the bench's noise becomes eq. (4)
exactly as ``resin/sizing/ktc.py`` reads it, with 4kT/CA the differential noise
of both half circuits over both phases and V_IN the differential peak. The
script fails the run if any share is negative, nan or unreadable, if a total is
missing, or if the wider band moves either array's noise by more than 0.1 %.
At every corner the wider band moves it by at most 0.025 % (ss_lv_cold), and no
share is negative or nan.

A DC solution leaves the bootstrap capacitors empty, so the boosted gates
settle near vdd and not near vin + alpha VDD as they do while tracking. An
operating-point run of the deck without them put the input switch gates at
1.1995 V and sum_gate at 1.1991 V at tt. The deck therefore holds each
bootstrap capacitor at VDD with a voltage source across its plates
(``xdut.xboot_p.top`` to ``xdut.xboot_p.bottom`` and the same in xboot_n and
xdriver), which is the charge it carries into track before sharing with the
gate. The gates then sit at vcm + VDD, 1.8 V at 1.2 V (``boosted_gate_v`` and
``sum_gate_v`` in the run's log), against about vcm + 0.9 VDD in a transient.
An ideal source is noiseless, and at the noise frequencies that matter the
capacitor is nearly a short anyway. Once the layout exists, these three nets
must carry labels in the extracted netlist for the deck to reach them.

The bench still reads a little higher than eq. (4). At tt one 3.725 um MIM
unit of the kit is 30.03 fF (an AC run in ``tests/test_ktc_bench.py``), so
eq. (4) on the drawn arrays gives 73.16 dB, while the bench gives 73.90 dB,
within the 1 dB that the test allows. Without the sources across the bootstrap
capacitors the same test read 74.24 dB and missed by 0.08 dB. The cause of the
difference is the kit's channel noise. A conductance G at Vds = 0 is in thermal
equilibrium and must give 4kTG, and then any network of switches and
capacitors gives exactly kT/C. ``benches/ktc_channel.sp`` puts one 2 um finger
of nfet_01v8_lvt at Vds = 0 into 1 pF and divides its integrated noise by that
of a resistor into the same 1 pF, and ``make build/reports/ktc_channel.txt``
runs it at every corner. The kit's model (tnoimod = 1) gives 0.74 to 0.86 of
kT/C with the gate at vdd and 0.84 to 0.88 with the gate at vcm + 0.9 VDD. A
300 ohm resistor in place of the finger reads 0.999997 at tt
(``tests/test_ktc_channel.py``).

.. list-table::
   :header-rows: 1

   * - Corner
     - gate at vdd
     - gate at vcm + 0.9 VDD
   * - tt
     - 0.786
     - 0.861
   * - ss_cold
     - 0.741
     - 0.850
   * - ss_hot
     - 0.825
     - 0.879
   * - ff_cold
     - 0.747
     - 0.836
   * - ff_hot
     - 0.854
     - 0.869
   * - sf_cold
     - 0.749
     - 0.836
   * - sf_hot
     - 0.856
     - 0.871
   * - fs_cold
     - 0.740
     - 0.848
   * - fs_hot
     - 0.823
     - 0.877
   * - ss_lv_cold
     - 0.740
     - 0.851

kT/C does not depend on the switch resistance, but the model's shortfall
depends on the gate drive, which is why the sources across the bootstrap
capacitors matter. We treat eq. (4) on the corner's capacitance as the
physical figure, and the bench as the check that no device adds noise beyond
kT/C.

The ktc bench ran at every corner with
``signoff sim signoff/sampler.toml ktc -j 2 --out build/signoff/ktc_all2``.
One run takes 1.88 s at tt and 1.57 s at ff_hot on one core
(``signoff sim signoff/sampler.toml ktc --corner CORNER -j 1``). The noise columns are the rms differential noise
across each array. The eq. (4) column takes the MIM unit of the corner from the
Cb table of ``doc/sizing.rst`` (30.0, 35.1 or 25.4 fF) and the corner's
temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - b1 (uV rms)
     - c1 (uV rms)
     - ktc.snr_db (dB)
     - eq. (4) (dB)
     - bench minus eq. (4) (dB)
   * - tt
     - 170.42
     - 108.00
     - 73.90
     - 73.16
     - +0.74
   * - ss_cold
     - 137.86
     - 87.31
     - 75.75
     - 74.94
     - +0.81
   * - ss_hot
     - 183.93
     - 116.58
     - 73.24
     - 72.61
     - +0.63
   * - ff_cold
     - 159.44
     - 101.02
     - 74.48
     - 73.53
     - +0.95
   * - ff_hot
     - 214.18
     - 135.84
     - 71.92
     - 71.21
     - +0.71
   * - sf_cold
     - 146.86
     - 93.00
     - 75.20
     - 74.25
     - +0.95
   * - sf_hot
     - 197.67
     - 125.30
     - 72.61
     - 71.93
     - +0.68
   * - fs_cold
     - 149.02
     - 94.42
     - 75.07
     - 74.25
     - +0.82
   * - fs_hot
     - 198.54
     - 125.91
     - 72.58
     - 71.93
     - +0.64
   * - ss_lv_cold
     - 138.87
     - 88.00
     - 75.68
     - 74.94
     - +0.74

The row is unmet at every corner. The worst figure is 71.92 dB at ff_hot,
where the MIM unit is smallest and the temperature highest, and eq. (4) gives
71.21 dB there. The bench reads 0.63 to 0.95 dB above eq. (4). As
``doc/sizing.rst`` explains, CA would have to grow to about 1270 fF to reach
76 dB at 300 K.

DAC weights
~~~~~~~~~~~

In transfer, sump joins b1p and c1p at the integrator's summing node, so the
weight of a DAC unit is all the charge that its drive plate puts on that node,
less what it puts on the opposite side's node. A coupling from a drive net into
b1p or c1p therefore counts as much as one into sump. ``dac.sp`` takes each
unit's weight as the charge into sump, b1p and c1p less the charge into sumn,
b1n and c1n (and the other way round for an n-side unit). The bench holds those
six plates at vcm through sense sources of its own, and also holds xp and xn at
vcm, because in transfer they are driven. Both clocks stay low, so the sampler
is in hold, and every DAC drive sits at vcm.

Each drive is given a 1 V AC source in turn, and one AC point at 1 MHz is run
for each. The charge per volt is the imaginary part of the sense current over
2 pi f, and the deck prints it in aF, so that echo's six digits resolve 0.1 aF.
We use AC rather than a step with the current integrated because everything
between a drive plate and a sense plate is linear capacitance. The small-signal
charge is then the step's charge, and an AC point has no time step or
integration window to converge. The real part of a sense current is
conductance, and is left out. The deck also prints each unit's charge into its
own common plate alone (own_af_dacp0, for example).

``dac_post.py`` compares every unit's weight with its side's mean. The figure
is the largest deviation of any unit, by magnitude, so a unit that is lighter
than the mean counts as much as a heavy one. It prints the same figure for the
own-plate charges as own_plate_error_pct, which is what a bench reading sump
and sumn alone would report. On the schematic every unit is alike, so the
figure is exactly zero. The script prints it with five decimals (0.00000), so
that a rounding residue can never show as a negative figure, and it fails the
run if any of the 32 charges is missing, unreadable, repeated or not positive.
A zero therefore always comes from sixteen weights that were all read.

As a hand check, the combined model of cap_mim_m3_1 that signoff loads gives
C = sw_cap_mim_ca (W + dw)(L + dw), with sw_cap_mim_ca = 2 fF/um2 and
dw = 0.15 um at tt, and has no perimeter term of its own. For W = L = 3.385 um
this is 24.992 fF, and the bench reads 24.9925 fF. The older model under
``libs.tech/ngspice``, which signoff does not load, gives carea = 22.58 fF and
cperim = 2.55 fF, 25.13 fF in all, within 0.6 % of the bench.
``tests/test_dac_bench.py`` reads the combined model's parameters from the kit
and holds the bench within 2 % of it.

End-of-track overlap
~~~~~~~~~~~~~~~~~~~~

In the bootstrap as first drawn, phi1_b turned on Mbottom and Mpull_down
together at the end of every track phase. Mbottom pulled the bottom plate of
Cboot down, the top plate followed it, and Mlink, which still conducted, took
the boosted node down with the top plate. Minput therefore kept about the
bootstrap voltage between its gate and its source and passed current from the
input through the bottom plate to vss, until phi1_d had fallen, Mlink_reset had
lifted the link gate and the boosted node had come down. In a clean clock order
Minput is off by the time Mbottom conducts. The kept schematic drives Mbottom
and Mbulk_hold from bottom_drive, which rises only once the boosted node has
fallen (Bootstrapped switch above), so the input is no longer tied to vss. A
smaller charge still flows, described below.

``overlap.sp`` reads this with DC inputs, inp at vcm + 0.25 V and inn at
vcm - 0.25 V, so xboot_p shows the top of the input range and xboot_n the
bottom in one run (the ``hi`` and ``lo`` figures). The clocks are those of the
other benches, the maximum step is 5 ps, three periods are left to warm up, and
the period from the track edge at 82.5 ns is read. The deck prints

* overlap_fc_hi and overlap_fc_lo, the charge through Minput after phi1 falls.
  It is the integral of Minput's channel current (``@m...xminput...[id]``) from
  92.5 ns, where phi1 starts to fall, to 107.5 ns, where phi1 next rises and
  before phi1_d can lift the boosted node again. The integral is signed, from
  the input toward the bottom plate, so charge that flows back into the input
  within the window is netted and the figure is the charge that the input
  loses. The current of the kit's model is the channel current alone, so the
  overlap capacitances, whose charge returns, are not counted.
* draw_fc_hi and draw_fc_lo, the whole charge drawn from each input source over
  the period (the integral of the source's current from 82.5 ns to 107.5 ns).
* the boosted gate just before phi1 falls (gate_v_hi, gate_v_lo), the overlap
  time from phi1_b at VDD/2 to the boosted gate at 0.5 V above the input
  (overlap_ps_hi, overlap_ps_lo), the charge that Mbulk_tie and Mbulk_hold
  pass in the same window, and the least voltage of each bottom plate in the
  first 2.5 ns of track.

``overlap_post.py`` prints the worse level as overlap.overlap_fc, with
worst_level 1 for the top of the range and 0 for the bottom. The limit is 1 fC
at every corner, 0.25 % of the 420 fC that the arrays take at full scale.

Before the repair the figure was missed at every corner, by a factor of 20 to
47, from ``signoff sim signoff/sampler.toml overlap -j 3 --out
build/signoff/kept_overlap2`` on the schematic with 15 and 37 units of Cboot
and Mbottom on phi1_b (now ``tests/cases/sampler_before_repair.spice``):

.. list-table::
   :header-rows: 1

   * - Corner
     - overlap_fc_hi (fC)
     - overlap_fc_lo (fC)
     - draw_fc_hi (fC)
     - draw_fc_lo (fC)
     - overlap_ps_hi (ps)
   * - tt
     - 42.94
     - 27.24
     - 85.8
     - 57.3
     - 145
   * - ss_cold
     - 39.19
     - 26.52
     - 78.1
     - 54.1
     - 162
   * - ss_hot
     - 46.65
     - 29.13
     - 91.1
     - 60.0
     - 201
   * - ff_cold
     - 40.60
     - 25.66
     - 82.6
     - 55.3
     - 107
   * - ff_hot
     - 45.04
     - 27.04
     - 95.4
     - 58.7
     - 127
   * - sf_cold
     - 40.37
     - 26.38
     - 82.4
     - 56.4
     - 125
   * - sf_hot
     - 46.96
     - 28.20
     - 94.6
     - 61.2
     - 146
   * - fs_cold
     - 39.09
     - 25.79
     - 77.9
     - 52.9
     - 147
   * - fs_hot
     - 43.64
     - 27.31
     - 93.1
     - 56.5
     - 177
   * - ss_lv_cold
     - 33.37
     - 20.56
     - 66.3
     - 42.5
     - 208

The worst is 46.96 fC at sf_hot at the top of the range. With a 2 ps step
(``--at tmax=2p``) it reads 46.956 fC there against 46.959 fC, and the
undershoot at fs_cold moves by at most 2.2 mV. The whole draw is
about twice the charge of a clean order, because the overlap adds as much
again as the bootstrap needs. On the 8-unit schematic of the earlier runs the
same bench read 17.7 to 41.4 fC (worst at sf_hot), so the 40 fC first quoted
for this fault was the overlap itself and not the normal draw.

Two hand estimates hold the bench before the repair.
``python3 benches/overlap_hand.py build/signoff/kept_overlap2/spec/overlap/tt`` runs a DC deck of Minput and
Mbottom in series, with the input at its level, Mbottom's gate at VDD and
Minput's gate held at gate_v minus the input above its source, since the
boosted gate follows the top plate down through the overlap. The current times
the overlap time is the hand figure of the overlap. The hand figure of the
whole draw is Cp Vg, with the 15.8 fF of doc/sizing.rst at tt without the
wiring estimate, plus the charge on the gate of Mlink, whose link node the
bottom plate carries while tracking (4.8 fF across gate_v minus the input),
plus that overlap.

.. list-table::
   :header-rows: 1

   * - At tt
     - top of the range
     - bottom of the range
   * - series current of Minput and Mbottom (uA)
     - 322.8
     - 218.8
   * - overlap time, overlap_ps (ps)
     - 145.4
     - 198.5
   * - overlap, hand (fC)
     - 46.93
     - 43.43
   * - overlap, bench (fC)
     - 42.94
     - 27.24
   * - whole draw, hand (fC)
     - 83.62
     - 72.36
   * - whole draw, bench (fC)
     - 85.85
     - 57.33

The bench reads 0.92 and 0.63 of the hand overlap and 1.03 and 0.79 of the
hand draw. The hand overlap reads high at the bottom of the range because it
holds the series current for the whole overlap time, while the current falls
as the bottom plate comes down.

``tests/test_overlap_bench.py`` runs the deck at tt in plain ngspice on
``tests/cases/sampler_before_repair.spice`` and holds both estimates within a
factor of 2 at both levels. The series model no longer applies after the
repair, since Mbottom is off while Minput conducts, so on the kept schematic
the test holds the whole draw against Cp Vg, the charge on Mlink's gate and the
bench's own overlap figure (35.75 fC against 44.4 fC at the top of the range
and 28.63 fC against 36.1 fC at the bottom at tt, 0.81 and 0.79), and reads
the overlap a second way, as the current of a 0 V source put in Minput's drain
in a copy of the netlist. The source reads 8.78 fC against the bench's 7.46 fC
at the top of the range at tt. The difference is the displacement current of
Minput's gate-drain overlap as the boosted node falls, which the source carries
and the model's channel current leaves out, and the test holds the source's
figure between 1 and 1.3 times the bench's.

After the repair
^^^^^^^^^^^^^^^^

The kept schematic, with 21 units of Cboot in each input bootstrap (Bootstrap
capacitors on the extracted cells), reads 4.1 to 9.2 fC over the ten corners,
from ``signoff sim signoff/sampler.toml overlap -j 5 --out build/rerun/overlap``
(5 ps step), and ``make build/reports/overlap.txt`` gives the same table. The
worst is 9.21 fC at ss_hot, at the top of the range. Every figure of this
section is the schematic's. The deck reads Minput's current by its schematic
name (``@m.xdut.xboot_p.xminput...``), and the flat extracted netlist that
signoff simulates once the block has a layout renumbers its devices, so the
report target runs the bench with ``signoff sim ... --schematic``. Without it
(``signoff sim signoff/sampler.toml overlap --corner tt``) the run on the
extracted block fails at its measures with "no such vector as 'input_hi'". With 15 units the same
form read 3.8 to 8.6 fC. The figure still misses
1 fC at every corner, so the row ``resin:review:input_vss_contact`` stays open
with it. What remains is the charge that Minput passes into the bottom plate
while the boosted node falls. Mpull_down pulls the node down through Mcascode,
Mlink still joins it to the top plate, and the top plate drags the floating
bottom plate below the input through Cboot, so Minput refills it from the input
until its gate is within a threshold of the input. The bottom plate is then
tied to vss by Mbottom after Minput is off, and nothing flows from the input to
vss.

.. list-table::
   :header-rows: 1

   * - Corner
     - overlap_fc_hi (fC)
     - overlap_fc_lo (fC)
     - draw_fc_hi (fC)
     - draw_fc_lo (fC)
     - bulk_fc_hi (fC)
     - bulk_fc_lo (fC)
   * - tt
     - 7.46
     - 6.89
     - 35.7
     - 28.6
     - -0.31
     - -0.31
   * - ss_cold
     - 5.75
     - 6.10
     - 32.2
     - 26.1
     - -0.25
     - -0.26
   * - ss_hot
     - 9.21
     - 7.78
     - 37.6
     - 29.2
     - -0.33
     - -0.33
   * - ff_cold
     - 6.64
     - 6.37
     - 34.8
     - 28.2
     - -0.30
     - -0.31
   * - ff_hot
     - 9.04
     - 8.19
     - 43.9
     - 31.3
     - -0.38
     - -0.39
   * - sf_cold
     - 5.80
     - 6.60
     - 34.2
     - 29.0
     - -0.31
     - -0.32
   * - sf_hot
     - 9.13
     - 8.63
     - 40.0
     - 32.9
     - -0.41
     - -0.42
   * - fs_cold
     - 6.62
     - 5.41
     - 32.0
     - 24.0
     - -0.23
     - -0.23
   * - fs_hot
     - 9.12
     - 7.36
     - 44.6
     - 27.9
     - -0.29
     - -0.30
   * - ss_lv_cold
     - 4.11
     - 4.40
     - 27.2
     - 21.1
     - -0.20
     - -0.21

The whole draw of a period is now 21.1 to 44.6 fC, close to Cp Vg alone, as
finding 13 of the architecture's design review expected for a clean order.

Repair attempts
^^^^^^^^^^^^^^^

The boosted node cannot fall without pulling the top plate, and with it the
bottom plate, as long as Mlink conducts, and Mlink_reset can lift the link gate
only to vdd, which leaves Mlink on at the top of the input range. Delaying
Mbottom therefore does not stop all of the input's current, because the bottom
plate then falls with the top plate while Minput is still on. Only a device in
the input's path that opens before the boosted node moves stops it, and such a
pass gate leaves its own turn-off charge for Minput to pass and has a dead zone
in the middle of the range at 1.08 V. The attempts below were made on study
copies of the netlist, which are not kept, except the pass gate of the fifth
row, which was committed and withdrawn, and the last row, which is the kept
schematic. The rows with 15 units were run at ss_lv_cold unless a corner is
named, with ``signoff sim`` on scratch configurations whose schematic is the
edited netlist.

.. list-table::
   :header-rows: 1

   * - Change
     - overlap_fc
     - Other rows
   * - Mbottom on the NOR of phi1_d and the cascode node (8 units)
     - 5.2 fC tt, 9.9 fC ss_hot
     - not run
   * - Mbottom on the NOR of phi1_d and the boosted node clipped below VDD by
       an nfet with its gate on vdd (8 units)
     - 5.4 fC tt
     - not run
   * - the same, with a pfet from the top plate to the link gate, driven by
       the boosted node, and Mpull_down after phi1_d (8 units)
     - 3.8 fC tt
     - not run
   * - pass gate between Minput and the bottom plate, Mbottom after phi1_d,
       0.42 um devices (8 units)
     - 1.10 fC tt, 1.16 fC ss_hot, 1.25 fC fs_hot
     - not run
   * - pass gate between the input and Minput (0.42 um) and Mbottom on the NOR
       of phi1_d and the clipped boosted node (15 units)
     - 0.45 to 1.31 fC, over 1 fC at tt, ss_hot, ff_hot, sf_hot and fs_hot
     - thd -42.71 dBc at ss_lv_cold, -62.47 dBc at ss_cold
   * - the same with 2 um pass devices (15 units)
     - 2.15 fC at sf_hot
     - thd -58.65 dBc at ss_lv_cold
   * - Mbottom on the NOR of phi1_d and the clipped boosted node, no pass gate
       (15 units)
     - 4.26 fC at ss_lv_cold, 3.8 to 8.5 fC over the ten corners
     - not run
   * - the same with Mpull_down on an inverted copy of phi1_d, so that it acts
       after Mlink_down lets go of the link gate (15 units)
     - 2.56 fC at ss_lv_cold, 2.3 to 7.3 fC over the ten corners
     - thd -75.42 dBc, stress 1.709 V, settling 9.3e-05 % at worst
   * - the same with a pfet from the top plate to the link gate, driven by the
       boosted node (15 units)
     - 2.71 fC at ss_lv_cold
     - not run
   * - the same with Mlink_reset 2 um wide (15 units)
     - 2.00 fC (top of the range) and 2.89 fC (bottom) at ss_lv_cold
     - not run
   * - kept: Mbottom and Mbulk_hold on the NOR of phi1_d and the clipped
       boosted node, no pass gate, Mpull_down on phi1_b (15 units, then 21)
     - 3.8 to 8.6 fC over the ten corners with 15 units, 4.1 to 9.2 fC
       (9.21 fC at ss_hot) with 21
     - every row met, figures under Rerun on the repaired schematic

None of these reaches 1 fC. The kept form gives up about 1 fC against the
delayed pull-down for two fewer devices, and it is the form that ties the
bottom plate and the p-well to vss only once the boosted node has fallen.

The sum-side driver has the same order, with its input on vcm, and it is not
changed. A study copy of
the 34-unit netlist with its Minput fingers renamed, so that their currents can
be saved, read 79 to 96 fC through its four Minput fingers after phi1e falls
(tt, ss_hot, ff_hot, fs_cold). The pass gate of the fifth attempt cut that to
2.2 to 4.8 fC but left sum_gate below 0.9 (VDD + vcm), which is 1.62 V,
at ss_hot (1.607 V) and fs_cold (1.591 V), so the driver is not changed
either. The overlap deck cannot probe those fingers, because ngspice does not
accept the brackets of their names in a device current.

Before the repair Mbulk_hold tied the p-well to vss at phi1_b while
Mbulk_tie, on the boosted node, still tied it to the input, so the p-well path
had the same order. In the same window Mbulk_tie passed, net, 7.2 to 20.1 fC
from the p-well back into the input (bulk_fc_hi and bulk_fc_lo negative at
every corner), and Mbulk_hold passed 11.7 to 24.7 fC from the p-well to vss.
With the NOR drive of Mbottom the delayed gate fall made that path worse
(-33 fC at ss_lv_cold), so Mbulk_hold moved to bottom_drive as well, and
Mbulk_tie now passes 0.20 to 0.42 fC back into the input.

The bottom plates still dip below ground at the start of track. Before the
repair the dip was -0.448 V, -0.465 V and -0.521 V at fs_cold with the 5 ps
step (input at the top and bottom of the range, and the sum-side driver),
within 10 mV of the earlier reading. On the kept schematic Mbottom lets go one
inverter later, when phi1_d rises, and the input bootstraps dip less, to
-0.424 V and -0.440 V at worst (sf_cold), while the unchanged driver still
reaches -0.521 V at fs_cold. The table is the kept schematic's
(``build/rerun/overlap``).

.. list-table::
   :header-rows: 1

   * - Corner
     - input at vcm + 0.25 V (V)
     - input at vcm - 0.25 V (V)
     - sum-side driver (V)
   * - tt
     - -0.371
     - -0.392
     - -0.476
   * - ss_cold
     - -0.420
     - -0.434
     - -0.500
   * - ss_hot
     - -0.293
     - -0.315
     - -0.465
   * - ff_cold
     - -0.385
     - -0.413
     - -0.465
   * - ff_hot
     - -0.263
     - -0.295
     - -0.409
   * - sf_cold
     - -0.424
     - -0.439
     - -0.445
   * - sf_hot
     - -0.336
     - -0.357
     - -0.403
   * - fs_cold
     - -0.307
     - -0.330
     - -0.521
   * - fs_hot
     - -0.207
     - -0.234
     - -0.470
   * - ss_lv_cold
     - -0.418
     - -0.432
     - -0.482

The overlap figure is held at every corner by ``make
build/reports/overlap.txt``, part of ``make all``, which runs the bench on the
schematic over the ten corners (``benches/overlap_report.py``). It fails when a corner's
folder, log or figure is missing or unreadable, and when any corner is over
1 fC, unless the row ``resin:review:input_vss_contact`` is on
``signoff/pending``, where it then prints the miss as listed. signoff cannot
hold it. A scratch
configuration with a settling row at three corners and two goals showed that
``signoff run --only spec,goals`` records as figures of the run only each
row's worst value (``spec.settling.schematic``), so a goal on any other figure
that a bench prints, even one printed by that row's own bench, fails with "this
run measured no figure".

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run described under CI budget, ``signoff run signoff/sampler.toml``
ended SIGNOFF OPEN. Every binding row is met on the schematic at every corner
and open only for the missing layout, and the stretch row ktc_snr is missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst on the schematic
     - Corner
     - Limit
   * - thd
     - -84.773 dBc (50 ps)
     - tt
     - at most -60 dBc
   * - settling
     - 0.00019 %
     - fs_hot
     - at most 0.05 %
   * - stress
     - 1.7025 V (25 ps), 1.714 V at 10 ps
     - fs_cold
     - at most 1.98 V
   * - feedthrough
     - -109.78 dB
     - fs_hot
     - at most -60 dB
   * - dac_ratio
     - 0.00000 %
     - every corner
     - at most 0.1 %
   * - mc_yield
     - 1 (40 of 40)
     - ss_lv_cold
     - at least 0.95
   * - ktc_snr (stretch)
     - 71.916 dB
     - ff_hot
     - at least 76 dB

The table above was made with 8 Cboot units in each input bootstrap and 34 in
the sum-side driver. With 15 and 37 units, on the first bootstrap schematic
without Msense, the clean run inside ``signoff run
signoff/sampler.toml --only faults -j 2`` still meets every binding row on the
schematic. thd reads -79.327 dBc at worst, now at ff_cold (50 ps), settling
9.1e-05 % at fs_hot, stress 1.7025 V at fs_cold (25 ps), feedthrough
-109.78 dB at fs_hot, dac_ratio 0.00000 %, and mc_yield 1 (40 of 40). ktc_snr
stays at 71.916 dB (ff_hot). The kept schematic with 21 units is run through
every row under Rerun on the repaired schematic below.

The thd, settle and stress figures of each corner follow. They were first
made with ``signoff run -j 2 signoff/sampler.toml`` before the other benches
existed (4 min 30 s of wall time), and the CI run repeats them.

.. list-table::
   :header-rows: 1

   * - Corner
     - thd, 50 ps (dBc)
     - thd, 10 ps (dBc)
     - settle.error_pct
     - stress.vgs_vgd_max_v (V)
     - worst device
   * - tt
     - -84.77
     - -89.24
     - 3.4e-07
     - 1.6546
     - xdut.xdriver.xmlink_down (vgs)
   * - ss_cold
     - -89.10
     - -91.19
     - 8.5e-08
     - 1.6919
     - xdut.xdriver.xmlink_reset (vgd)
   * - ss_hot
     - -95.93
     - -91.12
     - 1.5e-06
     - 1.6574
     - xdut.xdriver.xmlink_down (vgs)
   * - ff_cold
     - -84.80
     - -88.40
     - 1.2e-06
     - 1.6461
     - xdut.xdriver.xmlink_down (vgs)
   * - ff_hot
     - -92.16
     - -96.77
     - 7.6e-05
     - 1.583
     - xdut.xdriver.xmlink_down (vgs)
   * - sf_cold
     - -91.84
     - -91.64
     - 4.1e-07
     - 1.6368
     - xdut.xdriver.xmlink_down (vgs)
   * - sf_hot
     - -88.95
     - -96.27
     - 3.3e-06
     - 1.5868
     - xdut.xdriver.xmlink_reset (vgd)
   * - fs_cold
     - -92.65
     - -92.05
     - 6.4e-07
     - 1.7025
     - xdut.xdriver.xmlink_down (vgs)
   * - fs_hot
     - -86.77
     - -86.70
     - 0.00019
     - 1.6613
     - xdut.xdriver.xmlink_down (vgs)
   * - ss_lv_cold
     - -94.55
     - -105.84
     - 1.9e-07
     - 1.557
     - xdut.xdriver.xmlink_down (vgs)

The dac bench ran at every corner with
``signoff sim signoff/sampler.toml dac -j 2 --out build/signoff/dac_all``, which
took 4.2 s of wall time. dac.unit_error_pct is 0.00000 % at all ten corners,
against the 0.1 % limit, and so is own_plate_error_pct. The sixteen weights are
equal at each corner, and the unit follows the kit's capacitor corner.

.. list-table::
   :header-rows: 1

   * - Corners
     - Unit weight (fF)
     - dac.unit_error_pct
   * - tt, sf_cold, sf_hot, fs_cold, fs_hot
     - 24.9925
     - 0.00000
   * - ss_cold, ss_hot, ss_lv_cold
     - 29.3845
     - 0.00000
   * - ff_cold, ff_hot
     - 21.0638
     - 0.00000

One run takes 1.3 s of wall time on one core at tt and 1.4 s at ss_lv_cold
(``time signoff sim signoff/sampler.toml dac --corner CORNER -j 1``).

The hold bench was run at every corner with
``signoff sim signoff/sampler.toml hold -j 2 --out build/signoff/hold_all``
(21 s of wall time for the ten corners) and again with ``--at tmax=0.1n``. It
meets the feedthrough row at every corner, with the worst figure -109.785 dB at
fs_hot (-109.788 dB with the 0.1 ns step). The ``.ac`` and floor columns come
from the 1 ns run. With the hold bench added, ``signoff run -j 2
signoff/sampler.toml --only spec`` took 4 min 45 s of wall time and ended
SIGNOFF PARTIAL, with the thd, settling, stress and feedthrough rows met on the
schematic and open only for the missing layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold, 1 ns (dB)
     - hold, 0.1 ns (dB)
     - ``.ac`` (dB)
     - floor_db (dB)
     - phase_deg
   * - tt
     - -113.539
     - -113.542
     - -113.54
     - -252.6
     - 89.9
   * - ss_cold
     - -115.558
     - -115.561
     - -115.57
     - -252.9
     - 89.9
   * - ss_hot
     - -111.288
     - -111.290
     - -111.11
     - -263.5
     - 90.0
   * - ff_cold
     - -115.151
     - -115.154
     - -115.16
     - -247.6
     - 89.9
   * - ff_hot
     - -110.902
     - -110.905
     - -108.54
     - -250.0
     - 98.1
   * - sf_cold
     - -116.720
     - -116.723
     - -116.73
     - -251.3
     - 89.9
   * - sf_hot
     - -112.309
     - -112.312
     - -111.95
     - -252.7
     - 90.0
   * - fs_cold
     - -113.926
     - -113.928
     - -113.94
     - -254.0
     - 89.9
   * - fs_hot
     - -109.785
     - -109.788
     - -108.14
     - -275.4
     - 96.5
   * - ss_lv_cold
     - -113.145
     - -113.148
     - -113.16
     - -252.7
     - 89.9

Rerun on the repaired schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench was run again at the ten corners, first on the schematic with Cboot
of 15 units in each input bootstrap and 37 in the sum-side driver and the
end-of-track order unchanged, then on the kept schematic, which adds the
bottom_drive of Mbottom and Mbulk_hold and holds 21 units in each input
bootstrap. The old figures are those of the 8- and 34-unit schematic above. The
15-unit runs were made with ``signoff sim signoff/sampler.toml BENCH -j 3 --out
build/signoff/kept_BENCH`` and the kept schematic's with ``signoff sim
signoff/sampler.toml BENCH -j 5 --out build/rerun/BENCH``, and the mc row with
``signoff sim signoff/sampler.toml mc --corner ss_lv_cold --samples 40`` into
the same folders.

.. list-table::
   :header-rows: 1

   * - Row
     - Old worst (8 and 34 units)
     - 15 and 37 units, first order
     - Kept schematic (21 and 37 units)
     - Limit
   * - thd (50 ps)
     - -84.773 dBc, tt
     - -79.327 dBc, ff_cold
     - -77.630 dBc, fs_hot
     - at most -60 dBc
   * - settling
     - 0.00019 %, fs_hot
     - 0.000091 %, fs_hot
     - 0.000065 %, fs_hot
     - at most 0.05 %
   * - stress (25 ps)
     - 1.7025 V, fs_cold
     - 1.7025 V, fs_cold
     - 1.7085 V, fs_cold
     - at most 1.98 V
   * - feedthrough
     - -109.78 dB, fs_hot
     - -109.785 dB, fs_hot
     - -109.786 dB, fs_hot
     - at most -60 dB
   * - dac_ratio
     - 0.00000 %, every corner
     - 0.00000 %, every corner
     - 0.00000 %, every corner
     - at most 0.1 %
   * - mc_yield
     - 1 (40 of 40)
     - 1 (40 of 40)
     - 1 (40 of 40)
     - at least 0.95
   * - ktc_snr (stretch)
     - 71.916 dB, ff_hot
     - 71.916 dB, ff_hot
     - 71.916 dB, ff_hot
     - at least 76 dB
   * - overlap_fc (our own)
     - 41.36 fC, sf_hot
     - 46.96 fC, sf_hot
     - 9.21 fC, ss_hot
     - at most 1 fC

The thd row reads 7.1 dB worse than the old worst, at another corner. Part of
it is the coarse step. On the 15-unit schematic before the repair the 50 ps run
read -79.33 dBc at ff_cold and a 10 ps run -88.09 dBc there (``--at
tmax=10p``), against -88.40 dBc with 10 ps on the 8-unit schematic. On the kept
schematic the worst corner is fs_hot, where ``signoff sim signoff/sampler.toml
thd --corner fs_hot --at tmax=10p`` reads -76.929 dBc against -77.630 dBc at
50 ps, so the coarse step reads 0.70 dB better than the fine one at the corner
with the least margin, inside the 1 dB that the architecture allows. With 15 units and
the repair the pair read -76.446 and -77.428 dBc (0.98 dB). The kept schematic
is worse at fs_hot in fact. The same 10 ps run on the 15-unit netlist before
the repair, on a scratch configuration whose schematic is that netlist, reads
-79.763 dBc, so the repair costs about 3 dB at fs_hot. Its cause has not been
traced. The margin to the -60 dBc limit is 16.9 dB at 10 ps.

Over the 40 mc samples the worst THD is -95.564 dBc and the worst settling
error 5.5e-06 %, against -82.070 dBc and 4.2e-06 % on the 15-unit schematic
before the repair and -87.684 dBc and 6.9e-06 % on the 8-unit one, all at
50 ps. The settling figure fell to a third with the larger Cboot, which lifts
the boosted gates higher. No other row moves by more than 0.01 dB or 0.4 %.

Cell layouts
------------

The two drivers are laid out as cells of their own, ``bootstrap`` (one input
switch with its driver and Cboot) and ``sum_driver``. Both are drawn by
``resin/blocks/driver.py`` from the primitives of ``resin/cells``, and the cell
files ``resin/blocks/bootstrap.py`` and ``resin/blocks/sum_driver.py`` give only
their device sizes, bus order, port sides and Cboot count, and the groups that
only the bootstrap has (Msense and the NOR that drives Mbottom and Mbulk_hold,
Mbulk_hold and the switch itself). ``make
build/gds/bootstrap.gds`` (or ``python -m resin build bootstrap``) writes the
layout alone. The netlist LVS holds it to is ``make build/spice/bootstrap.spice``,
written by xschem from ``xschem/bootstrap.sch`` with the sampler's batch command.

Every device of the schematic is one finger, and a group of equal devices
(Minput[3:0], for example) is one finger row. The groups stand on one baseline
inside a p-tap ring on vss. Mcharge and Mlink share an n-well on ``top``, with
their n-taps joined in met1 to the source column on ``top``. Mlink_reset,
Mdrive_track_p and Mdrive_sense_p share an n-well on vdd, which the first two
tie through their own source columns. Mswitch and Mbulk_tie stand in an isolated
p-well over deep n-well, drawn as in nfet_dnw. That p-well is the net ``bulk``,
and its tap ring is joined to the bulk wiring through one via stack only. The
n-well ring astride the dnwell edge is on vdd. Each source and drain strap
leaves upwards and each gate downwards on a met3 stub to a met2 bus of its net,
in a channel above and a channel below the ring, and a net that is needed in
both channels crosses the row on one met3 trunk. The bottom plate's bus is the
outermost of the upper channel and the gate's bus the innermost, so the two
only cross. The Cboot units (cap_mim_m3_1, 3.725 um) stand above the upper
channel with their met3 plates meshed into ``bottom`` and their capm plates
strapped on met4 into ``top``. The capm is the first terminal of Cboot in both
schematics. The unit count is ``CBOOT_UNITS`` in each cell file (21 and 37), and a
count below 1 or an Mswitch finger below 0.42 um stops the build with a message
that names the parameter.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area (um2)
     - West edge
     - East edge
     - Labelled inner nets
   * - bootstrap
     - 78.36 x 37.63
     - 2948.5
     - track, hold, vdd, vss
     - in, out, bulk
     - top, bottom, gate
   * - sum_driver
     - 37.42 x 49.73
     - 1860.9
     - track, hold, vdd, vss
     - in, gate
     - top, bottom

Every port is labelled on its met2 bus at the cell edge, and the inner nets
carry a plain label on their bus in the top cell. The areas are those of
``signoff run signoff/sampler.toml --only drc,lvs,pex``, which passes DRC (the
KLayout deck and Magic's full rules), LVS and extraction on both cells.

.. image:: cells/bootstrap.png
   :width: 100%

.. image:: cells/sum_driver.png
   :width: 100%

The pictures are rendered from the GDS by ``make doc/cells/bootstrap.png
doc/cells/sum_driver.png`` (``resin/blocks/picture.py``).

Whoever places the bootstrap must keep dnwell.2 between the two input cells.
The deep n-well lies 1.97 um inside the east edge, 63.12 um inside the west
edge, 7.27 um above the south edge and 21.87 um below the north edge, so two
bootstraps must not meet east edge to east edge. Any other n-well keeps 4.5 um
from it (Magic's nwell.7).

With 21 units in the bootstrap, Magic's extraction (``signoff extract
signoff/sampler.toml bootstrap sum_driver``) holds 555 resistors and 249
capacitors in the bootstrap and 384 resistors and 121 capacitors in the
sum_driver, with 182.2 fF and 102.7 fF of wiring capacitance (pex figures
CELL.wiring_fF of ``signoff run signoff/sampler.toml --only drc,lvs,pex``). In
the bootstrap the boosted node carries 14.5 fF of wiring capacitance (5.5 fF of
it to vss, 2.9 fF to vdd and 1.4 fF to ``top``), and ``top`` carries 16.5 fF to
``bottom``, which adds to Cboot, and 14.4 fF to other nets, 10.9 fF of it to
vss. The 15 units of an earlier drawing, drawn alone in a vss ring and
extracted the same way, gave 4.8 fF from ``top`` to vss and 10.9 fF to
``bottom``, and narrowing the met4 strap between them from 0.73 um to 0.4 um
changes the first by 0.1 fF only, so that share belongs to the units
themselves. The rest of ``top`` is its bus, its via stack to met4 and the
n-well of Mcharge and Mlink. All of these load the boosted node while tracking,
against the 5 fF wiring estimate of the sizing, so alpha is read on the
extracted cell. The coupling from ``in`` to ``out`` is 3.62 fF, of which 3.29
fF belongs to the Mswitch finger row itself (the same row extracted alone). The
cross-coupled dummy in the sampler must be drawn with the same row if it is to
cancel it.

``tests/faults/bulk_via_open.patch`` leaves out the one via1 cut that joins the
isolated p-well's tap ring to the bulk wiring, so the bodies of Mswitch and
Mbulk_tie lose the drains of Mbulk_tie and Mbulk_hold. LVS of the bootstrap
catches it (fault entry ``bulk_via_open``), and ``tests/test_blocks.py`` checks
the split on the patched generator.

Block layout
------------

``resin/blocks/sampler.py`` draws the whole block as the cell ``sampler``. It
places the two routed arrays, the bootstrap cell twice, the sum_driver cell and
four small cells of the block's own, which ``resin/blocks/driver.py`` draws
from a plan in the same way as the drivers. These are the two sum-side switch
banks, the two cross-coupled dummies and the clock inverters. Every connection
between the placed cells is then drawn in the top cell. ``make
build/gds/sampler.gds`` (or ``python -m resin build sampler``) writes the
layout in about 8 s, and ``signoff run signoff/sampler.toml --only
drc,lvs,pex`` passes DRC, LVS against ``build/spice/sampler.spice`` and
extraction on the sampler, bootstrap and sum_driver cells.

.. image:: cells/sampler.png
   :width: 100%

The picture is rendered from the GDS by ``make doc/cells/sampler.png``
(``python -m resin.blocks.picture``), with met5 shown as well. North is up.

Floorplan
~~~~~~~~~

The b1/c1 array is placed at the origin, and the DAC array 4.43 um west of it
with its met3 pin bars on the same row (y = -27.14 um), which is also a row of
the block's router grid. The switch banks stand 7 um below the bars, each
centred under the bars of its own array. The bootstraps are mirrored in x, so
that their in and out buses face the array, and stand on the east edge, boot_p
below and boot_n 2.37 um above it. Between the b1/c1 array and the bootstraps
a 16 um column carries the xp and xn feeds and holds the dummies, each under
the feed of its plate. The sizes below are the placed outlines that
``resin.blocks.sampler`` records for each cell (``Block.placed``) in the
layout that ``python -m resin build sampler`` draws.

.. list-table::
   :header-rows: 1

   * - Region
     - Holds
     - Size (um)
   * - west
     - mim_dac_routed, 16 units of 3.385 um
     - 82.77 x 50.83
   * - centre
     - mim_b1c1_routed, 56 units of 3.725 um
     - 120.37 x 71.38
   * - under the DAC bars
     - sampler_bank_dac (Msum_sump, Msum_sumn)
     - 15.27 x 10.80
   * - under the b1/c1 bars
     - sampler_bank_b1c1 (Msum_b1p, Msum_c1p, Msum_b1n, Msum_c1n)
     - 27.30 x 10.80
   * - south, 8 um east of the b1/c1 bank
     - sum_driver (56 Cboot units), turned by 180 degrees
     - 37.42 x 60.18
   * - south-east corner
     - sampler_clocks (Minv1 to Minv4)
     - 36.90 x 17.20
   * - feed column
     - sampler_dummy_p and sampler_dummy_n (Mdummy_p, Mdummy_n)
     - 8.45 x 9.20 each
   * - east edge
     - boot_p and boot_n, two bootstrap cells mirrored in x
     - 78.36 x 37.63 each

Each sum-side switch is 5 fingers of 2 um and each dummy 6 fingers of 2 um, as
in the schematic. The floorplan's spacings are parameters of the generator
(``DEFAULTS`` in ``resin/blocks/sampler.py``), and a parameter that is unknown,
not a number, too small (a column below 14 um, for example) or a finger count
below 1 stops the build with a message that names it.

The block is 306.8 x 153.2 um, or 47,006 um2 (sampler.area_um2 of ``signoff
run signoff/sampler.toml --only drc,lvs,pex`` on the layout with the 56-unit
driver; the 37-unit driver gave 306.8 x 142.8 um). The specification's stretch
row ``area`` asks for 5,000 um2 at most, and it is not met. The two arrays
alone take 12,799 um2 (8,592.0 um2 for b1/c1 and 4,207.2 um2 for the DAC), so
no placement of arrays with these units can meet it.

Nets
~~~~

The summing nets (b1p, c1p, sump and their n-side twins) are routed first. Each
runs on met3 from its array's met3 pin bar down to the top of its switch's met3
drain stub, 7.2 to 8.0 um, with met3 vss shields on both sides; met1 and met2
are closed to them there, and the route lands on the stub rather than on the
drain bus, whose own via2 would stand too near a via2 of the router. Any charge
that another net couples into a summing node while the arrays hold is an error
of the held sample, so once they are down the whole channel between the bars
and the banks, and the strip under each bank where the summing ports run, is
closed to every other route. From the bank's lower bus each summing net
carries on straight down on met3 to its port on the south edge.

xp leaves the b1/c1 array through the array's own met4 column on xp (x = 80.955
to 81.955 um), and the block extends that column up to the north edge as the
xp port. A met4 feed at the height of boot_p's out bus joins the column to that
bus through a via stack, and the drain of Mdummy_p is stacked onto the same
feed. xn cannot leave on met4, because inside the array its met4 line (y =
15.29 to 15.79 um) is enclosed by xp, with xp's straps above and below it and
the xp column to the east. The block therefore carries the xn line east on met4
to a via4 at (78.5, 15.5), still inside that enclosure, and takes xn over the
xp column on met5 to the drain of Mdummy_n and to boot_n's out bus (a via stack
from met2 to met5), and on up to the north edge as the xn port.

The DAC's upper row of drive lines (dacp0, dacn1 and so on to dacn7) runs
straight up on met4 to the north edge. The lower row (dacn0, dacp1 and so on to
dacp7) ends on the side of the pin bars, and on met4 its lines would pass over
the sump and sumn bars, the DAC bank and the summing ports on met3. Each lower
line therefore rises through a via4 at its end, and met5 (1.6 um wide) carries
it down to the south edge over one met4 plate on vss, which runs from 0.43 um
below the lines' ends to the south edge and 3.3 um past the outer lines, and is
tied to vss at the south edge, so the summing metal under the drive lines faces
vss (Rows on the extracted block gives what separate strips under each line
left).

The other nets (sum_gate, vcm, phi1, phi1e, the four inner clocks, inp, inn,
vdd and vss) are drawn by ``resin/route`` on met1 to met3 once the summing nets
and their shields are down. A net with more than two pins is routed one pin at
a time with ``reuse=True``, so that each route may end on the net's earlier
ones. Routes keep out of the placed cells, apart from the arrays' row of pin
bars and the banks' upper buses, where the summing routes land. The routed
lengths are kept in ``Block.routes``. sum_gate and vcm cross each bank on the
bank's own buses, which run to both of its edges, and are routed bank to bank
(sum_gate 90.4 um, vcm 146.4 um of route). The extracted block carries 38.0 fF
of wiring on sum_gate against 8.6 fF in the driver cell alone, and the block's
alpha bench read alpha_driver 0.8777 at ff_hot with 37 Cboot units, so the
driver now draws 56 (0.9062, Bootstrap capacitors on the extracted cells).

The router works inside the outline of the placed cells grown by 4 um and
set on its grid. Router landings on the outline's own rows stand up to
0.245 um past it, so each port's metal is carried out to the drawn edge on its
side and labelled there in the top cell, 18 on the south edge (inp, vcm, phi1, phi1e, the six summing nets and the lower DAC row),
11 on the north edge (inn, xp, xn and the upper DAC row) and vdd and vss on the
east edge. The inner nets that the benches probe carry a plain met2 label in
the top cell, on the bus of the placed cell that holds them, under the names
that the flat extracted netlist gives them (xboot_p_top, xboot_p_bottom,
xboot_p_gate, the same three for xboot_n, xdriver_top, xdriver_bottom, and
sum_gate on the driver's gate bus).

The well of each input switch (the bootstrap's bulk) is labelled well_p and
well_n in the top cell as well, the schematic's names for those nets.

Extraction
~~~~~~~~~~

signoff's own extraction of the block (``signoff extract signoff/sampler.toml
sampler``, Magic's resistance extraction on every net) holds 7,908 resistors,
1,141 capacitors and 322 devices, of which 6,200 resistors are on vss. These
are the 258 devices of the schematic (89 nfets, 18 pfets and 151 MIM units with
37 driver units) and the 64 dummy units of the arrays, which have both plates
on vss. A 300 ns cut of the tt THD deck on it took 130.8 s on one core with
ngspice's default solver and 29.2 s with KLU, against about 4 s on the
schematic, so a whole THD run would take over 20 minutes. The same cut took
24.6 s with the vss subnodes merged and 9.7 s with KLU as well (decks in
/tmp/exp, kept out of the repository).

We also built an extraction of our own, ``build/own/sampler.spice`` (``make
build/own/sampler.spice``, ``python -m resin.extract``, Magic script
``resin/extract/extract.tcl``). The GDS is flattened with the labels of its
subcells dropped, so that only the top cell's port and probe labels name
nets, and Magic extracts it with signoff's settings, except that vss, vdd,
well_p and well_n are left out of the resistance extraction (``extresist
ignore``). The subcircuit is written with the schematic's port order and with
``__`` between a net and its subnodes. It holds 2,462 resistors, 2,134
capacitors and 341 devices, and signoff's pex check passed it as the
sampler's ``extracted`` netlist. Magic's ``extresist tolerance``,
``threshold`` and ``simplify`` settings were tried first and left the resistor
count unchanged. Judged like the step (CI budget), it reads THD 2.9 to 7.3 dB
better than signoff's extraction at the corners compared, far past the 1 dB
allowed, because the block's THD depends on the resistance of the supply and
well meshes. ``signoff/sampler.toml`` therefore simulates signoff's own
extraction, and the own extraction is kept as a study target only.

Every run uses ngspice's KLU solver (``[spice] options = "klu"``), apart from
the ktc and stress decks, which set ``option sparse``: KLU has no noise
analysis, and the stress deck, which starts every node at 0 V, stalled or
failed with a timestep too small under KLU. The judgement of KLU and the run
times are in CI budget.

Rows on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives each row's worst figure on signoff's extraction with KLU,
from the spec check of ``signoff run signoff/sampler.toml`` in the
``.ci/run`` of commit 6a6dd71 (the present block, dummy buses one track apart)
on a clean clone. The own extraction's figures come from ``signoff run
signoff/sampler.toml --only spec -j 3 --out build/signoff/spec_own1`` (3,618 s
on three cores) on the block with the first dummy cells, and are given beside
them as a study.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst (corner)
     - signoff's extraction, worst (corner)
     - Own extraction, worst (corner)
   * - thd (50 ps)
     - <= -60 dBc
     - -77.630 dBc (fs_hot)
     - -71.350 dBc (ss_lv_cold)
     - -74.393 dBc (fs_hot)
   * - settling
     - <= 0.05 %
     - 6.5e-05 % (fs_hot)
     - 0.00783 % (fs_hot)
     - 0.0193 % (ss_lv_cold)
   * - stress
     - <= 1.98 V
     - 1.7085 V (fs_cold)
     - 1.5229 V (fs_cold), sparse solver
     - 1.4493 V (fs_cold)
   * - feedthrough
     - <= -60 dB
     - -109.786 dB (fs_hot)
     - -87.217 dB (ff_cold)
     - -66.393 dB (ff_hot), first dummy cells
   * - dac_ratio
     - <= 0.1 %
     - 0.00000 %
     - 0.0868 % (ff_cold)
     - 0.0868 % (ff_cold and ff_hot); 0.417 % with the strips
   * - mc_yield
     - >= 0.95 of 40
     - 40 of 40
     - 40 of 40 (worst -70.655 dBc in sample 19, 0.00603 % in sample 39)
     - 40 of 40 (worst -74.415 dBc in sample 25, 0.0319 % in sample 39)
   * - ktc_snr (stretch)
     - >= 76 dB
     - 71.92 dB (ff_hot)
     - not measured, see below
     - not measured
   * - area (stretch)
     - <= 5,000 um2
     - none
     - 47,006 um2
     - 47,006 um2

Every binding row measured is met after extraction, with less margin than on
the schematic. THD loses 6 dB, and settling grows by about 100 times, because
the routes, the arrays' lines and the supply meshes add resistance in series
with the switches (the settle bench reads a time constant of 0.478 ns at tt on
the own extraction). With the first dummy cells the feedthrough lost 43 dB,
because the dummies' own wiring coupled more than the switches' (xp 3.71 fF to
inp and 4.26 fF to inn, xn 4.02 fF to inn and 4.26 fF to inp), which was also
over the 0.3 fF bound on Cds,eff. With a free track between each dummy's buses
the couplings cancel to 0.031 fF, and the feedthrough reads -87.2 dB at worst
(Cds,eff on the extracted block). The dac
ratio is set by the lower row of drive lines. With a met4 vss strip under each
met5 line alone, the fringe of the lines reached the summing metal between the
strips and 20 to 85 aF more went into some units' own plates (dacn0, dacp3,
dacn4, dacp7), 0.30 to 0.42 % at every corner. One plate under all of them,
reaching the south edge where the summing ports end, leaves 6 to 20 aF on the
same four units.

The ktc bench does not converge on the extracted block. The noise it reads
across the arrays at the port nodes keeps rising up to 1e12 Hz (8.8e-9 V2 to
1e9 Hz, 1.4e-7 V2 to 1e12 Hz and 2.0e-7 V2 to 1e14 Hz for b1 at tt), and the
largest shares come from the resistors next to the port nodes (for example
33.3 and 14.9 ohm on c1n's port line). Each port node carries its own
wiring's kT/C up to tens of THz, which is not the charge held on the arrays,
so the bench's check that a decade more band moves the integral by less than
0.1 % fails at every corner. Folding the ports' dead-end lines into their
nets was tried and did not help (the shares moved to the next resistors). The
row stays a listed stretch miss with the schematic's figure.

The step test of the THD row was repeated on the extracted block, with KLU as
in CI. At the corner with the least THD margin, ss_lv_cold, the 50 ps figure
may read at most 1 dB better than a 10 ps run. Each figure below is one
``signoff sim signoff/sampler.toml thd --corner CORNER --at tmax=STEP`` alone
on one core, on the present block (dummy buses one track apart), with four
such runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 ps (dBc)
     - 10 ps (dBc)
     - 50 ps minus 10 ps (dB)
     - Wall time, 50 ps and 10 ps (s)
   * - ss_lv_cold
     - -71.379
     - -71.335
     - -0.044
     - 345, 1108
   * - tt
     - -78.380
     - -78.260
     - -0.120
     - 305, 1055

The 50 ps step reads 0.044 dB better than the 10 ps step at ss_lv_cold and
0.120 dB better at tt, far inside the 1 dB allowed, so the step test passes on
the extracted block and CI keeps 50 ps. On the block with the first dummy
cells the same runs gave -71.373 against -71.358 dBc at ss_lv_cold and
-78.365 against -78.268 dBc at tt. The 10 ps figures are the ones to quote on
a datasheet. A 10 ps run costs three to four times a 50 ps run, about
18 minutes of one core, so THD at 10 ps over the ten corners would by itself
take about 90 minutes on 2 cores. The architecture's 45 s bound on one run no
longer applies, since finding 16 replaced it by the 60-minute CI total, which
is still not met (CI budget).

``tests/test_sampler_block.py`` builds the block once and checks it. Every port
must be labelled on metal with its pin shape on the block's bounding box, every
inner label must lie on metal of the placed cell it names, the count of each
device kind (nfet, pfet and MIM, each width and length) must equal that of
the schematic with its bootstrap and sum_driver expanded (the arrays' dummy
units left out, as signoff leaves out shorted dummies), and a bad floorplan
parameter must stop the build. ``tests/test_extract.py`` checks the header
rewrite, the subnode names, the flattening and the failures of a missing port,
a netlist cut short and a missing kit.

Summing-node parasitics
~~~~~~~~~~~~~~~~~~~~~~~

Every summing net is loaded by more than its own units. The table splits the
extracted capacitance of b1p, c1p and sump on the drawn block into the vss
wires (the shields, the arrays' dummy lines and dummy plates, the rails), the
substrate, the other summing nets and everything else. The units' own top
plates (xp for b1p and c1p, dacp0 to dacp7 for sump) are given apart, because
their coupling adds to the unit and is not a parasitic. The n-side twins are
in the report file. The routed array's shield coupling from the hand budget
(architecture, Hand budget) stands beside them.

.. list-table:: Extracted capacitance of the summing nets in fF
   :header-rows: 1

   * - Net
     - Units
     - vss
     - Substrate
     - Other summing nets
     - Everything else
     - Total parasitic
     - Own plates
     - vss in the routed array alone
   * - b1p
     - 8
     - 54.83
     - 16.65
     - 13.41 (c1p 12.32)
     - 4.32 (vcm 3.88)
     - 89.22
     - 4.37
     - 52.82, budget 52.8
   * - c1p
     - 20
     - 76.62
     - 22.64
     - 15.75 (b1p 12.32)
     - 4.32 (vcm 3.88)
     - 119.32
     - 10.79
     - 74.62, budget 74.6
   * - sump
     - 8
     - 46.14
     - 12.37
     - 6.75 (sumn)
     - 4.46 (vcm 3.88)
     - 69.72
     - 3.88
     - no budget

The block figures come from ``make build/reports/summing_node.txt``, which
runs ``benches/summing_node.py report``. The routed array's column comes from
``python benches/summing_node.py table build/extracted/mim_b1c1_routed.spice
--nets b1p,c1p,b1n,c1n`` on ``make build/extracted/mim_b1c1_routed.spice``,
where b1p reads 77.53 fF in all (52.82 to vss, 12.01 to the substrate, 11.61
to c1p) and c1p 107.87 fF, as the design review found. On the block b1p gains
11.7 fF and c1p 11.5 fF over the array alone, from the met3 routes to the
sum-side switches and their shields. The drains of the five sum-side switch
fingers on each net add their junction capacitance on top of this, which the
device models carry and the table leaves out.

In signoff's extraction the p-taps tie the substrate to vss, so Magic folds
both into one vss figure. The split therefore comes from a second extraction,
``build/untied/sampler.spice`` (``python -m resin.extract.untied``, Magic
script ``resin/extract/untied.tcl``). It flattens the block as our own
extraction does, takes out every p-tap on the substrate (taps in an n-well and
over deep n-well stay), and has Magic extract capacitance only, so the
substrate comes out as its own node VSUBS. The report holds each summing net's
total in it to the total in signoff's netlist (``build/extracted/sampler.spice``)
within 3 %. They agree to 0.01 fF (b1p 93.58 fF against 93.59 fF, c1p 130.11
fF in both), since Magic sees the same metal and only the node that the
substrate capacitance lands on changes.

The hand budget allows about 0.9 fF of substrate capacitance for each 30 fF
unit, the met3 plate's own area and fringe, and the report holds b1p to it
within a factor of 2 (0.45 to 1.8 fF a unit). On the block b1p reads 16.65 fF
over its 8 units, 2.08 fF a unit, 2.31 times the budget, so the check fails
and the miss stands as the open row ``resin:review:summing_parasitic``. The
array alone reads 12.01 fF (1.50 fF a unit, within the factor), so the routes
from the pin bars to the switches add 4.64 fF and push the share over.

The hand check takes b1p's met3 from the drawn block (``drawn_met3`` in
``benches/summing_node.py``, nets traced by KLayout from li1 to met5 with the
MIM top plate on met4). Of its 284.3 um2 of met3, 258.8 um2 lies over no other
conductor or well, and its edges over the substrate are 315.2 um beside a
shield (other met3 within 0.45 um), 251.4 um beside a plate or line (0.45 to
1.25 um) and 153.5 um open. Magic's sky130A.tech (extract style
ngspice) gives met3 to substrate 12.37 aF/um2 of area and 40.99 aF/um of
fringe. A neighbour at spacing s beside an edge takes most of its fringe, and
we let the share (2/pi) atan(s/h) reach the substrate, with h = 2.786 um the
height of met3 above the substrate. That is 0.091 beside a shield and 0.259
beside a plate. The hand figure is 3.20 fF of area and 10.13 fF of fringe,
13.33 fF in all, against 16.65 fF extracted (ratio 1.25). The extraction also
counts b1p's met1 and met2 at the via stacks and the switch drains, which the
hand figure leaves out. With the full fringe on every edge the hand figure
would be 32.72 fF, twice the extraction, so the shields' share of the fringe
is what a hand check must not leave out.

These loads sit on the next release's integrator input, so we looked at what
wider shield spacing would save. Most of b1p's and c1p's coupling to vss is
sidewall coupling to the vss wires beside them on the same layer, which are
the dummy lines between the group lines in the array's channels (met3, 0.3 um
away) and the router's shields along the routes (met3 at 0.4 um, met1 and met2
at 0.5 to 0.6 um). In the routed array b1p has 183.4 um of met3 edge beside a
channel dummy, 117.5 um beside a met3 shield and 244 um beside met1 and met2
shields, and c1p has 362.9 um, 16.0 um and 390 um. Magic's sidewall law in the
same file (met3 74.0 aF/um divided by the spacing plus 0.40 um, met2 50 aF/um
and 0.30 um, met1 44 aF/um and 0.25 um) puts 44.13 fF of b1p's 52.82 fF and
61.31 fF of c1p's 74.62 fF on these edges. ``make
build/reports/summing_spacing.txt`` (``benches/summing_node.py spacing``)
moves every such wire one and two tracks (0.8 um each) further out by the
same law.

.. list-table:: vss coupling in the routed array with the vss wires further out, in fF
   :header-rows: 1

   * - Net
     - As drawn (extracted)
     - All wires one track out (hand)
     - All wires two tracks out (hand)
     - Channel dummies one track out (extracted)
     - Channel dummies two tracks out (extracted)
   * - b1p
     - 52.82
     - 30.31
     - 23.02
     - 46.38
     - 46.87
   * - c1p
     - 74.62
     - 43.00
     - 32.92
     - 57.62
     - 53.85

The two extracted columns come from a study on scratch copies of the
worktree, in which ``channel_height`` and ``line_bottom`` of
``resin/cells/mim_array.py`` space the channel lines 1.1 um and 1.9 um apart
instead of 0.3 um, and nothing else changes. On each copy we ran ``python -m
resin build mim_b1c1_routed`` and ``signoff extract signoff/primitives.toml
mim_b1c1_routed``, and then ``benches/summing_node.py spacing`` in this
worktree with ``--study`` pointing at the copy's netlist and GDS. The router's
shields stay at 0.4 um in that study, and b1p's routes grow because the array
is taller (its met3 edge beside shields goes from 117.5 um to 135.2 um and
154.5 um), which is why b1p gains little. The same law predicts drops of 7.51
and 7.90 fF for b1p and 18.76 and 23.62 fF for c1p on these copies, against
6.44, 5.95, 17.00 and 20.77 fF extracted. It overstates the saving by 1.10 to
1.33 times, and the hand columns above should be read the same way.

We also tried the router's shields one track further out on the copy with
the wider channel. A scratch copy of ``resin/route/router.py`` kept the first
ring of grid nodes around a shielded route free of other routes and shields
(the array's own vss metal may stay there) and laid the shield on the second
ring. Near the array's line ends, which sit 3.2 um apart in that copy, the
shields stay at 0.4 um for up to five grid nodes, so that the routes can leave
the channel. We tried routing rooms of 14 to 40 um beside the array and 16 to
50 um below it, with the pin bars 5 to 11 tracks apart, in nine tries. Every
try stopped on c1p, b1n or c1n, which either found no path or could not bring
its two branches within 1 % of one length (best spreads 17.9 to 44.6 um), so
this case has no extracted figure. The four largest rooms all stopped on c1n
at the same spreads (17.9 and 19.5 um), so more room alone does not finish
it, and the matched branches would need a different way out of the array.

Moving the wires out lowers the vss figure far more than the whole load.
The field that left the dummies ends on the substrate and the neighbouring
summing nets instead. With the channel dummies one and two tracks out, b1p's
total parasitic in the array goes from 77.53 fF to 73.55 and 76.42 fF
(substrate 12.01 to 13.40 and 14.73 fF), and c1p's from 107.87 fF to 96.64 and
98.42 fF (substrate 18.92 to 23.57 and 28.10 fF). Both vss and the substrate
are ground to the integrator, so it would see at most 4 fF less on b1p and
11 fF less on c1p from the wider channels.

The cost is area. Each channel holds seven lines (four group lines and three
dummies) and so six spaces, and every track of extra spacing adds 4.8 um to a
channel. The array's two channels make the routed array 80.98 um and 90.58 um
tall instead of 71.38 um, at an unchanged 120.37 um width, which is 13 % and
27 % more area (1,156 and 2,311 um2). The router's shields cost width by track
count. A bundle of k shielded routes side by side takes 2k + 1 tracks now,
4k + 1 with the shields one track out and 6k + 1 with two. Eight branches
(two for each of b1p, c1p, b1n and c1n) run down the array's left side on
met2 in 17 tracks (13.6 um of the 14 um room). They would need 33 and 49
tracks, so the room grows by about 12.8 um and 25.6 um, and the array gets
11 % and 21 % wider on top of the taller channels. The block's floorplan was
not redrawn for any of these cases.

``tests/test_summing_node.py`` checks the split on small hand netlists
(pieces of a net joined, a capacitor inside a net left out, the largest other
net picked in both orders), the substrate share just inside and just past
both ends of its band, the 3 % agreement and the factor of 2 of the hand and
study checks at both ends, the drawn lengths on small GDS files, and the
failures of a missing file, a missing net, a garbled value and a netlist whose
substrate is tied. ``tests/test_untied.py`` checks that only the p-taps on
the substrate are taken out.

Planted faults
--------------

Every planted fault of ``signoff/sampler.toml`` is a patch in ``tests/faults/``
whose first lines say that it is a deliberate test bug. signoff applies it to a
copy of the project, runs the entry's build there and then the check that
must fail. Since the sampler is laid out, signoff judges the spec rows on the
extracted block alone, so a fault meant for a spec row changes the layout
generator as well as the schematic, and each build remakes the sampler GDS with
``make -B`` together with the netlists that the patch touches. The layout
faults change the generator alone. The own-check faults run the ring and
centroid checks on ``build/gds/sampler.gds`` alone
(``make build/reports/checks_sampler.txt``), because the patched primitive
cells would fail the whole check anyway and so prove nothing about the block.

The table gives each fault's verdict in the faults check of
``signoff run signoff/sampler.toml`` in the
``.ci/run`` of commit 6a6dd71 on a clean clone (8 of 8 caught, 348 s on six
cores). The THD forms run only at a release, and their figures
come from the runs named in the paragraphs below.

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 34

   * - Fault
     - What the patch changes
     - Caught by
     - Figure or message
   * - sum_switch_open
     - xschem/sampler.sch and resin/blocks/sampler.py: the gates of the b1
       and c1 sum-side switches tied to vss
     - spec row settling
     - caught, 42.786 % at ss_hot, 40.512 to 42.786 % at every corner against 0.05 %
   * - sum_switch_open_thd (release)
     - the same patch
     - spec row thd
     - not caught on the extracted block: -68.73 dBc at tt, -67.00 dBc at
       fs_hot, -68.50 dBc at ss_cold, the other corners not run
   * - bootstrap_quarter
     - xschem/bootstrap.sch and resin/blocks/bootstrap.py: 5 of the 21 Cboot
       units of each input bootstrap
     - spec row settling
     - caught, 4.495 % at ss_lv_cold, two corners outside 0.05 %, the least 0.00082 %
   * - bootstrap_quarter_thd (release)
     - the same patch
     - spec row thd
     - -29.93 dBc at ss_lv_cold on the own extraction, the other corners not
       run on an extracted block
   * - dac_summing_coupling
     - resin/blocks/sampler.py: a dacp0 piece beside b1p's met3 port line,
       76.8 aF of extracted coupling
     - spec row dac_ratio
     - caught, 0.31039 % at ff_cold, 0.2236 to 0.31039 % at every corner against 0.1 %
   * - bulk_via_open
     - resin/blocks/driver.py: the via1 that joins the isolated p-well's tap
       ring to the bulk wiring left out, in the bootstrap
     - lvs of bootstrap
     - caught, "16 nets in the layout, 15 in the schematic; in the layout, port bulk lacks 2 nfet_01v8_lvt body"
   * - dac_plate_short
     - resin/blocks/sampler.py: a met4 strip and two via3 cuts join the capm
       plate of the dacp3 unit to its own met3 plate (sump)
     - lvs of sampler
     - caught, "the ports dacp3 and sump are shorted"
   * - met2_spacing
     - resin/blocks/sampler.py: the met2 landing of the vdd route's via1 at
       (194.02, -7.94) um widened east, 0.135 um from the vss route's landing
     - drc of sampler (m2.2)
     - caught, "KLayout: 1 of 'm2.2 : min. m2 spacing : 0.14um' at (194.567, -7.94)"
   * - ring_segment
     - resin/blocks/sampler.py (``sampler_ring_segment.patch``): 1 um of tap
       cut across the west side of the clock inverters' vss ring, a ring
       that only the sampler draws
     - own ring check on the sampler
     - caught, the command exits with 2 and prints "not one closed loop (0 holes)"
   * - centroid_swap
     - resin/cells/mim_array.py (the primitives' own patch): the third and
       fourth units of the b1/c1 map's top row swapped, a b1p unit with a
       c1p unit
     - own centroid check on the sampler
     - caught, the command exits with 2 and prints "off the array centre"

``tests/test_sampler_faults.py`` checks that each patch applies to the present
files and reads what it changes from a drawn copy (the switch gates, the Cboot
units, the dacp0 metal, the via3 cuts on the dacp3 unit's met3 plate and the
met2 gap at the vdd landing). ``tests/test_sampler_checks.py`` builds the
sampler from a patched copy for each of the two own-check faults, runs the
entry's command and requires the entry's message, and runs the same checks on
the clean block, which pass.

``sum_switch_open.patch`` ties the gates of the b1 and c1 sum-side switches to
vss in the schematic and in the generator. In the drawn b1/c1 bank the gate
stubs land on the vss bus, the bank draws no sum_gate bus, and sum_gate is
routed from the driver straight to the DAC bank. b1p, c1p, b1n and c1n are
never reset to vcm and float on their parasitic capacitance, while xp and xn
still track the input. Its THD form is planted only at a release. On the
schematic, run with ``signoff sim signoff/sampler.toml thd`` on a patched copy,
it missed the thd row at every corner, from -53.1 dBc (ss_cold) to -41.0 dBc
(fs_hot). On the extracted block the same run at tt meets the row at
-68.73 dBc, against -78.79 dBc for the clean block (the clean copy inside the
faults run). The held fundamental falls from 0.495 V to 0.133 V across b1 and
from 0.497 V to 0.073 V across c1, because the plates' parasitic capacitance
now holds part of the charge, and the thd row reads only the harmonics against
that fundamental. The THD form is thus not caught at tt, and the other corners
have not run on the extracted block. These THD runs were made on the block
with the first dummy cells.

``bootstrap_quarter.patch`` keeps 5 of the 21 units of each input bootstrap
capacitor, a quarter rounded down, in xschem/bootstrap.sch and in the count of
the bootstrap generator. The sampler draws its bootstraps with that generator,
so the rebuilt sampler GDS holds 5 units in each. On the extracted bootstrap
alpha falls to 0.75 to 0.83. The schematic with the patch still settled within
0.00046 % at worst (fs_hot), but in the faults check of the CI run above the
extracted block with the patch misses the row at ss_lv_cold (4.495 %) and
fs_cold (0.0783 %), where the clean block reads 0.00484 % and 0.00073 %. The
settling row thus catches this fault once the block is extracted. Its THD form is planted only at a release. On the schematic it
read -77.32 dBc at worst (fs_hot) against -60 dBc, and on the own extraction
of the block with the first dummy cells it read -29.93 dBc at ss_lv_cold,
where the clean block read -71.62 dBc
(``signoff sim signoff/sampler.toml thd --corner ss_lv_cold`` on a patched copy
and on the clean tree). The other corners of the THD form have not run on the
extracted block.

``dac_summing_coupling.patch`` draws a stray piece of the dacp0 drive beside
b1p's summing port line. LVS refuses an ideal capacitor in the schematic, so
the patch changes the generator alone, and all the added metal is dacp0. A via4
lifts dacp0 from its met4 line near the north edge to met5, which runs east,
down inside the DAC array's east edge and east again under the switch banks.
It drops through via4 and via3 to a met3 stub whose end runs 0.6 um along b1p's
met3 port line, 0.3 um from it. In the extraction of the patched block (``signoff
extract signoff/sampler.toml sampler`` on a patched copy) the coupling
capacitors between the pieces of dacp0 and of b1p sum to 76.8 aF, against none
in the clean block. dacp0 also gains 10.3 aF to sump and 20.3 aF to sumn. At
tt the dac bench reads dacp0's weight as 25532.8 aF, 67 aF above the clean
block's, which is the 76.8 aF to b1p plus 10.3 aF to sump less 20.3 aF to
sumn. These figures come from the block with the first dummy cells, whose
drive lines and summing routes are the present ones. The clean block reads
dac_ratio 0.0626 to 0.0868 %, and in the faults check of the CI run above the
patched block reads 0.2236 to 0.31039 % with dacp0 the worst unit, so the
fault is caught at every corner. ``tests/test_dac_bench.py`` keeps the
schematic case as the bench's hand check. It adds 50 aF from dacp0 to b1p to
the clean schematic netlist and compares the figure at tt with
0.04375 fF / 24.9988 fF = 0.1750 %.

``dac_plate_short.patch`` joins the two plates of one DAC unit, the one driven
by dacp3 (lower row, fourth column from the west, its summing plate sump,
centred at -73.055, -0.63 um in the sampler). A met4 strip runs from the
unit's capm contact out over its met3 tab, and two via3 cuts land it on the
tab 1.35 um clear of the capm, the way a dummy unit ties its plates. On a
patched copy ``signoff run signoff/sampler.toml --only drc,lvs`` passes DRC on
all three cells, and LVS finds the ports dacp3 and sump shorted.

``met2_spacing.patch`` widens one met2 landing that the router drew. The vdd
route from the clock inverters to boot_p climbs on met2 along x = 194.02 um,
one track west of the vss route on the block's east edge, and turns west
through a via1 at (194.02, -7.94) um. That via's 0.37 um landing is widened
east to x = 194.5 um, which leaves 0.135 um to the vss route's landing against
0.43 um in the clean block. No met2 of the router in the clean block stands
closer than 0.4 um to other met2 (the 0.14 um gaps all lie inside the cells),
so the landing grows by 0.295 um to break m2.2 by one grid step. The shapes
do not touch, so LVS still matches and DRC alone catches it, in both of
signoff's decks.

``sampler_ring_segment.patch`` cuts 1 um of tap across the west side of the
clock inverters' vss ring (cell sampler_clocks_vss), a ring that only the
sampler draws, and leaves its li1, met1, implant and contacts in place. The
check then prints "not one closed loop (0 holes)" for that ring alone and
passes the other eleven. ``centroid_swap.patch`` is the primitives' own patch.
It swaps the third (b1p) and fourth (c1p) units of the top row of the b1/c1
map, which the sampler's array uses too, and the check prints "off the array
centre" for b1p (0.6531 um) and c1p (0.2613 um), which is one pitch of
5.225 um over 8 and over 20 units. The checks' block mode and the sampler's
counts (12 rings, 5 capacitor arrays) are described in ``doc/checks.rst``.
