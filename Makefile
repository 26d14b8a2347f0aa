CONFIG := signoff/blora.toml
MODE ?= full
CORNER ?= tt
TEMP ?=
SEED ?= 1
SAMPLES ?= 30

corner_name = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(1)))
mode_value = $(if $(filter low,$(1)),1,0)
temp_at = $(if $(TEMP),--at temp=$(TEMP))

export PDK_ROOT ?= /opt/pdk

.PHONY: built tb trimscan mc test unit signoff core layout macro layout-png views wires open-top model crossings clean plots plot-runs plot-docs trim-table

# Block GDS and the built views, made only when one is missing, for the targets that simulate
built:
	@missing=0; for cell in $(BLOCKS); do test -s build/gds/$$cell.gds || missing=1; done; \
	    test -s build/views/blora_wired.inc || missing=1; \
	    if [ $$missing = 1 ]; then $(MAKE) views; fi

# VREF, VCORE and supply current after start-up at one corner
tb: built
	signoff sim $(CONFIG) tb --corner $(call corner_name,$(CORNER)) --at lp=$(call mode_value,$(MODE)) $(temp_at)

# VREF(T) and TC of every trim level, both modes
trimscan: built
	signoff sim $(CONFIG) trim --corner $(call corner_name,$(CORNER)) --samples 0 --at low_all=$(call mode_value,$(MODE))

# best code of each mismatch sample at typical, then the level that the production trim picks
# and the TC there, with the yield of both
# signoff sim exits non-zero when a row of the nominal run is missed, which says nothing about the
# samples, so the recipe goes on and checks that every sample was read
mc: built
	rm -rf build/mc
	-signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) --seed $(SEED) --out build/mc
	@grep -H "^best_level\|^tc_full_ppm\|^trim:" build/mc/spec/trim/tt_sample_*/run.log | sed 's|build/mc/spec/trim/||; s|/run.log:| |'
	@for run in build/mc/spec/trim/tt_sample_*; do \
	    figures=`tclsh scripts/production_trim.tcl --bench $$run` || exit 1; \
	    echo `basename $$run` $$figures; \
	done > build/mc/production_trim.txt
	@cat build/mc/production_trim.txt
	@awk '{delete value; for (i = 2; i < NF; i += 3) value[$$i] = $$(i + 2); samples++; \
	    picked += value["tc_picked_pass_20"]; best += value["tc_pass_15"]} \
	    END {if (samples != $(SAMPLES)) {print "production trim: " samples + 0 " of $(SAMPLES) samples read"; exit 1} \
	    printf "production trim: %d samples, %d within 20 ppm/C at the picked level (%.2f), %d within 15 ppm/C at the best level (%.2f)\n", \
	    samples, picked, picked / samples, best, best / samples}' build/mc/production_trim.txt

unit:
	tclsh tests/test_settle.tcl

signoff:
	signoff run $(CONFIG)

test:
	tclsh scripts/ci_test.tcl

# core GDS from its Magic script, then DRC, LVS and the extracted core bench
core: layout
	signoff run signoff/blora_core.toml

# Every block from its own Magic script into build/gds
BLOCKS := blora_ctrl blora_startup blora_bias blora_ota blora_core blora_buffer
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/gds
	mkdir -p build/gds
	for cell in $(BLOCKS); do \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/gds/$$cell.log 2>&1 || { tail -20 build/gds/$$cell.log; exit 1; }; \
	    test -s build/gds/$$cell.gds || { echo "no GDS from layout/$$cell.tcl"; exit 1; }; \
	done

# one block alone, while it is drawn
layout-%:
	mkdir -p build/gds
	rm -f build/gds/$*.gds
	$(MAGIC) layout/$*.tcl < /dev/null
	test -s build/gds/$*.gds

# the macro from the drawn blocks, with its LEF
macro: layout
	$(MAGIC) layout/blora.tcl < /dev/null > build/gds/blora.log 2>&1 || { tail -20 build/gds/blora.log; exit 1; }
	test -s build/gds/blora.gds && test -s build/gds/blora.lef

# views built from the sources before any signoff run: the macro's schematic, the benches'
# top level with the route loads of the macro's extraction, and the loop benches' open copy
views: macro
	mkdir -p build/views
	cat $(foreach cell,$(BLOCKS),cells/$(cell).spice) cells/blora.spice > build/views/blora_top.spice
	rm -f build/views/blora_wired.inc
	$(MAGIC) scripts/route_loads.tcl build/views/blora_wired.inc < /dev/null > build/views/route_loads.log 2>&1 && \
	    test -s build/views/blora_wired.inc || { tail -20 build/views/route_loads.log; exit 1; }
	tclsh scripts/open_top.tcl build/views/open_top.inc

# the committed copies, after a change to the top level or the macro
wires: macro
	rm -f benches/include/blora_wired.inc
	$(MAGIC) scripts/route_loads.tcl benches/include/blora_wired.inc < /dev/null > build/gds/route_loads.log 2>&1 && \
	    test -s benches/include/blora_wired.inc || { tail -20 build/gds/route_loads.log; exit 1; }
	tclsh scripts/open_top.tcl benches/include/open_top.inc

