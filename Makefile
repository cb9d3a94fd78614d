PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sampler cdac comparator trim phasegen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/lonca.toml
CORE_CONFIG := signoff/core.toml
BLOCK_CONFIGS := $(CORE_CONFIG) signoff/cdac.toml signoff/sampler.toml
export OMP_NUM_THREADS := 1

.PHONY: all netlists cosim convert test signoff clean linearity sine-agreement logic-power

all: netlists cosim layout extracted flow convert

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
include flow/flow.mk

convert: netlists cosim layout extracted
	signoff sim $(CONFIG) adc_dc --corner tt

# the drawn blocks' runs are short, so they go one after another beside the converter's, and their logs follow
signoff: netlists cosim layout extracted
	@mkdir -p build
	( status=0; for config in $(BLOCK_CONFIGS); do \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || status=1; \
	done; exit $$status ) & blocks=$$!; \
	signoff run $(CONFIG); converter=$$?; \
	wait $$blocks; drawn=$$?; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	test $$converter -eq 0 && test $$drawn -eq 0

# the model's dnl and inl by code density at the worst corner's measured parameters, outside CI;
# PARAMETERS names another parameter file and skips the block runs
LINEARITY_CORNER := ss_cold
LINEARITY_RUN := build/linearity/run/spec/model/$(LINEARITY_CORNER)/sine/model.parameters
linearity: netlists cosim layout extracted
ifeq ($(PARAMETERS),)
	signoff sim $(CONFIG) model --corner $(LINEARITY_CORNER) --out build/linearity/run
	python3 scripts/linearity.py --folder build/linearity --parameters $(LINEARITY_RUN)
else
	python3 scripts/linearity.py --folder build/linearity --parameters $(PARAMETERS)
endif

# the whole converter and the model on one coherent sine at tt and ss_cold, outside CI, one corner after the
# other; SINE_FRAMES=4 gives a short record that measures the cost of a frame
SINE_CORNERS := tt ss_cold
SINE_FRAMES := 64
sine-agreement: netlists cosim layout extracted
	@mkdir -p build/sine_agreement
	for corner in $(SINE_CORNERS); do \
	  LONCA_SINE_FRAMES=$(SINE_FRAMES) signoff sim $(CONFIG) sine_agreement --corner $$corner \
	    --out build/sine_agreement/$$corner-$(SINE_FRAMES) || exit 1; \
	  grep -E '^(sine_|delay_only_|frames|transistor_trim|model_trim)' \
	    build/sine_agreement/$$corner-$(SINE_FRAMES)/spec/sine_agreement/$$corner/command.log; \
	done

# the routed logic on the kit's transistor cells at tt, outside CI; it reads the flow's results
logic-power:
	python3 benches/logic_power.py --folder build/logic_power/run

# the flow runs beside the tests, and signoff starts only once it has finished, because the flow
# bench and adc_dc read its results
test: netlists cosim layout extracted
	@mkdir -p build
	$(MAKE) flow > build/flow-run.log 2>&1 & flow=$$!; \
	python3 -m pytest -q tests; tests=$$?; \
	$(MAKE) logic-bench; logic=$$?; \
	wait $$flow; routed=$$?; \
	cat build/flow-run.log; \
	test $$tests -eq 0 && test $$logic -eq 0 && test $$routed -eq 0
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) signoff
