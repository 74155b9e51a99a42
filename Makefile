MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tiles test units checks signoff matching analysis kit clean

all: tiles

# every tile layout, netlist, LEF and GDS from source
tiles:
	rm -rf build/mag build/spice build/lef build/gds
	$(MAGIC) tiles/build.tcl < /dev/null

units:
	tclsh tests/all.tcl

# own layout checks on every catalogue cell in build/
checks:
	tclsh checks/run.tcl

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
	@tclsh analysis/kit_fit.tcl -o build/analysis/kit.txt > /dev/null
	@cmp -s analysis/kit.txt build/analysis/kit.txt || \
		{ echo "analysis/kit.txt differs from a fresh run of analysis/kit_fit.tcl"; exit 1; }
	tclsh analysis/magamp.tcl

# refit the kit after a change to analysis/design.tcl
kit:
	tclsh analysis/kit_fit.tcl

test: all
	@status=0; \
	tclsh tests/all.tcl > build/units.out 2>&1 || status=1; \
	cat build/units.out; \
	$(MAKE) --no-print-directory checks || status=1; \
	$(MAKE) --no-print-directory analysis || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory matching || status=1; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "== tests/misses"; grep -vE '^\s*(#|$$)' tests/misses || true; \
	echo "== tests"; tail -n 1 build/units.out; \
	exit $$status

clean:
	rm -rf build
