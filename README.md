# RESIN

RESIN is a Python library that draws SKY130 analog layout with klayout.db, and a set of blocks built from it. Each primitive is one generator that returns the drawn cell together with the SPICE subcircuit written from the same parameters, so the netlist is never traced from the shapes. The first block we are building is the input sampling network of a third-order CIFF delta-sigma modulator at 1.2 V. Its specification is locked in `signoff/sampler.limits.toml`, and the primitives have their own in `signoff/primitives.limits.toml`.

## Set-up and use

Two commands do all the set-up and work.

| Command | What it does |
|---|---|
| `make` | builds every layout (`build/gds/CELL.gds`) and netlist (`build/spice/CELL.spice`), runs `signoff run` on both configurations, and writes the study and check reports in `build/reports/` |
| `make test` | runs the unit tests and then both signoff configurations, as CI does |

The project needs the `signoff` command, the sign-off tool installed on the design machines, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 with `klayout`, `numpy` and `pytest` is used, and `.ci/run` installs the Python packages itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that are listed in `signoff/pending`, and the build treats it as a success so that work can land, but it is not a sign-off.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| nfet_u4 | nfet_01v8_lvt, w 1 um, l 0.15 um, 4 fingers, one dummy a side, in a p-tap ring that is its bulk | d g s b |
| nfet_u8 | nfet_01v8_lvt, w 2 um, l 0.15 um, 8 fingers, one dummy a side, in its p-tap ring | d g s b |
| pfet_u4 | pfet_01v8_lvt, w 1 um, l 0.35 um, 4 fingers, one dummy a side, own n-well and n-tap, in a p-tap ring on vss | d g s b vss |
| nmirror_1to4 | nfet_01v8_lvt mirror, w 1 um, l 0.5 um, 1:4 in the order B B A B B, units of 2 fingers, one dummy a side, in its p-tap ring | da db g s b |
| pmirror_1to4 | pfet_01v8_lvt mirror of the same sizes, n-taps at both ends of the row, in a p-tap ring on vss | da db g s b vss |
| npair_abba | nfet_01v8_lvt pair, w 1 um, l 0.5 um, A B B A in units of 4 fingers, one dummy a side, in its p-tap ring | da db ga gb s b |
| mim_b1c1 | 56 cap_mim_m3_1 units of 3.725 um (30 fF) in a common-centroid map of b1p 8, c1p 20, b1n 8, c1n 20, with 40 dummy units | xp xn b1p c1p b1n c1n dummy |
| mim_dac | 16 cap_mim_m3_1 units of 3.385 um (25 fF) in a checkerboard of dacp and dacn, one drive net each, with 24 dummy units | dacp0 to dacp7, dacn0 to dacn7, sump sumn dummy |
| mim_b1c1_routed | the mim_b1c1 map with a dummy line between every two group lines, each summing group routed by `resin/route` to one met3 pin bar, shielded on vss and matched in length | xp xn b1p c1p b1n c1n vss |
| mim_dac_routed | mim_dac with sump and sumn routed to one met3 pin bar each, shielded on vss and matched in length | dacp0 to dacp7, dacn0 to dacn7, sump sumn vss |
| shield_demo | a 61.6 um net on met2 and met3 between the gates of two nfet_01v8_lvt devices, between vss shields | sig g0 s0 g1 s1 vss |
| nfet_u4_nring | nfet_u4 in its p-tap ring, inside an n-tap guard ring in n-well on vdd | d g s b vdd |
| nfet_dnw | nfet_01v8_lvt, w 1 um, l 0.15 um, 4 fingers, in an isolated p-well (pwell) over deep n-well, with an n-well ring on nring and a p-tap ring on vss | d g s pwell nring vss |
| nfet_min | nfet_01v8_lvt, w 0.42 um, l 0.15 um, 1 finger, no dummies | d g s b |
| nfet_odd | nfet_01v8_lvt, w 1.37 um, l 0.18 um, 5 fingers, two dummies a side, two licon columns | d g s b |
| pfet_long | pfet_01v8_lvt, w 0.42 um, l 1 um, 3 fingers, two dummies a side | d g s b vss |
| pfet_wide | pfet_01v8_lvt, w 3 um, l 0.35 um, 1 finger, no dummies, four licon columns | d g s b vss |

The first three cells are the ones the unit_current row measures, and all three use three licon columns in each source and drain. The mirrors and the pair are measured by the mirror_ratio and pair_offset rows, and the two routed arrays by the array_ratio and array_dac rows. The unrouted arrays and shield_demo are held to DRC, LVS and extraction. The last six cells are held to DRC, LVS and extraction only: the two guard-ring cells, and four cells at the corners of the generators' parameter space.

Each generator is one file in `resin/cells/`: `nfet_unit.py`, `pfet_unit.py`, `mirror.py`, `abba_pair.py` (the last two on the finger row of `fingers.py`), `mim_array.py`, `ptap_ring.py`, `nwell_ring.py` and `deep_nwell.py`, with layers, rules and routing tracks of the kit in `resin/tech.py`. The routed arrays and shield_demo are drawn by `routed_array.py` and `shield_demo.py` with the router of `resin/route` (met1 to met3 on one 0.8 um grid, vss shields, matched-length groups), which `doc/router.rst` describes. Shields are tied to vss at least every 20 um along their length. `make` writes each routed group's path lengths and spread, and the length from the group pin to each unit, to `build/reports/routes.txt`. `python -m resin build [CELL ...]` writes the layouts and netlists. A bad parameter, such as a pfet shorter than 0.35 um or a capacitor group that cannot be common-centroid, stops the build with a message that names the parameter and the rule. Whoever places nfet_dnw must keep other deep n-wells 6.3 um away (dnwell.2) and any other n-well 4.5 um from its deep n-well (Magic's nwell.7).

