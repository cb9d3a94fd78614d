FLOW_VCD := build/vcd/frames.vcd
FLOW_TB_SOURCES := flow/frames_tb.sv rtl/lonca_sar.sv $(wildcard rtl/sim/*.v)

.PHONY: flow vcd

vcd: $(FLOW_VCD)

$(FLOW_VCD): $(FLOW_TB_SOURCES)
	mkdir -p build/vcd
	iverilog -g2012 -Wall -Wno-timescale -o build/vcd/frames_tb $(FLOW_TB_SOURCES)
	cd build/vcd && vvp -N frames_tb +vcd=frames.vcd > frames.log
	@cat build/vcd/frames.log
	@grep -q '^window_end_ns' build/vcd/frames.log || { echo "the frame bench ended without its window"; rm -f $@; exit 1; }

flow: $(FLOW_VCD)
	NUM_CORES=2 flow/run.sh
