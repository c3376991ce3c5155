# ---------------------------------------------------------------------------
# Makefile    build, main run and tests of ilitrip
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_DIR := build/signoff/ilitrip.sim.function/spec/function/tt

.PHONY: setup cosim layout layout-png flow run test pytest logic signoff mismatch trip-levels crossings \
        transfer trip-sigma strobe-kick offset-compare record-plots trimmed-trip trim-mismatch trim-drift vin-kick tables clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	dpkg -s g++ >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq g++; }
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

cosim: setup
	$(MAKE) -C rtl cosim

# ---------------------------------------------------------------- drawn blocks
DRAWN := cap_dac comparator bias divider input_mux

layout: $(DRAWN:%=build/gds/%.gds)

$(DRAWN:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/kit.py build/.setup
	$(PYTHON) layout/$*.py

# rewrites the committed doc/*_layout.png
layout-png: build/.setup
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py --png || exit 1; done

# ---------------------------------------------------------------- controller flow
# routed through the stock OpenROAD flow, then its gate-level power for the
# power bench
FLOW_INPUTS := rtl/ilitrip_ctrl.sv flow/flow.py flow/config.mk flow/constraint.sdc \
               flow/post_cts.tcl flow/tie_padding.tcl flow/extract.tcl

flow: build/flow/controller_power.inc

build/flow/.routed: $(FLOW_INPUTS)
	$(PYTHON) flow/flow.py route

build/flow/controller_power.inc: build/flow/.routed flow/power_tb.sv flow/power.tcl $(wildcard model/*.sv)
	$(PYTHON) flow/flow.py power

# ---------------------------------------------------------------- main run
run: cosim layout
	signoff sim signoff/ilitrip.toml function --corner tt
	$(PYTHON) python/bench_post.py events --file $(RUN_DIR)/function.txt

# ---------------------------------------------------------------- tests
test: pytest logic signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

logic: setup
	$(MAKE) -C rtl test

signoff: cosim layout flow
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------- records outside CI
# divider ratio over 30 seeds, and the DC levels with a 40 % high clock phase
mismatch: cosim layout
	signoff sim runs/divider_mismatch.toml divider --corner tt --out build/mismatch/divider
	signoff sim signoff/ilitrip.toml dc_levels --corner ss_cold --at clock_duty=0.4 --out build/mismatch/clock_duty

# POR and BOR trip voltages at the locked corners, one process each
trip-levels: cosim layout
	$(PYTHON) python/trip_levels.py search --config runs/trip_levels.toml --corners tt,ss_cold,ff_hot --jobs 3

# block benches at the crossing corners, all run even after a miss
CROSSING_CORNERS := ff_hot_lowvdd,ss_cold_lowrc,ff_hot_highrc
CROSSING_BENCHES := divider dac_steps hold_droop cmp_offset cmp_noise

crossings: setup layout
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim runs/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 3 --samples 0 \
	        --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.log; \
	done; \
	exit $$status

# transfer curve with INL and DNL, and trip error over mismatch at 3 sigma,
# from the model with each corner's block parameters
transfer: setup layout
	$(PYTHON) python/model_records.py transfer --jobs 3

# untrimmed, then trimmed by the tester's search at each corner, then the tt
# code applied at -20 and 85 C
trip-sigma: setup layout
	$(PYTHON) python/model_records.py trips --jobs 2 --samples 200

# strobe kick on the pre nodes, the input pair, the trim switches and a
# floating top node, on the schematic, whose device names the record probes
strobe-kick: setup layout
	signoff sim runs/strobe_kick.toml strobe_kick --corner tt,ss_cold,ff_hot,ff_hot_lowvdd -j 2 \
	    --schematic --out build/strobe_kick

# comparator offset sigma over 200 fixed-seed samples at tt, extracted against
# schematic
offset-compare: layout
	signoff sim signoff/comparator.toml cmp_offset --corner tt --samples 200 -j 6 --out build/offset/extracted
	signoff sim signoff/comparator.toml cmp_offset --corner tt --samples 200 -j 6 --schematic \
	    --out build/offset/schematic
	$(PYTHON) python/offset_compare.py build/offset/extracted build/offset/schematic

# rewrites the committed model plots in doc/ from the two records above
record-plots: setup
	$(PYTHON) python/plots.py records --folder doc

# the tester's trim search on the whole circuit at the locked corners, as in CI
trimmed-trip: cosim layout
	signoff sim signoff/ilitrip.toml trimmed_trip --corner tt,ss_cold,ff_hot -j 3 --out build/trimmed_trip

# trim search and trip levels before and after trim on ten fixed-seed samples at tt
trim-mismatch: cosim layout
	signoff sim runs/trim_mismatch.toml trim_levels --corner tt --samples 10 -j 5 --out build/trim_mismatch
	$(PYTHON) python/trim_records.py mismatch build/trim_mismatch

# the code found at tt and 27 C, applied at -20 and 85 C
trim-drift: cosim layout
	signoff sim runs/trim_drift.toml trim_levels --corner tt --out build/trim_drift/tt
	code=$$($(PYTHON) python/trim_records.py code build/trim_drift/tt) && \
	signoff sim runs/trim_drift.toml trim_levels --corner tt_cold,tt_hot -j 2 --out build/trim_drift/temperature \
	    --at trim_code=$$code
	$(PYTHON) python/trim_records.py drift build/trim_drift

# mux output kick with the cell at 0 and 1.5 V and the potentiometer at both rails
vin-kick: cosim layout
	signoff sim runs/vin_kick.toml vin_kick --corner ss_cold,ff_hot -j 4 \
	    --at cell_level=0,1.5 --at pot_position=0,1 --out build/vin_kick

# ---------------------------------------------------------------- generated tables
tables:
	$(PYTHON) python/sizing_tables.py

clean:
	rm -rf build
