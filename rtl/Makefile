# ---------------------------------------------------------------------------
# Makefile    controller library, logic benches, lint and smoke run
# ---------------------------------------------------------------------------

# Every path is relative and lower case, because ngspice lowers the case of
# some string parameters and vlnggen passes its arguments through ngspice.
COSIM_DIR  := ../build/cosim
BENCH_DIR  := ../build/rtl
SMOKE_DIR  := ../build/cosim/smoke/spec/cosim_smoke/tt

CTRL_SRC   := ilitrip_ctrl.sv
COSIM_SRC  := ilitrip_cosim.sv
BENCH_SRC  := tb_ilitrip_ctrl.sv
LOGIC_SRC  := tb_logic_bench.sv
RESET_SRC  := tb_logic_reset.sv
MODEL_DIR  := ../model
MODEL_SRC  := $(MODEL_DIR)/ilitrip_afe.sv $(MODEL_DIR)/ilitrip_model.sv
LIBRARY    := $(COSIM_DIR)/ilitrip_cosim.so

.PHONY: all cosim test figure bench-figure reset-figure lint synth smoke clean

all: cosim test

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------
# vlnggen names its library after the first argument that ends in .v, so the
# wrapper is linked under that suffix to give ilitrip_cosim.so.
cosim: $(LIBRARY)

$(LIBRARY): $(CTRL_SRC) $(COSIM_SRC)
	rm -rf $(COSIM_DIR)/ilitrip_cosim_obj_dir $(COSIM_DIR)/ilitrip_cosim.v $(LIBRARY)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/$(COSIM_SRC) $(COSIM_DIR)/ilitrip_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module ilitrip_cosim \
	    ../../rtl/$(CTRL_SRC) ilitrip_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(LIBRARY) || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# ---------------------------------------------------------------------------
# Directed bench
# ---------------------------------------------------------------------------
# The last line of the log must report no failure, so a bench that stops
# early or misses a check fails the target.
test: $(BENCH_DIR)/tb_ilitrip_ctrl.vvp
	cd $(BENCH_DIR) && vvp -n tb_ilitrip_ctrl.vvp | tee tb_ilitrip_ctrl.log
	tail -n 1 $(BENCH_DIR)/tb_ilitrip_ctrl.log | grep -Eq '^logic directed: [0-9]+ passed, 0 failed$$'

# The same run as a signoff figure. A log without its closing line fails.
figure: $(BENCH_DIR)/tb_ilitrip_ctrl.vvp
	cd $(BENCH_DIR) && vvp -n tb_ilitrip_ctrl.vvp > tb_figure.log
	grep -v '^logic directed' $(BENCH_DIR)/tb_figure.log || true
	sed -nE 's/^logic directed: [0-9]+ passed, ([0-9]+) failed$$/failures = \1/p' $(BENCH_DIR)/tb_figure.log \
	    | grep . || { echo "no closing line in the directed bench log" >&2; exit 1; }

$(BENCH_DIR)/tb_ilitrip_ctrl.vvp: $(BENCH_SRC) $(CTRL_SRC) tb_straps.svh tb_harness.svh
	mkdir -p $(BENCH_DIR)
	iverilog -g2012 -Wall -o $@ $(BENCH_SRC) $(CTRL_SRC)

# ---------------------------------------------------------------------------
# Bench around the model, and reset test
# ---------------------------------------------------------------------------
# Both are compiled at every run, so that a patched controller is never
# judged by an older build. A log that does not end on its figure fails.
bench-figure:
	mkdir -p $(BENCH_DIR)
	iverilog -g2012 -Wall -o $(BENCH_DIR)/tb_logic_bench.vvp $(LOGIC_SRC) $(MODEL_SRC) $(CTRL_SRC)
	cd $(BENCH_DIR) && vvp -n tb_logic_bench.vvp > tb_logic_bench.log
	grep -v '^failures = ' $(BENCH_DIR)/tb_logic_bench.log || true
	tail -n 1 $(BENCH_DIR)/tb_logic_bench.log | grep -E '^failures = [0-9]+$$' \
	    || { echo "no closing line in the logic bench log" >&2; exit 1; }

reset-figure:
	mkdir -p $(BENCH_DIR)
	iverilog -g2012 -Wall -o $(BENCH_DIR)/tb_logic_reset.vvp $(RESET_SRC) $(CTRL_SRC)
	cd $(BENCH_DIR) && vvp -n tb_logic_reset.vvp > tb_logic_reset.log
	grep -v '^unknown_outputs = ' $(BENCH_DIR)/tb_logic_reset.log || true
	tail -n 1 $(BENCH_DIR)/tb_logic_reset.log | grep -E '^unknown_outputs = [0-9]+$$' \
	    || { echo "no closing line in the reset test log" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Lint and synthesis read
# ---------------------------------------------------------------------------
lint:
	verilator --lint-only -Wall --top-module ilitrip_cosim $(CTRL_SRC) $(COSIM_SRC)

# A latch in the controller fails the target.
synth:
	mkdir -p $(BENCH_DIR)
	yosys -q -l $(BENCH_DIR)/synth.log \
	    -p "read_verilog -sv $(CTRL_SRC); synth -top ilitrip_ctrl; select -assert-none t:*latch* t:*LATCH*; stat"
	grep -E '^ +[0-9]+ +(cells|[$$]_)' $(BENCH_DIR)/synth.log | tail -n 15

# ---------------------------------------------------------------------------
# Smoke run through d_cosim
# ---------------------------------------------------------------------------
# signoff puts the tree's root in place of $$ROOT, and so does this target, in
# copies of the deck and of controller.inc.
smoke: $(LIBRARY)
	mkdir -p $(SMOKE_DIR)
	sed 's|$$ROOT|$(abspath ..)|g' ../benches/controller.inc > $(SMOKE_DIR)/controller.inc
	cp ../benches/cosim_smoke.sp $(SMOKE_DIR)/cosim_smoke.sp
	cd $(SMOKE_DIR) && ngspice -b cosim_smoke.sp > smoke.log 2>&1 \
	    || { cat smoke.log; exit 1; }
	grep -E '^[a-z_0-9]+ = ' $(SMOKE_DIR)/smoke.log
	grep -q '^smoke_failures = 0$$' $(SMOKE_DIR)/smoke.log

clean:
	rm -rf $(COSIM_DIR) $(BENCH_DIR)
