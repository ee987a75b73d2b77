# ------------------------------------------------------------------
# Makefile  loifmixer build, benches and tests
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/loifmixer.toml
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all tables cosim test main bench signoff results crossings mismatch clean

all: cosim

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
# Tests and benches
# ------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

main: cosim
	$(SIGNOFF) sim $(CONFIG) main --corner $(CORNER)

bench: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------
# Sweeps outside the sign-off, recorded under runs/
# ------------------------------------------------------------------
crossings: cosim
	$(PYTHON) -m sweeps.crossings $(CROSSING_BENCHES) --jobs $(JOBS)

mismatch: cosim
	$(PYTHON) -m sweeps.mismatch --jobs $(JOBS)

clean:
	rm -rf build

# README table from the last sign-off run
results:
	$(PYTHON) doc/results.py
