SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
CELLS := nfet_u4 nfet_u8 pfet_u4 nfet_min nfet_odd pfet_long pfet_wide nfet_u4_nring nfet_dnw \
         nmirror_1to4 pmirror_1to4 npair_abba mim_b1c1 mim_dac mim_b1c1_routed mim_dac_routed shield_demo
# cells with the number of guard rings each must hold, and the cells that must hold a MIM array
RING_CELLS := nfet_u4=1 nfet_u8=1 pfet_u4=1 nfet_min=1 nfet_odd=1 pfet_long=1 pfet_wide=1 \
              nfet_u4_nring=2 nfet_dnw=3 nmirror_1to4=1 pmirror_1to4=1 npair_abba=1 shield_demo=2
MIM_CELLS := mim_b1c1 mim_dac mim_b1c1_routed mim_dac_routed
# the sampler, checked alone: a vss ring round each of its eight driver-drawn cells and the
# p-well and n-well rings of each bootstrap, and the DAC, the b1/c1 array and three Cboot banks
BLOCK_RING_CELLS := sampler=12
BLOCK_MIM_CELLS := sampler=5
BENCH_CELLS := nfet_u4 nfet_u8 pfet_u4 nmirror_1to4 pmirror_1to4 npair_abba mim_b1c1_routed mim_dac_routed
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
SOURCES := $(wildcard resin/*.py resin/cells/*.py resin/route/*.py)
# blocks drawn in resin/blocks, each held to the netlist of its own xschem schematic
BLOCKS := bootstrap sum_driver sampler
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
BLOCK_SPICE := $(BLOCKS:%=build/spice/%.spice)
FLOOR_CORNERS := tt:1.2:27 ss:1.08:-40 ff:1.32:125
KTC_CORNERS := tt:tt:1.2:27 ss_cold:ss:1.2:-40 ss_hot:ss:1.2:125 ff_cold:ff:1.2:-40 ff_hot:ff:1.2:125 \
               sf_cold:sf:1.2:-40 sf_hot:sf:1.2:125 fs_cold:fs:1.2:-40 fs_hot:fs:1.2:125 ss_lv_cold:ss:1.08:-40
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

.PHONY: all test cells clean sizing
.DELETE_ON_ERROR:

all: build/signoff/primitives.verdict build/signoff/sampler.verdict build/reports/licon_floor.txt \
     build/reports/dac_summing_coupling.txt build/reports/checks.txt build/reports/checks_sampler.txt \
     build/reports/dac_coupling.txt \
     build/reports/interconnect_corners.txt build/reports/dac_coupling_routed.txt build/reports/routes.txt \
     build/reports/ktc_channel.txt build/reports/overlap.txt build/reports/alpha.txt build/reports/node_cap.txt \
     build/reports/alpha_block.txt build/reports/cds_eff.txt build/reports/summing_node.txt

cells: $(GDS) $(SPICE)

build/gds/%.gds build/spice/%.spice &: $(SOURCES)
	$(PYTHON) -m resin build $*

# block layouts only; their netlists come from xschem
$(BLOCK_GDS): build/gds/%.gds: $(SOURCES) $(wildcard resin/blocks/*.py)
	$(PYTHON) -m resin build $*

# our own flat RC extraction of the sampler, a study that signoff does not simulate (doc/sampler.rst, CI budget)
build/own/sampler.spice: build/gds/sampler.gds build/spice/sampler.spice resin/extract/__init__.py \
    resin/extract/__main__.py resin/extract/extract.tcl
	$(PYTHON) -m resin.extract build/gds/sampler.gds build/spice/sampler.spice sampler $@ --work build/own/work

# the block's capacitance with its substrate kept apart from vss, for the summing-node table
build/untied/sampler.spice: build/gds/sampler.gds build/spice/sampler.spice resin/extract/__init__.py \
    resin/extract/untied.py resin/extract/untied.tcl
	$(PYTHON) -m resin.extract.untied build/gds/sampler.gds build/spice/sampler.spice sampler $@ --work build/untied/work

# pictures of the blocks for doc/sampler.rst, committed
doc/cells/bootstrap.png doc/cells/sum_driver.png doc/cells/sampler.png: doc/cells/%.png: build/gds/%.gds resin/blocks/picture.py
	$(PYTHON) -m resin.blocks.picture $< $@

# xschem needs a settings folder under HOME, and parallel runs need the undo buffer in memory
$(BLOCK_SPICE): build/spice/%.spice: $(SCHEMATICS) resin/schematic.py
	@mkdir -p $(@D) build/xschem/home/.xschem
	rm -f build/xschem/$*.spice
	HOME=$(CURDIR)/build/xschem/home PDK_ROOT=$(PDK_ROOT) xschem -n -s -q --no_x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/xschem xschem/$*.sch < /dev/null
	$(PYTHON) -m resin.schematic build/xschem/$*.spice
	mv build/xschem/$*.spice $@

# signoff's last line is its verdict, and only PASS or OPEN lets the build go on
build/signoff/primitives.verdict: $(GDS) $(SPICE) benches/units.sp benches/units_post.py \
    benches/mirror.sp benches/mirror_post.py benches/pair.sp \
    benches/arrays.sp benches/arrays_post.py

build/signoff/sampler.verdict: build/spice/sampler.spice $(BLOCK_GDS) $(BLOCK_SPICE) benches/thd.sp benches/thd_post.py \
    benches/settle.sp benches/settle_post.py benches/stress.py benches/mc.sp benches/mc_post.py \
    benches/ktc.sp benches/ktc_post.py \
    benches/dac.sp benches/dac_post.py \
    benches/hold.sp benches/hold_post.py

build/signoff/%.verdict: signoff/%.toml signoff/pending
	@mkdir -p $(@D)
	$(SIGNOFF) run $< | tee build/signoff/$*.txt; \
	status=$${PIPESTATUS[0]}; verdict=$$(tail -n 1 build/signoff/$*.txt); \
	echo "$$verdict" > $@; \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) exit 1 ;; esac

# contact resistance floor of a w 1 um nfet finger, plain ngspice at three corners
build/reports/licon_floor.txt: benches/licon_floor.sp
	@mkdir -p build/reports/floor
	for corner in $(FLOOR_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); \
	  sed -e '1a .lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" '$$1 \
	      -e '1a .temp '$$3 -e 's/^\.param vdd=.*/.param vdd='$$2'/' $< > build/reports/floor/$$1.sp; \
	  (cd build/reports/floor && ngspice -b $$1.sp > $$1.out 2>&1) || exit 1; \
	  value=$$(sed -n 's/^floor_loss_pct = //p' build/reports/floor/$$1.out); \
	  linear=$$(sed -n 's/^linear_loss_pct = //p' build/reports/floor/$$1.out); \
	  [ -n "$$value" ] && [ -n "$$linear" ] || { echo "no loss figures at $$1" >&2; exit 1; }; \
	  echo "$$1 vdd=$$2 temp=$$3 floor_loss_pct = $$value linear_loss_pct = $$linear"; \
	done > $@
	cat $@

# noise of one nfet_01v8_lvt finger at Vds = 0 over a resistor's kT/C, plain ngspice at every corner
build/reports/ktc_channel.txt: benches/ktc_channel.sp
	@mkdir -p build/reports/ktc_channel
	for corner in $(KTC_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); \
	  sed -e '1a .lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" '$$2 \
	      -e '1a .temp '$$4 -e 's/^\.param vdd=.*/.param vdd='$$3'/' $< > build/reports/ktc_channel/$$1.sp; \
	  (cd build/reports/ktc_channel && ngspice -b $$1.sp > $$1.out 2>&1) || exit 1; \
	  dc=$$(sed -n 's/^dc_ratio = //p' build/reports/ktc_channel/$$1.out); \
	  track=$$(sed -n 's/^track_ratio = //p' build/reports/ktc_channel/$$1.out); \
	  echo "$$dc $$track" | grep -Eqx '[0-9]+\.[0-9]*([eE][-+]?[0-9]+)? [0-9]+\.[0-9]*([eE][-+]?[0-9]+)?' \
	    || { echo "no noise ratios at $$1" >&2; exit 1; }; \
	  echo "$$1 dc_ratio = $$dc track_ratio = $$track"; \
	done > $@
	cat $@

# the second review's DAC case, ideal capacitors only
build/reports/dac_summing_coupling.txt: benches/dac_summing_coupling.sp
	@mkdir -p build/reports/dac
	cd build/reports/dac && ngspice -b ../../../$< > run.out 2>&1
	grep -E '^(own_plate|summing_node)_error_pct = ' build/reports/dac/run.out > $@
	[ $$(wc -l < $@) -eq 2 ]
	cat $@

# ring and centroid checks on every built cell
build/reports/checks.txt: $(GDS) $(wildcard resin/checks/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m resin.checks $(RING_CELLS:%=--expect-ring %) $(MIM_CELLS:%=--expect-mim %) $(GDS) > $@ \
	  || { cat $@; exit 1; }
	cat $@

# the same checks on the sampler alone, so that a fault in the block is judged apart from the cells
build/reports/checks_sampler.txt: build/gds/sampler.gds $(wildcard resin/checks/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m resin.checks $(BLOCK_RING_CELLS:%=--expect-ring %) $(BLOCK_MIM_CELLS:%=--expect-mim %) $< > $@ \
	  || { cat $@; exit 1; }
	cat $@

# Magic's extraction of one cell, as signoff makes it
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice signoff/primitives.toml
	$(SIGNOFF) extract signoff/primitives.toml $*

# each DAC drive net's extracted coupling to its common plate, against the 10 aF spread budget
build/reports/dac_coupling.txt: build/extracted/mim_dac.spice benches/dac_coupling.py
	@mkdir -p $(@D)
	$(PYTHON) benches/dac_coupling.py $< > $@
	cat $@

build/reports/dac_coupling_routed.txt: build/extracted/mim_dac_routed.spice benches/dac_coupling.py
	@mkdir -p $(@D)
	$(PYTHON) benches/dac_coupling.py $< > $@
	cat $@

# every matched group's path lengths and the routing time of each routed cell
build/reports/routes.txt: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m resin.route > $@ || { cat $@; exit 1; }
	cat $@

# the primitive rows at ss_cold and ff_hot on the extracted wiring and on it scaled by the kit's RCX spread
build/reports/interconnect_corners.txt: $(BENCH_CELLS:%=build/extracted/%.spice) benches/interconnect_corners.py \
    signoff/primitives.toml signoff/primitives.limits.toml benches/units.sp benches/units_post.py \
    benches/mirror.sp benches/mirror_post.py benches/pair.sp benches/arrays.sp benches/arrays_post.py
	@mkdir -p $(@D)
	$(PYTHON) benches/interconnect_corners.py report > $@ || { cat $@; exit 1; }
	cat $@

# Magic's extraction of the whole block, as signoff simulates it
build/extracted/sampler.spice: build/gds/sampler.gds build/spice/sampler.spice signoff/sampler.toml
	$(SIGNOFF) extract signoff/sampler.toml sampler

# each summing net's capacitance to vss, the substrate and the other summing nets, with the substrate
# share of b1p against 0.9 fF a unit and against the drawn met3
build/reports/summing_node.txt: build/untied/sampler.spice build/extracted/sampler.spice build/gds/sampler.gds \
    benches/summing_node.py signoff/pending
	@mkdir -p $(@D)
	$(PYTHON) benches/summing_node.py report > $@ || { cat $@; exit 1; }
	cat $@

# the routed array's vss coupling by the sidewall law, with the wires beside its summing lines one and two
# tracks further out
build/reports/summing_spacing.txt: build/extracted/mim_b1c1_routed.spice build/gds/mim_b1c1_routed.gds benches/summing_node.py
	@mkdir -p $(@D)
	$(PYTHON) benches/summing_node.py spacing $< --gds build/gds/mim_b1c1_routed.gds --cell mim_b1c1_routed \
	  --nets b1p,c1p,b1n,c1n > $@ || { cat $@; exit 1; }
	cat $@

# Magic's extraction of the two blocks, as signoff makes it
build/extracted/bootstrap.spice build/extracted/sum_driver.spice &: $(BLOCK_GDS) $(BLOCK_SPICE) signoff/sampler.toml
	$(SIGNOFF) extract signoff/sampler.toml bootstrap sum_driver

# alpha of the boosted gates on the extracted blocks at every corner, held to 0.9
ALPHA_JOBS ?= 2
build/reports/alpha.txt: $(BLOCK_GDS) $(BLOCK_SPICE) benches/alpha.sp benches/alpha_report.py benches/runlog.py \
    signoff/sampler.toml signoff/sampler.limits.toml
	@mkdir -p $(@D) build/signoff
	$(SIGNOFF) sim signoff/sampler.toml alpha -j $(ALPHA_JOBS) --out build/signoff/alpha > build/signoff/alpha.txt
	$(PYTHON) benches/alpha_report.py build/signoff/alpha > $@ || { cat $@; exit 1; }
	cat $@

# alpha of both input bootstraps and of sum_gate in the extracted sampler at ff_hot, the corner with
# the least alpha on the cells, held to 0.9
build/reports/alpha_block.txt: $(BLOCK_GDS) $(BLOCK_SPICE) benches/alpha_block.sp benches/alpha_report.py \
    benches/runlog.py signoff/sampler.toml signoff/sampler.limits.toml
	@mkdir -p $(@D) build/signoff
	$(SIGNOFF) sim signoff/sampler.toml alpha_block --corner ff_hot -j 1 --out build/signoff/alpha_block \
	  > build/signoff/alpha_block.txt
	$(PYTHON) benches/alpha_report.py build/signoff/alpha_block --bench alpha_block --corner ff_hot > $@ \
	  || { cat $@; exit 1; }
	cat $@

# Cds,eff of the extracted input switch in hold at every corner, held to the architecture's 0.3 fF
HOLD_JOBS ?= 2
build/reports/cds_eff.txt: build/spice/sampler.spice $(BLOCK_GDS) $(BLOCK_SPICE) benches/hold.sp benches/hold_post.py \
    benches/cds_eff.py benches/hold_check.py benches/runlog.py signoff/sampler.toml signoff/sampler.limits.toml
	@mkdir -p $(@D) build/signoff
	$(SIGNOFF) sim signoff/sampler.toml hold -j $(HOLD_JOBS) --out build/signoff/hold > build/signoff/hold.txt
	$(PYTHON) benches/cds_eff.py build/signoff/hold --runs build/cds_eff > $@ || { cat $@; exit 1; }
	cat $@

# extracted wiring of each boosted node, and its whole Cp against the alpha run at ff_hot
build/reports/node_cap.txt: build/extracted/bootstrap.spice build/extracted/sum_driver.spice build/reports/alpha.txt \
    benches/node_cap.py $(wildcard resin/sizing/*.py)
	@mkdir -p $(@D)
	$(PYTHON) benches/node_cap.py compare --alpha build/signoff/alpha/spec/alpha/ff_hot/run.log > $@ \
	  || { cat $@; exit 1; }
	cat $@

# hand sizing of the switches and Cb at every corner, about 45 s on one core
sizing: doc/sizing.rst

doc/sizing.rst: $(wildcard resin/sizing/*.py) signoff/sampler.limits.toml
	$(PYTHON) -m resin.sizing --out $@ --runs build/sizing

test: cells
	$(PYTHON) -m pytest -q
	rm -f build/signoff/*.verdict
	$(MAKE) all

clean:
	rm -rf build

# The overlap charge after phi1 falls, held to 1 fC at every corner here, because signoff's goals
# see only the worst figure of a specification row. A miss passes only while its row is in signoff/pending.
# Run the bench on the schematic, because it reads device currents by their schematic names
# (@m.xdut.xboot_p.xminput...), which the flat extracted netlist does not keep.
OVERLAP_JOBS ?= 2
build/reports/overlap.txt: build/spice/sampler.spice benches/overlap.sp benches/overlap_post.py \
    benches/overlap_report.py signoff/sampler.toml signoff/sampler.limits.toml signoff/pending
	@mkdir -p $(@D) build/signoff
	$(SIGNOFF) sim signoff/sampler.toml overlap --schematic -j $(OVERLAP_JOBS) --out build/signoff/overlap \
	  > build/signoff/overlap.txt
	$(PYTHON) benches/overlap_report.py build/signoff/overlap/spec/overlap > $@ || { cat $@; exit 1; }
	cat $@

# 500 fixed-seed mc samples at ss_lv_cold, outside CI, about 6 CPU hours on the schematic
MC_SAMPLES := 500
MC_JOBS ?= 2
.PHONY: mc500
mc500: build/reports/mc500.txt

build/reports/mc500.txt: build/spice/sampler.spice benches/mc.sp benches/mc_post.py benches/mc_yield.py \
    signoff/sampler.toml signoff/sampler.limits.toml
	@mkdir -p $(@D) build/signoff
	$(SIGNOFF) sim signoff/sampler.toml mc --corner ss_lv_cold --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	  --out build/signoff/mc500 > build/signoff/mc500.txt
	$(PYTHON) benches/mc_yield.py build/signoff/mc500/spec/mc $(MC_SAMPLES) > $@
	cat $@
