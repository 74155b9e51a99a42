MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tiles test units signoff clean

all: tiles

# every tile layout, netlist, LEF and GDS from source
tiles:
	rm -rf build/mag build/spice build/lef build/gds
	$(MAGIC) tiles/build.tcl < /dev/null

units:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/tiles.toml
	signoff run signoff/magamp.toml

test: all
	@status=0; \
	$(MAKE) --no-print-directory units || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "== tests/misses"; grep -vE '^\s*(#|$$)' tests/misses || true; \
	exit $$status

clean:
	rm -rf build
