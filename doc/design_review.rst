Design review
=============

The sampler is the input sampling network of the third-order CIFF modulator of
Table III in the design report (ECE 627 Project: Design of a High-Speed
Delta-Sigma A/D Converter). It holds bootstrapped input and sum-side switches
and the b1, c1 and DAC capacitor arrays. Before any design work, the
requirements and the architecture were read three times, each reading looking
for one kind of failure (ordinary operation, limits and mode changes, and
budgets). The eight findings are listed below with the failing case each
reading showed, the fix now in the architecture, and the test or run that must
cover it. The ninth row comes from a second review, described in the section
after the table. The last five rows come from the third reading of the architecture,
made before the sampler layout was started, which read the layout work orders
against the architecture, the locked rows, the landed schematic and the extracted
routed arrays.

A row is closed when its covering test has run. The open rows stay listed on
``signoff/pending`` under their keys until their tests run, and a closed row is
taken off that list.

.. list-table::
   :header-rows: 1
   :widths: 14 13 22 7 22 15 7

   * - Key
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - ``resin:review:sum_switch_drive``
     - The sum-side switch does not conduct with a plain clock.
     - With its gate at VDD and its source at vcm, the switch sees Vgs = 0.54 V
       at ss, 1.08 V, -40 C, below a threshold of about 0.73 V. A 5 um device
       then measures about 4.1 Mohm.
     - High
     - One shared bootstrap driver lifts the sum-side gates to vcm + VDD while
       tracking. Ron x W is then 1.9 to 2.8 kohm um at ss and 1.08 V.
     - The Ron table of the sizing report in part 4 and the schematic benches
       at ss_lv_cold in part 5.
     - Closed. ``doc/sizing.rst`` gives 169 ohm for 10 um at ss_lv_cold with
       the gate at vcm + VDD, and 389 ohm if the shared driver reaches only
       0.9 (vcm + VDD). In the schematic the shared driver lifts its gate to
       0.947 (vcm + VDD) at ss_lv_cold, and the thd, settling and stress
       rows are met at every corner (``signoff run signoff/sampler.toml``,
       figures in ``doc/sampler.rst``).
   * - ``resin:review:held_output_read``
     - Benches that read the in-side plates pass a block that stores no charge.
     - After the sum plates open, the main switch settles xp to vin again. A
       bench reading v(xp) - v(xn) gave -99.7 dBc while the voltage across the
       c1 arrays stood at -31 dBc.
     - High
     - The thd, settling and mc benches read the voltage across each array,
       differenced between the sides, and thd reports the worse array.
     - The thd and settling benches in part 5, with a planted case whose
       sum-side switch never closes, which must fail both rows.
     - Closed. Both benches read the voltage across each array. The planted
       case ``tests/faults/sum_switch_open.patch`` ties the switches off in
       the schematic and the layout generator, and the settling row of the
       extracted block misses at every corner with it (40.58 to 42.84 % of
       full scale, the fault's runs in ``signoff run signoff/sampler.toml
       --only faults -j 2``). Its THD form is a release-only fault, and at tt
       on the extracted block it meets the thd row (-68.73 dBc), so it is not
       caught there (``doc/sampler.rst``, Planted faults).
   * - ``resin:review:ci_budget``
     - The CI budget rested on an untimed THD run.
     - At a 10 ps step a THD run on the extracted sampler would take over
       100 s, so 62 runs would exceed 60 wall minutes on 2 cores.
     - High
     - The THD transient uses a 50 ps maximum step and reltol = 1e-4. At the
       corner with the least THD margin the 50 ps figure may read at most 1 dB
       better than a 10 ps run, and the 60-minute CI total on 2 cores is the
       only time bound (finding 16 replaced the 45 s bound on one run).
     - The timed THD run and the 10 ps comparison on the first extracted
       sampler in part 6, and the CI wall time in every closing note after it.
     - Open. With the sampler laid out, every bench simulates signoff's RC
       extraction of the whole block. With KLU a THD run takes 240 to 287 s
       and an mc sample 267 to 298 s on one core, and ``.ci/run`` on a clean
       clone pinned to 2 cores took 11,166 s (commit 4ed2306), with the spec
       check at 10,024 s. The 10 ps comparison passed on the extracted block
       (0.044 dB at ss_lv_cold, 0.120 dB at tt). The own extraction with KLU
       would take about 71 minutes in all, but it fails the judgement
       (``resin:review:solver_judgement``). Neither remedy fits (CI budget in
       ``doc/sampler.rst``).
   * - ``resin:review:loop_coefficients``
     - The block's arrays do not realise the loop of Table III.
     - Sampling the input on both arrays gives an input coefficient of 28/22
       instead of 8/22. Feedback through the DAC array gives c1 = 0.30, which
       moves the NTF poles to \|z\| = 1.08.
     - Medium
     - The loop takes b1 from the b1 array, c1 from the c1 array and the DAC
       weights from the DAC units. It prints the realised coefficients and NTF
       poles beside Table III.
     - The loop report's coefficient and pole table in part 8, and a loop test
       with c1 = 0.30 that must report instability.
     - Open
   * - ``resin:review:dac_parasitic_budget``
     - The DAC ratio limit had no parasitic budget.
     - The 0.1 % limit is 25 aF on a 25 fF unit. A strap exit leaves the end
       units 56 aF low, and one drive crossing under a met3 summing route adds
       about 50 aF.
     - Medium
     - The spread of each element's extracted coupling to its common plate is
       held within 10 aF by construction, with one mirrored plate template,
       straps run on across the dummy ring and drive routes kept shielded or
       off the summing layers.
     - The extracted coupling spread on the DAC array cell alone in part 2,
       and again after routing in part 3.
     - Closed. On the unrouted mim_dac cell every drive net couples 483.46 to
       483.54 aF to its common plate, a spread of 0.008 aF (p side) and
       0.02 aF (n side), from ``make build/reports/dac_coupling.txt``. On the
       routed mim_dac_routed cell the spread is 0.068 aF (p side) and
       0.392 aF (n side), from ``make build/reports/dac_coupling_routed.txt``.
   * - ``resin:review:ron_budget``
     - The main switch Ron budget was twice optimistic.
     - A 6 um switch measures 301 to 366 ohm at ss, 1.08 V, -40 C, against a
       budget of 100 to 150 ohm. Narrow fingers raise it further.
     - Medium
     - The main switch is about 12 um in fingers of at least 1 um. Ron comes
       from the device curve at every corner with the (1 - alpha) vin term,
       and HD2 under mismatch has its own budget of -70 dBc at 3 sigma.
     - The sizing code against an ngspice sweep within 20 % in part 4, and the
       mc_yield row with its 500-sample target in part 7.
     - Closed. ``doc/sizing.rst`` gives 159 to 182 ohm for 12 um at
       ss_lv_cold, within 2.7 % of an ngspice sweep at every corner. The
       mc_yield row reads 40 of 40 in CI, and ``make mc500`` gives a yield of
       1 over 500 samples at ss_lv_cold, with the worst second harmonic at
       -87.5 dBc, none above the -70 dBc budget (50 ps step,
       ``doc/sampler.rst``).
   * - ``resin:review:router_reach``
     - The summing plates were out of the router's reach.
     - The capm plate is contacted only through met4, and the router works on
       met1 to met3. With met3 on the input side, the router could not reach
       the nets that set the ratios.
     - Medium
     - The met3 plates face the summing side and are routed with matched
       lengths and shields, while the array generator draws xp and the DAC
       drives on met4.
     - The routed array cells signed off in the primitives configuration in
       part 3.
     - Closed. mim_b1c1_routed and mim_dac_routed pass drc, lvs and pex in
       ``signoff run signoff/primitives.toml``, and the array_ratio and
       array_dac rows are measured on them (``doc/router.rst``).
   * - ``resin:review:schematic_landing``
     - The locked pending list blocked schematic-level landings.
     - A locked row sampler:spec:thd does not cover the schematic item
       thd/schematic, and only tool rows may be added to a locked list, so the
       schematic benches would fail CI.
     - Medium
     - The locked rows for the binding specification rows end in a wildcard
       (sampler:spec:thd*), and each is removed once it is met.
     - The schematic benches landing with SIGNOFF OPEN in part 5.
     - Closed. The thd, settle and stress benches run on the schematic at
       every corner in CI and ``signoff run signoff/sampler.toml`` ends
       SIGNOFF OPEN under the wildcard rows (``.ci/run`` on a clean clone).
   * - ``resin:review:dac_summing_coupling``
     - The DAC ratio bench misses charge coupled into the other plates of the
       summing node.
     - A 50 aF coupling from the drive of dacp0 into a b1p strap makes unit 0
       about 0.17 % heavy against its side's mean. A bench that reads only sump
       sees no error.
     - Medium
     - Each driven plate's weight is the charge into every plate on its
       summing node during transfer, less the charge into the opposite side's
       plates. The dac_ratio bench and the loop both use these weights.
     - The dac bench in parts 5 and 6 and the loop in part 8, with a planted
       50 aF coupling from one drive into b1p that must fail dac_ratio.
     - Closed for the bench. ``benches/dac.sp`` counts each unit's charge
       into sump, b1p and c1p less sumn, b1n and c1n. With 50 aF from dacp0 to
       b1p on the schematic it read 0.17501 % at tt, 0.14886 % at the ss
       corners and 0.20764 % at the ff corners, where sump alone read
       0.00000 %, and ``tests/test_dac_bench.py`` keeps that case against the
       hand figure. The planted fault now draws a dacp0 piece beside b1p
       (76.8 aF extracted), and the dac bench reads dacp0 67 aF heavier at tt
       on the extracted block (``doc/sampler.rst``, Planted faults). The loop
       is not built, and its row ``resin:loop`` carries the rule that it
       takes the same weights.
   * - ``resin:review:input_vss_contact``
     - The end-of-track figure counts the bootstrap's normal gate charge.
     - In every track phase the input refills the bottom plate of Cboot by the
       charge that the top plate gave the boosted node, Cp Vg, which is 37 to
       41 fC at vcm + 0.25 V, and Mbottom passes it to vss in hold whatever
       the clock order. A 1 fC limit on the whole draw of a period fails every
       corner after any repair.
     - High
     - The gated figure is the charge through Minput after phi1 falls, at most
       1 fC at every corner. The whole draw of a period is printed beside it
       and compared once with Cp Vg plus the bottom plate's own charge.
     - The overlap bench at every corner in CI, with its hand comparison made
       before the repair.
     - Open. Before the repair the bench read 20.6 to 47.0 fC, within a factor
       of 2 of the hand estimate at tt (0.92 and 0.63). Mbottom and
       Mbulk_hold now wait for the boosted node to fall, so the input is no
       longer tied to vss, and the figure reads 4.1 to 9.2 fC
       (``make build/reports/overlap.txt``). Ten forms were tried, and the
       only one under 1 fC at some corners missed thd. The whole draw reads
       0.80 of Cp Vg plus the bottom plate's charge at tt
       (``doc/sampler.rst``, End-of-track overlap).
   * - ``resin:review:dac_fault_layout``
     - The layout form of the DAC coupling fault keeps an ideal capacitor in
       the schematic.
     - LVS fails on an ideal element, so a fault copy whose schematic carries a
       50 aF capacitor stops in the match, and a crash is no catch.
     - Medium
     - Once the sampler layout exists, the patch changes only the layout
       generator and draws a dacp0 wire beside b1p with at least 50 aF of
       extracted coupling (0.175 %, against 29 aF at the 0.1 % limit).
     - The [[fault]] entry dac_summing_coupling on the extracted sampler, with
       the extracted coupling in the fault table.
     - Closed. The patch changes only ``resin/blocks/sampler.py``, a dacp0
       piece whose extracted coupling to b1p is 76.8 aF, and LVS of the
       patched copy passes. The clean block reads dac_ratio 0.0626 to
       0.0868 %, and the faults check of ``signoff run
       signoff/sampler.toml`` catches the fault at every corner (0.2236 to
       0.31039 %, dacp0 the worst unit) in the ``.ci/run`` of commit 6a6dd71
       (``doc/sampler.rst``, Planted faults).
   * - ``resin:review:fault_views``
     - Spec faults rebuild only the schematic, so the patched layout is never
       extracted.
     - Every spec fault was built with ``make build/spice/sampler.spice``. The
       fault copy keeps the clean GDS, and the GDS rule did not depend on the
       block generators, so signoff would extract the clean block. A change of
       the Cboot unit count also leaves the bootstrap_quarter patch pointing at
       the old count.
     - High
     - Each fault's build remakes every view that signoff reads, the block GDS
       rules depend on ``resin/blocks/``, and the bootstrap_quarter patch keeps
       a quarter of whatever count the extracted alpha settles.
     - Every [[fault]] entry of ``signoff/sampler.toml`` after the sampler
       layout lands.
     - Open for the two release-only THD forms, which have not run on the
       extracted block. The block GDS rules depend on ``resin/blocks/``,
       bulk_via_open remakes the bootstrap GDS and is caught by lvs, and every
       spec fault now remakes the sampler GDS with ``make -B`` beside the
       netlists its patch touches. bootstrap_quarter keeps 5 of the 21 units
       in the schematic and the generator, and sum_switch_open and
       dac_summing_coupling change the sampler generator
       (``doc/sampler.rst``, Planted faults).
   * - ``resin:review:solver_judgement``
     - The solver change was judged below the simulator's resolution.
     - A 50 ps THD figure far from the limit moves by several dB with any
       change of the time grid (the array-only proxy read -82.4 dBc with the
       default solver and -81.9 dBc with KLU), and settling at ss_lv_cold reads
       about 2 nV of a 1 V step, below ngspice's 1 uV vntol, so a two-sided
       0.5 dB and 10 % acceptance test can never pass.
     - Medium
     - KLU is judged like the step, one-sided at the corner with the least THD
       margin (at most 1 dB better than the default solver there), with every
       row passing or failing alike under both. The remedies are KLU, then an
       own extraction with Magic's resistance thresholds. The 45 s bound on one
       THD run is replaced by the 60-minute CI total.
     - The budget table of ``doc/sampler.rst`` with the times of the extracted
       block.
     - Open. KLU reads 0.003 to 0.019 dB worse than the default solver at
       ss_lv_cold, fs_hot and ss_cold on signoff's extraction and is kept.
       The own extraction reads THD 2.9 to 7.3 dB better than signoff's and is
       not used. The other rows were not compared under the default solver
       (CI budget in ``doc/sampler.rst``).
   * - ``resin:review:summing_parasitic``
     - The summing-node parasitic is about ten times the architecture's estimate.
     - On the extracted mim_b1c1_routed, b1p has 77.5 fF to everything but xp
       (52.8 fF to the vss shields, 12.0 fF to the substrate, 11.6 fF to c1p),
       32 % of b1, and c1p has 107.9 fF, 18 % of c1. A hand check of 0.9 fF a
       unit within a factor of 2 fails by 10.8 times.
     - Medium
     - The substrate share alone is held to 0.9 fF a unit (12.0 fF is 1.5 fF a
       unit), and the shield coupling has a budget line of its own with the
       measured figure, for the next release's integrator.
     - The summing-node table of ``doc/sampler.rst`` on the extracted
       sampler.
     - Open. On the extracted sampler b1p's substrate share is 16.65 fF over
       8 units, 2.08 fF a unit, 2.31 times the budget and outside the factor
       of 2. The routed array alone reads 1.50 fF a unit, and the met3 routes
       from the pin bars to the sum-side switches add the rest. The
       vss coupling reads 54.83 fF on b1p, 76.62 fF on c1p and 46.14 fF on
       sump (``make build/reports/summing_node.txt``, Summing-node parasitics
       in ``doc/sampler.rst``).

