MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tiles blocks layout loop op studies test units checks signoff matching analysis kit clean

all: tiles blocks layout

# every tile layout, netlist, LEF and GDS from source; Magic's full output
# goes to build/log/tiles.log
tiles:
	@rm -rf build/mag build/spice build/lef build/gds
	@mkdir -p build/log
	@$(MAGIC) tiles/build.tcl < /dev/null > build/log/tiles.log 2>&1 || \
		{ echo "tiles: magic failed; the end of build/log/tiles.log:"; tail -n 20 build/log/tiles.log; exit 1; }
	@echo "tiles: $$(grep -c '^build: ' build/log/tiles.log) cells built; Magic's output in build/log/tiles.log"

# the tile subcircuits that the block netlists instance, for simulation
blocks:
	@tclsh design/tiles.tcl build/spice/magamp_tiles.spice design/magamp_bias.spice \
		design/magamp_core.spice design/magamp_top.spice

# block layouts from the built tiles, with their LEF and GDS, and each block's
# LVS netlist: its schematic after the tile subcircuits that it instances
LAYOUTS = magamp_core

layout:
	@CUE_BLOCKS="$(LAYOUTS)" $(MAGIC) layout/build.tcl < /dev/null > build/log/layout.log 2>&1 || \
		{ echo "layout: magic failed; the end of build/log/layout.log:"; tail -n 20 build/log/layout.log; exit 1; }
	@for block in $(LAYOUTS); do \
		tclsh design/tiles.tcl -blocks build/spice/$$block.spice design/$$block.spice || exit 1; \
	done
	@echo "layout: $(LAYOUTS); Magic's output in build/log/layout.log"

# the generator's loop margins on the schematic at every corner
loop:
	@tclsh benches/bias_loop.tcl --corners build/loop

# the operating point at every corner against the hand analysis's budgets
op:
	@tclsh benches/op.tcl build/op

# the three studies against the hand analysis, each with its runs under
# build/studies/NAME; one that fails does not stop the others
studies:
	@status=0; \
	for study in sensitivity_vs_bias drift_vs_bare_magfet bias_exponent; do \
		echo "== $$study"; \
		tclsh studies/$$study/run.tcl || status=1; \
	done; \
	exit $$status

units:
	tclsh tests/all.tcl

# own layout checks on every catalogue cell and block in build/, on the cells
# that the procedures in PROCEDURES draw (make checks PROCEDURES=cue::quad), or
# on the blocks in BLOCKS alone (make checks BLOCKS=magamp_core)
checks:
	@tclsh checks/run.tcl $(if $(BLOCKS),-catalogue 0 -blocks "$(BLOCKS)",$(if $(PROCEDURES),-procedures "$(PROCEDURES)",-blocks "$(LAYOUTS)"))

signoff:
	@status=0; \
	signoff run signoff/tiles.toml || status=1; \
	signoff run signoff/magamp.toml || status=1; \
	exit $$status

# measured matching sigmas against the Pelgrom estimates, after a signoff run,
# then the benches' response to a known gate offset
matching:
	@status=0; \
	tclsh benches/tiles/pelgrom.tcl build/signoff/tiles/spec/values.csv || status=1; \
	tclsh benches/tiles/sensitivity.tcl || status=1; \
	exit $$status

# hand analysis on the committed kit fit, after checking that the fit is what
# its generator gives today
analysis:
	@mkdir -p build/analysis
	@tclsh analysis/kit_fit.tcl -o build/analysis/kit.txt > build/analysis/kit_fit.log 2>&1 || \
		{ echo "analysis: the kit fit failed; the end of build/analysis/kit_fit.log:"; tail -n 20 build/analysis/kit_fit.log; exit 1; }
	@cmp -s analysis/kit.txt build/analysis/kit.txt || \
		{ echo "analysis/kit.txt differs from a fresh run of analysis/kit_fit.tcl"; exit 1; }
	@tclsh analysis/magamp.tcl > build/analysis/magamp.out 2>&1 || \
		{ echo "analysis: failed; the end of build/analysis/magamp.out:"; tail -n 30 build/analysis/magamp.out; exit 1; }
	@grep '^hand: ' build/analysis/magamp.out || true
	@echo "analysis: every budget within its limit at every corner; tables in build/analysis/magamp.out"

# refit the kit after a change to analysis/design.tcl
kit:
	tclsh analysis/kit_fit.tcl

# TEST STEPS
# The steps run side by side, each with its output in build/steps/STEP/out,
# and are printed in this order once all have ended. The matching step reads
# the tiles sign-off's figures, so it waits for that run. MAKEFLAGS is cleared
# for each step because signoff runs make in its copies of the project, where
# this make's job server means nothing.
STEPS = units checks analysis loop op signoff-tiles signoff-magamp matching

step_units          = tclsh tests/all.tcl
step_checks         = $(MAKE) --no-print-directory checks
step_analysis       = $(MAKE) --no-print-directory analysis
step_loop           = $(MAKE) --no-print-directory loop
step_op             = $(MAKE) --no-print-directory op
step_signoff-tiles  = signoff run signoff/tiles.toml
step_signoff-magamp = signoff run signoff/magamp.toml
step_matching       = $(MAKE) --no-print-directory matching

build/steps/%/rc:
	$(if $(step_$*),,$(error no test step named $*))
	@mkdir -p $(@D)
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(step_$*) > $(@D)/out 2>&1; echo $$? > $(@D)/status; \
	echo $$(( $$(date +%s) - start )) > $(@D)/seconds; mv $(@D)/status $@

build/steps/matching/rc: build/steps/signoff-tiles/rc

test: all
	@rm -rf build/steps
	@$(MAKE) --no-print-directory -j $(words $(STEPS)) $(STEPS:%=build/steps/%/rc)
	@status=0; \
	for step in $(STEPS); do \
		echo "== $$step ($$(cat build/steps/$$step/seconds) s)"; \
		cat build/steps/$$step/out; \
		if [ "$$(cat build/steps/$$step/rc)" != 0 ]; then \
			echo "$$step: FAILED with status $$(cat build/steps/$$step/rc); its output is build/steps/$$step/out"; \
			status=1; \
		fi; \
	done; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "== tests/misses"; grep -vE '^\s*(#|$$)' tests/misses || true; \
	echo "== tests"; tail -n 1 build/steps/units/out; \
	exit $$status

clean:
	rm -rf build
