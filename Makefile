PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sampler cdac comparator trim phasegen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/lonca.toml
export OMP_NUM_THREADS := 1

.PHONY: all netlists cosim convert test signoff clean

all: netlists cosim convert

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

clean:
	rm -rf build

include rtl/cosim.mk
include crossings/crossings.mk
include layout/layout.mk

convert: netlists cosim
	signoff sim $(CONFIG) adc_dc --corner tt

signoff: netlists cosim
	signoff run $(CONFIG)

test: netlists cosim
	python3 -m pytest -q tests
	$(MAKE) rtl-test
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