open-top:
	tclsh scripts/open_top.tcl benches/include/open_top.inc

layout-png:
	$(PYTHON_EXE) layout/plot_layout.py core build/gds/blora_core.gds doc/blora_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py macro build/gds/blora.gds doc/blora_layout.png

# fit and comparison at one corner, then the model's table and its whole grid
MODEL_RUNS := build/model
model: layout
	rm -rf $(MODEL_RUNS)/$(CORNER)
	signoff sim $(CONFIG) model --corner $(call corner_name,$(CORNER)) -j 1 --out $(MODEL_RUNS)/$(CORNER)
	tclsh scripts/model_table.tcl $(MODEL_RUNS)/$(CORNER)/spec/model/$(call corner_name,$(CORNER)) \
	    $(MODEL_RUNS)/grid_$(call corner_name,$(CORNER)).txt

# CROSSINGS OF THE RANGES
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high ss_cold_hv_rc_low
CROSSING_BENCHES := bias_dc bias_start bias_loop buffer_loop core_tc tb
CROSSING_RUNS := build/crossings/runs

# Two runs at a time, one core each. A run's exit status goes beside its log, so that the
# table shows a failed run as FAIL.
crossings: layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	git log -1 --format='commit %H (%cd)' > $(CROSSING_RUNS)/commit
	date -u '+run %Y-%m-%d %H:%M UTC' >> $(CROSSING_RUNS)/commit
	git status --short cells benches | sed 's/^/uncommitted: /' >> $(CROSSING_RUNS)/commit
	{ for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo benches/blocks.toml $$bench $$corner; done; done; \
	  for corner in ss_cold ff_hot; do echo signoff/blora.toml startup $$corner --at ramp_us=10000; done; } | \
	xargs -P 2 -L 1 sh -c 'out=$(CROSSING_RUNS)/$$1.$$2; mkdir -p $$out; \
	    signoff sim $$0 $$1 --corner $$2 $$3 $$4 -j 1 --out $$out/sim > $$out/sim.log 2>&1; echo $$? > $$out/status; \
	    echo "$$1 at $$2: exit `cat $$out/status`"'
	git status --short cells benches | sed 's/^/uncommitted at the end: /' >> $(CROSSING_RUNS)/commit
	tclsh scripts/crossings_table.tcl $(CROSSING_RUNS) > $(CROSSING_RUNS)/table.md; status=$$?; \
	    cat $(CROSSING_RUNS)/table.md; exit $$status

clean:
	rm -rf build spec

# PLOTS AND TRIM TABLE OF THE DATASHEET
# make plots needs gnuplot (Debian gnuplot-nox), which CI does not install. The .run file
# beside each script in doc/plots names the runs that it draws from.
PLOT_CONFIG := benches/plots.toml
PLOT_RUNS := build/plots/runs

plots: layout
	$(MAKE) plot-runs
	$(MAKE) plot-docs

# Two runs at a time, one core each, with each run's exit status beside its log. Reverse
# order starts the long vref_temp and trim runs first.
plot-runs:
	rm -rf $(PLOT_RUNS)
	mkdir -p $(PLOT_RUNS)
	git log -1 --format='commit %H (%cd)' > $(PLOT_RUNS)/commit
	date -u '+run %Y-%m-%d %H:%M UTC' >> $(PLOT_RUNS)/commit
	for cell in $(BLOCKS); do test -s build/gds/$$cell.gds || exit 1; \
	    echo "config $(PLOT_CONFIG), $$cell from build/gds/$$cell.gds (md5 `md5sum < build/gds/$$cell.gds | cut -c1-32`)"; \
	done >> $(PLOT_RUNS)/commit
	echo "runs: signoff sim $(PLOT_CONFIG) BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run" >> $(PLOT_RUNS)/commit
	git status --short cells benches | sed 's/^/uncommitted: /' >> $(PLOT_RUNS)/commit
	cat doc/plots/*.run | grep -v '^ *\(#\|$$\)' | sort -u -r | \
	xargs -P 2 -L 1 sh -c 'out=$(PLOT_RUNS)/$$0.$$1; corner=$$1; shift; mkdir -p $$out; \
	    signoff sim $(PLOT_CONFIG) $$0 --corner $$corner "$$@" --samples 0 -j 1 --out $$out/sim > $$out/sim.log 2>&1; \
	    echo $$? > $$out/status; echo "$$0 at $$corner: exit `cat $$out/status`"'
	git status --short cells benches | sed 's/^/uncommitted at the end: /' >> $(PLOT_RUNS)/commit

plot-docs: trim-table
	tclsh doc/plots/draw.tcl $(PLOT_RUNS) doc

trim-table:
	tclsh doc/plots/trim_table.tcl $(PLOT_RUNS) > $(PLOT_RUNS)/trim_table.md
	cp $(PLOT_RUNS)/trim_table.md doc/trim_table.md