Charge coupled into the summing node
------------------------------------

This case was found by reading the architecture and the specification, and no
simulation was run to find it. The dac_ratio bench, as the
specification states it, counts only the AC charge from each driven DAC plate
into its own common plate (sump or sumn). In the integrator, b1p joins sump at
the same summing node, so any charge that a DAC drive couples into b1p or c1p
also adds to that unit's weight. Suppose the met4 drive of dacp0 crosses a b1p
met3 strap and adds 50 aF, while the other drives cross nothing. The routing
rule allows this, because met4 is off the summing layer. Unit 0 is then about
0.2 % heavy against 25 fF, or about 0.17 % against its side's mean, which is
over the 0.1 % limit. A bench that reads only sump sees no error, and the loop
model would miss it too, because it takes its weights from the same units.

We adopt the following rule for the parts not built yet, which are the dac
bench in parts 5 and 6 and the loop in part 8. The weight of each driven plate
is the charge into every plate that shares its summing node during transfer,
less the charge into the opposite side's plates. On the p side these are sump,
b1p and c1p, less sumn, b1n and c1n. The dac_ratio bench and the loop both use
these weights. A planted case with one 50 aF coupling from a drive into b1p
must then fail dac_ratio.

The shortest simulation that shows the case is ``benches/dac_summing_coupling.sp``,
eight ideal 25 fF units with 50 aF from the first drive into b1p, run with
plain ngspice by ``make build/reports/dac_summing_coupling.txt``. Read from the
own common plate, unit 0 is 0.000 % off its side's mean. Read from the whole
summing node it is 0.175 % heavy, which matches the hand figure of 25.05 fF
against a mean of 25.006 fF and is over the 0.1 % limit, so the case holds for
the architecture as written.
``tests/test_dac_summing_coupling.py`` holds the simulated figure within 1 % of
that hand figure.
