MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tiles blocks loop op test units checks signoff matching analysis kit clean

all: tiles blocks

# every tile layout, netlist, LEF and GDS from source; Magic's full output
# goes to build/log/tiles.log, and one line per cell is printed
tiles:
	@rm -rf build/mag build/spice build/lef build/gds
	@mkdir -p build/log
	@$(MAGIC) tiles/build.tcl < /dev/null > build/log/tiles.log 2>&1 || \
		{ echo "tiles: magic failed; the end of build/log/tiles.log:"; tail -n 20 build/log/tiles.log; exit 1; }
	@grep '^build: ' build/log/tiles.log

# the tile subcircuits that the block netlists instance, for simulation
blocks:
	@tclsh design/tiles.tcl build/spice/magamp_tiles.spice design/magamp_bias.spice \
		design/magamp_core.spice design/magamp_top.spice

# the generator's loop margins on the schematic at every corner
loop:
	@tclsh benches/bias_loop.tcl --corners build/loop

# the operating point at every corner against the hand analysis's budgets
op:
	@tclsh benches/op.tcl build/op

units:
	tclsh tests/all.tcl

# own layout checks on every catalogue cell in build/
checks:
	@tclsh checks/run.tcl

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

test: all
	@status=0; \
	echo "== units"; tclsh tests/all.tcl > build/units.out 2>&1 || status=1; \
	cat build/units.out; \
	echo "== checks"; $(MAKE) --no-print-directory checks || status=1; \
	echo "== analysis"; $(MAKE) --no-print-directory analysis || status=1; \
	echo "== loop"; $(MAKE) --no-print-directory loop || status=1; \
	echo "== op"; $(MAKE) --no-print-directory op || status=1; \
	echo "== signoff"; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== matching"; $(MAKE) --no-print-directory matching || status=1; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "== tests/misses"; grep -vE '^\s*(#|$$)' tests/misses || true; \
	echo "== tests"; tail -n 1 build/units.out; \
	exit $$status

clean:
	rm -rf build
