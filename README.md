# RESIN

RESIN is a Python library that draws SKY130 analog layout with klayout.db, and a set of blocks built from it. Each primitive is one generator that returns the drawn cell together with the SPICE subcircuit written from the same parameters, so the netlist is never traced from the shapes. The first block we are building is the input sampling network of a third-order CIFF delta-sigma modulator at 1.2 V. Its specification is locked in `signoff/sampler.limits.toml`, and the primitives have their own in `signoff/primitives.limits.toml`.

## Set-up and use

Two commands do all the set-up and work.

| Command | What it does |
|---|---|
| `make` | builds every layout (`build/gds/CELL.gds`) and netlist (`build/spice/CELL.spice`), runs `signoff run` on both configurations, and writes the two study reports in `build/reports/` |
| `make test` | runs the unit tests and then both signoff configurations, as CI does |

The project needs the `signoff` command, the sign-off tool installed on the design machines, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 with `klayout`, `numpy` and `pytest` is used, and `.ci/run` installs the Python packages itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that are listed in `signoff/pending`, and the build treats it as a success so that work can land, but it is not a sign-off.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| nfet_u4 | nfet_01v8_lvt, w 1 um, l 0.15 um, 4 fingers, one dummy a side, in a p-tap ring that is its bulk | d g s b |
| nfet_u8 | nfet_01v8_lvt, w 2 um, l 0.15 um, 8 fingers, one dummy a side, in its p-tap ring | d g s b |
| pfet_u4 | pfet_01v8_lvt, w 1 um, l 0.35 um, 4 fingers, one dummy a side, own n-well and n-tap, in a p-tap ring on vss | d g s b vss |
| nfet_min | nfet_01v8_lvt, w 0.42 um, l 0.15 um, 1 finger, no dummies | d g s b |
| nfet_odd | nfet_01v8_lvt, w 1.37 um, l 0.18 um, 5 fingers, two dummies a side, two licon columns | d g s b |
| pfet_long | pfet_01v8_lvt, w 0.42 um, l 1 um, 3 fingers, two dummies a side | d g s b vss |
| pfet_wide | pfet_01v8_lvt, w 3 um, l 0.35 um, 1 finger, no dummies, four licon columns | d g s b vss |

The first three cells are the ones the unit_current row measures, and all three use three licon columns in each source and drain. The last four sit at the corners of the generators' parameter space and are held to DRC, LVS and extraction only.

The generators are `resin/cells/nfet_unit.py`, `resin/cells/pfet_unit.py` and `resin/cells/ptap_ring.py`, with layers and rules of the kit in `resin/tech.py`. `python -m resin build [CELL ...]` writes the layouts and netlists. A bad parameter, such as a pfet shorter than 0.35 um, stops the build with a message that names the parameter and the rule.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, with the reason. CI prints it on every run. The review of the architecture and its open findings are in `doc/design_review.rst`, and the unit transistor wiring loss study is in `doc/unit_current.rst`. The study decks `benches/licon_floor.sp` and `benches/dac_summing_coupling.sp` run in plain ngspice, outside signoff, and their reports back those two documents.