`python -m resin.checks GDS ...` checks that every guard ring is one closed loop of tap around its content, and that every capacitor group, found through the layout's connectivity and named by its labels on met1 to met4, has its centroid within 0.01 um of the centre of its own array. `make` runs it on every primitive cell (`build/reports/checks.txt`) and on the sampler alone (`build/reports/checks_sampler.txt`). The primitives configuration and the sampler's each list two planted faults that it must catch (a ring side cut, a b1 unit swapped with a c1 unit).

## The sampler

The sampler's reference schematic is `xschem/sampler.sch`, with its own blocks `xschem/bootstrap.sch` (one bootstrapped input switch) and `xschem/sum_driver.sch` (the shared gate driver of the sum-side switches). `make` netlists it with xschem in batch mode to `build/spice/sampler.spice`, and fails if an instance of one of our own subcircuits carries an m=. That netlist is the schematic of `signoff/sampler.toml`, where the thd, settle, stress, hold (feedthrough) and dac benches ran on it at every corner until the layout existed and now run on signoff's RC extraction of the drawn block (with ngspice's KLU solver, the stress and ktc decks on the sparse one), the mc bench runs 40 fixed-seed mismatch samples at ss_lv_cold, and the ktc bench prints the kT/C stretch row. The dac bench counts each drive's charge into sump, b1p and c1p less the opposite side's. `python3 benches/hold_check.py` is the one-path hand check of the hold feedthrough with the dummies disconnected. `make mc500` runs the mc bench on 500 samples outside CI (about 6 CPU hours, `MC_JOBS=N` sets the parallel runs) and `benches/mc_yield.py` writes the yield of each row to `build/reports/mc500.txt`. `doc/sampler.rst` describes the design, its devices, clocks and benches, and the CI time budget. The two driver blocks have layouts of their own, drawn by `resin/blocks/` from the cells above (`make build/gds/bootstrap.gds`, `make build/gds/sum_driver.gds`, or `python -m resin build bootstrap`). They write GDS only, and `signoff/sampler.toml` holds each to the netlist that xschem writes from its own schematic (`make build/spice/bootstrap.spice`), as the section Cell layouts of `doc/sampler.rst` describes. The whole block is drawn the same way (`make build/gds/sampler.gds`), with its floorplan and wiring in the section Block layout and its tests in `tests/test_sampler_block.py`. `make build/reports/overlap.txt`, part of `make`, runs the overlap bench (`benches/overlap.sp`) on the schematic over the ten corners and holds the charge that each input bootstrap's Minput passes after phi1 falls to 1 fC. signoff's goals cannot hold a figure of our own at every corner, so this report does, and a miss passes only while its row `resin:review:input_vss_contact` is on `signoff/pending`. `benches/sampler_smoke.sp` is a short step-and-hold deck that also reads the switching times of Clock timing in `doc/sampler.rst`, run with `signoff sim signoff/sampler.toml smoke --corner tt` on signoff's extraction of the block and with `signoff sim signoff/sampler_smoke.toml smoke --corner tt` on the schematic.

## Sizing

`make sizing` writes `doc/sizing.rst`, the sizes of the bootstrapped main switch, the sum-side switch and the bootstrap capacitor from ngspice runs of the kit models at every corner of `signoff/sampler.limits.toml`, with the settling, distortion and kT/C figures beside their budgets. The code is in `resin/sizing/`, and the file is generated by it and committed. It takes about 45 s on one core and is not part of `make`.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, with the reason. CI prints it on every run. The review of the architecture and its open findings are in `doc/design_review.rst`. The cells and their measurements are described in `doc/unit_current.rst` (the unit transistor wiring loss study), `doc/matched_devices.rst` (mirror and pair), `doc/mim_array.rst` (the capacitor arrays), `doc/router.rst` (the router and the routed arrays), `doc/checks.rst` (the ring and centroid checks) and `doc/sampler.rst` (the sampler schematic and its benches). The study decks `benches/licon_floor.sp`, `benches/dac_summing_coupling.sp` and `benches/ktc_channel.sp` (the noise of one lvt finger at Vds = 0 against kT/C, `build/reports/ktc_channel.txt`) run in plain ngspice, outside signoff, and `benches/dac_coupling.py` reads each DAC drive net's extracted coupling to its common plate, on the unrouted and the routed DAC array (`build/reports/dac_coupling.txt`, `build/reports/dac_coupling_routed.txt`). signoff's res and cap corners reach only the kit's device models, never the extracted wiring, so `benches/interconnect_corners.py` scales the wiring by the kit's interconnect spread and reruns the primitive benches at ss_cold and ff_hot (`build/reports/interconnect_corners.txt`, described in `doc/interconnect_corners.rst`).
