MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := core cdac sampler

.PHONY: layout extracted

layout: $(DRAWN:%=build/layout/%.gds)

# a .mag left in Magic's folder would be loaded and drawn over, so each block starts in an empty folder of
# its own; the script prints the cell's box on a line that starts with the cell's name
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*.run
	mkdir -p build/layout/$*.run
	cd build/layout/$*.run && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@grep -q "^$*:" build/layout/$*.run/magic.log || { tail -20 build/layout/$*.run/magic.log; exit 1; }
	@test -s build/layout/$*.run/$*.gds || { echo "no GDS written for $*"; exit 1; }
	cp build/layout/$*.run/$*.gds $@

# the converter's benches simulate each drawn block with the parallel transistor fingers and MIM units as
# copies of one instance
extracted: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/core_merged.spice: design/core.spice

build/extracted/%_merged.spice: build/layout/%.gds $(NETLISTS) signoff/%.toml scripts/merge_devices.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_devices.py build/extracted/$*.spice -o $@

# signoff's schematic reader refuses the kit's isolbox, so the sampler is judged against its netlist without
# the two isolbox lines; the isolated p-well stays drawn around the guard devices (doc/layout.rst)
netlists: build/netlist/sampler_no_isolbox.spice

build/netlist/sampler_no_isolbox.spice: build/netlist/sampler.spice
	@test $$(grep -c -i ' isolbox ' $<) -eq 2 || { echo "expected two isolbox lines in $<"; exit 1; }
	grep -v -i '^x\S* .* isolbox ' $< > $@
