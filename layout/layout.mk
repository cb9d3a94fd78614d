MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout extracted

layout: build/layout/core.gds

# a core.mag left in the folder would be loaded and drawn over, so the folder starts empty
build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@grep -q "^core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written"; exit 1; }

# the converter's benches simulate the core with the parallel transistor fingers as copies of one instance
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds $(NETLISTS) design/core.spice $(CORE_CONFIG) scripts/merge_devices.py
	signoff extract $(CORE_CONFIG) core
	python3 scripts/merge_devices.py build/extracted/core.spice -o $@
