# ---------------------------------------------------------------------------
# Makefile    build, main run and tests of ilitrip
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_DIR := build/signoff/ilitrip.sim.function/spec/function/tt

.PHONY: setup cosim run test pytest logic signoff tables clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	dpkg -s g++ >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq g++; }
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

cosim: setup
	$(MAKE) -C rtl cosim

# ---------------------------------------------------------------- main run
run: cosim
	signoff sim signoff/ilitrip.toml function --corner tt
	$(PYTHON) python/bench_post.py events --file $(RUN_DIR)/function.txt

# ---------------------------------------------------------------- tests
test: pytest logic signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

logic: setup
	$(MAKE) -C rtl test

signoff: cosim
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------- generated tables
tables:
	$(PYTHON) python/sizing_tables.py

clean:
	rm -rf build
