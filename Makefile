# ------------------------------------------------------------------
# Makefile  loifmixer build, benches and tests
# ------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG     := signoff/loifmixer.toml
CORNER     ?= tt

.PHONY: all deps tables cosim layout test main bench signoff results clean

all: deps cosim layout

# ------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------
# The layout script runs under the kit tools' Python, which has the
# klayout module, so it gets the packages too.
DEPS_STAMP := build/deps.stamp

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

# ------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------
SIZING_TABLES := sizing/nmos_lv.csv sizing/pmos_lv.csv \
                 sizing/nmos_lv_gmid.csv sizing/pmos_lv_gmid.csv \
                 sizing/inverter_delay.csv

tables: $(SIZING_TABLES)

# one run writes every table
$(SIZING_TABLES) &: sizing/gmid.py
	$(PYTHON) sizing/gmid.py

# ------------------------------------------------------------------
# Offset search library for d_cosim
# ------------------------------------------------------------------
SAR_RTL   := rtl/offset_sar_cosim.sv rtl/offset_sar.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/offset_sar.so

cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v, so with
# only .sv sources it writes a file called ".so", which is renamed here. It
# also exits 0 when the build fails, hence the test.
$(COSIM_LIB): $(SAR_RTL)
	rm -rf $(COSIM_DIR)/.so $(COSIM_DIR)/_obj_dir
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module offset_sar_cosim \
	    $(abspath $(SAR_RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_DIR)/.so || (cat $(COSIM_DIR)/vlnggen.log; false)
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------
# Drawn mixer core
# ------------------------------------------------------------------
CORE_GDS := build/layout/mixer_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/mixer_core.py $(DEPS_STAMP)
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/mixer_core.py $@

# ------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

main: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) main --corner $(CORNER)

bench: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration runs side by side, each in its own build/signoff
# folder, because one after the other they exceed the CI time.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps cosim layout
	mkdir -p build/ci
	pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/ci/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "==> signoff run $$config"; \
	    cat build/ci/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build

# README table from the last sign-off run
results:
	$(PYTHON) doc/results.py
