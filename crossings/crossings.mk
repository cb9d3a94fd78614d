CROSSINGS_CONFIG := crossings/lonca_crossings.toml
CROSSINGS_BLOCKS := cdac sampler
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low,ss_bcs_cold,ff_wcs_hot
CROSSINGS_SLOWEST := ss_hot_low
CROSSINGS_BENCHES := sampler_stress comparator_delay comparator_noise comparator_offset cosim_smoke
CROSSINGS_cdac := cdac_pair
CROSSINGS_sampler := sampler_ron sampler_hold
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# Each block's shortest bench at every crossing, nominal devices, two runs at a time unless CROSSINGS_JOBS says
# otherwise, the drawn array's and sampler's from their own configurations, then the converter once at the
# slowest crossing. The table is written even when a run fails, and the target fails afterwards.
crossings: netlists cosim layout extracted
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	status=0; \
	commit="$$(git rev-parse HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS) \
		--out $(CROSSINGS_OUT)/blocks > $(CROSSINGS_OUT)/blocks.log 2>&1 || status=1; \
	$(foreach block,$(CROSSINGS_BLOCKS),signoff sim crossings/$(block)_crossings.toml $(CROSSINGS_$(block)) \
		--corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$(block) > $(CROSSINGS_OUT)/$(block).log 2>&1 || status=1;) \
	signoff sim $(CROSSINGS_CONFIG) adc_dc --corner $(CROSSINGS_SLOWEST) -j 1 \
		--out $(CROSSINGS_OUT)/converter > $(CROSSINGS_OUT)/converter.log 2>&1 || status=1; \
	{ \
		echo "# Crossings"; echo; \
		echo "commit $$commit"; echo; \
		echo "## Rows, blocks at $(CROSSINGS)"; echo; \
		cat $(CROSSINGS_OUT)/blocks/spec/table.md; echo; \
		for block in $(CROSSINGS_BLOCKS); do \
			echo "## Rows, drawn $$block at $(CROSSINGS)"; echo; \
			cat $(CROSSINGS_OUT)/$$block/spec/table.md; echo; \
		done; \
		echo "## Rows, adc_dc at $(CROSSINGS_SLOWEST)"; echo; \
		cat $(CROSSINGS_OUT)/converter/spec/table.md; echo; \
		echo "## Every figure and row line"; echo; echo '```'; \
		cat $(CROSSINGS_OUT)/blocks.log $(CROSSINGS_BLOCKS:%=$(CROSSINGS_OUT)/%.log) $(CROSSINGS_OUT)/converter.log; \
		echo '```'; \
	} > $(CROSSINGS_OUT)/table.md; \
	cat $(CROSSINGS_OUT)/blocks/spec/values.csv > $(CROSSINGS_OUT)/values.csv; \
	for part in $(CROSSINGS_BLOCKS) converter; do \
		tail -n +2 $(CROSSINGS_OUT)/$$part/spec/values.csv >> $(CROSSINGS_OUT)/values.csv; \
	done; \
	echo "table: $(CROSSINGS_OUT)/table.md"; \
	exit $$status
