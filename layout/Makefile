MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all wells
all: build/layout/lna_core.gds build/extracted/lna_core.spice build/layout/lna_buffer.gds \
	build/extracted/lna_buffer_junctions.spice wells build/layout/lna_macro.lef build/extracted/lna_macro.spice

# Magic keeps going after a Tcl error, so the old GDS is removed first and the closing line is checked
build/layout/lna_core.gds build/layout/lna_buffer.gds: build/layout/%.gds: layout/%.tcl layout/devices.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	grep -q "^$* drawn" build/layout/$*.log
	test -s $@

build/extracted/lna_core.spice: build/layout/lna_core.gds signoff/lna_core.toml circuits/lna_core.spice circuits/lna_cg.spice circuits/lna_main_bias.spice circuits/lna_aux_bias.spice circuits/lna_cas_bias.spice
	signoff extract signoff/lna_core.toml lna_core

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

# The macro reads both cells' pins from their GDS labels. lna_buffer.gds comes from its own rule.
build/layout/lna_macro.gds: layout/lna_macro.tcl layout/devices.tcl layout/pins.py build/layout/lna_core.gds build/layout/lna_buffer.gds
	klayout -zz -rd gds=build/layout/lna_core.gds -r layout/pins.py > build/layout/lna_core.pins
	klayout -zz -rd gds=build/layout/lna_buffer.gds -r layout/pins.py > build/layout/lna_buffer.pins
	rm -f $@ build/layout/lna_macro.lef
	$(MAGIC) layout/lna_macro.tcl < /dev/null > build/layout/lna_macro.log 2>&1
	grep -q "^lna_macro drawn" build/layout/lna_macro.log
	test -s $@ -a -s build/layout/lna_macro.lef

build/layout/lna_macro.lef: build/layout/lna_macro.gds

build/extracted/lna_macro.spice: build/layout/lna_macro.gds build/layout/lna_buffer_lvs.spice layout/lna_macro_lvs.toml circuits/lna_macro.spice
	signoff extract layout/lna_macro_lvs.toml lna_macro --out build/signoff/lna_macro_lvs
