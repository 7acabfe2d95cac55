MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all
all: build/layout/lna_core.gds build/extracted/lna_core.spice

# Magic keeps going after a Tcl error, so the old GDS is removed first and the closing line is checked
build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/lna_core.tcl < /dev/null > build/layout/lna_core.log 2>&1
	grep -q "^lna_core drawn" build/layout/lna_core.log
	test -s $@

build/extracted/lna_core.spice: build/layout/lna_core.gds signoff/lna_core.toml circuits/lna_core.spice circuits/lna_cg.spice circuits/lna_main_bias.spice circuits/lna_aux_bias.spice circuits/lna_cas_bias.spice
	signoff extract signoff/lna_core.toml lna_core

# The macro reads both cells' pins from their GDS labels. lna_buffer.gds comes from its own rule.
build/layout/lna_macro.gds: layout/lna_macro.tcl layout/pins.py build/layout/lna_core.gds build/layout/lna_buffer.gds
	klayout -zz -rd gds=build/layout/lna_core.gds -r layout/pins.py > build/layout/lna_core.pins
	klayout -zz -rd gds=build/layout/lna_buffer.gds -r layout/pins.py > build/layout/lna_buffer.pins
	rm -f $@ build/layout/lna_macro.lef
	$(MAGIC) layout/lna_macro.tcl < /dev/null > build/layout/lna_macro.log 2>&1
	grep -q "^lna_macro drawn" build/layout/lna_macro.log
	test -s $@ -a -s build/layout/lna_macro.lef

build/layout/lna_macro.lef: build/layout/lna_macro.gds
