MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all wells
all: build/layout/lna_core.gds build/extracted/lna_core.spice build/layout/lna_buffer.gds \
	build/extracted/lna_buffer_junctions.spice wells

# Magic keeps going after a Tcl error, so the old GDS is removed first and the closing line is checked
build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/lna_core.tcl < /dev/null > build/layout/lna_core.log 2>&1
	grep -q "^lna_core drawn" build/layout/lna_core.log
	test -s $@

build/extracted/lna_core.spice: build/layout/lna_core.gds signoff/lna_core.toml circuits/lna_core.spice circuits/lna_cg.spice circuits/lna_main_bias.spice circuits/lna_aux_bias.spice circuits/lna_cas_bias.spice
	signoff extract signoff/lna_core.toml lna_core

build/layout/lna_buffer.gds: layout/lna_buffer.tcl layout/devices.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/lna_buffer.tcl < /dev/null > build/layout/lna_buffer.log 2>&1
	grep -q "^lna_buffer drawn" build/layout/lna_buffer.log
	test -s $@

# The buffer is matched without its two well junctions, which Magic does not extract,
# and they are put back into the netlist that signoff/lna.toml simulates.
build/layout/lna_buffer_lvs.spice: circuits/lna_buffer.spice
	mkdir -p build/layout
	grep -v '^dwell' $< > $@

build/extracted/lna_buffer_junctions.spice: build/layout/lna_buffer.gds build/layout/lna_buffer_lvs.spice layout/lna_buffer_lvs.toml layout/junctions.py
	signoff extract layout/lna_buffer_lvs.toml lna_buffer --out build/signoff/lna_buffer_lvs
	python3 layout/junctions.py build/extracted/lna_buffer.spice circuits/lna_buffer.spice > $@

# drawn isolated p-wells against the schematic's junction elements, in place of LVS there
wells: build/layout/lna_buffer.gds
	klayout -zz -r layout/wells.py
