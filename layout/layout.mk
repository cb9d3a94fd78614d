MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/core.gds

# a core.mag left in the folder would be loaded and drawn over, so the folder starts empty
build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@grep -q "^core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written"; exit 1; }
