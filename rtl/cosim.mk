COSIM_SOURCES := rtl/lonca_cosim.v rtl/lonca_sar.sv rtl/sim/sg13g2_lgcp_1.v
COSIM_PORTS := VL_DATA(8,in,3,0) VL_DATA(16,monitor,11,0) VL_DATA(,out,26,0)
RTL_TEST_DIR := build/rtl-test

.PHONY: cosim rtl-test

cosim: build/cosim/lonca_cosim.so

# vlnggen names the library after the first .v file and exits 0 even when
# verilator fails, so the folder is emptied first and the result is checked.
# verilator orders the ports by width, and design/lonca_logic.spice lists the
# d_cosim nodes in that order, so a change of order stops the build.
build/cosim/lonca_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -n vlnggen -- --top-module lonca_cosim $(COSIM_SOURCES:%=../../%) < /dev/null
	@test -s $@ || { echo "vlnggen built no $@"; exit 1; }
	@ports="$$(grep -h '^VL_DATA' build/cosim/lonca_cosim_obj_dir/inputs.h build/cosim/lonca_cosim_obj_dir/outputs.h | tr '\n' ' ')"; \
	test "$$ports" = "$(COSIM_PORTS) " || { echo "unexpected d_cosim port order: $$ports"; rm -f $@; exit 1; }

rtl-test: $(RTL_TEST_DIR)/lonca_sar_tb
	verilator --lint-only -Wall --top-module lonca_sar rtl/lonca_sar.sv rtl/sim/sg13g2_lgcp_1.v
	vvp -N $(RTL_TEST_DIR)/lonca_sar_tb

$(RTL_TEST_DIR)/lonca_sar_tb: tests/rtl/lonca_sar_tb.sv rtl/lonca_sar.sv rtl/sim/sg13g2_lgcp_1.v
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ tests/rtl/lonca_sar_tb.sv rtl/lonca_sar.sv rtl/sim/sg13g2_lgcp_1.v
