# ------------------------------------------------------------------
# Makefile  loifmixer build, benches and tests
# ------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG     := signoff/loifmixer.toml
CORNER     ?= tt
JOBS       ?= 4

.PHONY: all deps tables cosim layout test main bench signoff results clean \
        layout-report layout-png tank crossings mismatch iq-mismatch iq-psr-offset flow sar-bench \
        two-tone two-tone-held cmfb-drive datasheet-records signoff-record datasheet \
        offset-yield timing time-table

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

# the I/Q pair's two searches in one library, built in its own folder
SAR_IQ_RTL    := rtl/offset_sar_iq_cosim.sv rtl/offset_sar.sv
COSIM_IQ_DIR  := $(COSIM_DIR)/iq
COSIM_IQ_LIB  := $(COSIM_DIR)/offset_sar_iq.so

cosim: $(COSIM_LIB) $(COSIM_IQ_LIB)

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

$(COSIM_IQ_LIB): $(SAR_IQ_RTL)
	rm -rf $(COSIM_IQ_DIR)
	mkdir -p $(COSIM_IQ_DIR)
	cd $(COSIM_IQ_DIR) && ngspice vlnggen -- --top-module offset_sar_iq_cosim \
	    $(abspath $(SAR_IQ_RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_IQ_DIR)/.so || (cat $(COSIM_IQ_DIR)/vlnggen.log; false)
	mv $(COSIM_IQ_DIR)/.so $@

# ------------------------------------------------------------------
# Drawn mixer core
# ------------------------------------------------------------------
CORE_GDS := build/layout/mixer_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/mixer_core.py $(DEPS_STAMP)
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/mixer_core.py $@

# ------------------------------------------------------------------
# Bench event times
# ------------------------------------------------------------------
# The cal_offset deck includes this file, written from the times in
# measure/bench.py; a test fails while it is stale.
TIMING_INC := benches/include/timing.inc

timing: $(TIMING_INC)

$(TIMING_INC): measure/bench.py
	$(PYTHON) -m measure.bench timing > $@.tmp
	mv $@.tmp $@

# ------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

main: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) main --corner $(CORNER)

bench: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# offset search logic alone, built and run in build/sar_bench
sar-bench:
	$(PYTHON) benches/sar_bench.py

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

# ------------------------------------------------------------------
# Sweeps outside the sign-off, recorded under runs/
# ------------------------------------------------------------------
crossings: deps cosim layout
	$(PYTHON) -m sweeps.crossings $(CROSSING_BENCHES) --jobs $(JOBS)

mismatch: deps cosim layout
	$(PYTHON) -m sweeps.mismatch --jobs $(JOBS)

# I/Q pair: iq at tt over 20 seeds, and supply rejection with 38 mV planted
# in channel I at its trimmed code
iq-mismatch: deps cosim layout
	$(PYTHON) -m sweeps.iq mismatch --jobs $(JOBS)

iq-psr-offset: deps cosim layout
	$(PYTHON) -m sweeps.iq psr-offset --jobs $(JOBS)

# ------------------------------------------------------------------
# Offset search place and route
# ------------------------------------------------------------------
flow:
	bash flow/run.sh

clean:
	rm -rf build

# ------------------------------------------------------------------
# Drawn core records
# ------------------------------------------------------------------
CORE_CONFIG    := signoff/mixer_core.toml
CORE_EXTRACTED := build/extracted/mixer_core.spice
CORE_PNG       := doc/img/mixer_core.png
TANK_CONFIG    := build/tank/mixer_core_tank.toml

# The netlist is removed first so that a failed extraction can't leave an
# old one to be measured. The kit's antenna deck runs from the record on
# one thread, since the sign-off DRC leaves antennas out.
layout-report: layout
	rm -f $(CORE_EXTRACTED)
	-$(SIGNOFF) extract $(CORE_CONFIG) mixer_core
	$(PYTHON) -m measure.records layout $(CORE_GDS) $(CORE_EXTRACTED) runs/layout.csv \
	    --antenna-folder build/antenna --kit-python $(PYTHON_EXE)

layout-png: layout
	$(PYTHON) layout/plot.py $(CORE_GDS) $(CORE_PNG) --cell mixer_core

# CI runs every bench of signoff/*.toml, so the tank bench lives in a
# configuration under build/ that adds it to the core's own.
$(TANK_CONFIG): $(CORE_CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CORE_CONFIG)"' '' '[[bench]]' 'name    = "tank"' \
	    'command = "python3 benches/tank.py"' 'cell    = "mixer_core"' 'minutes = 60' > $@

# SCHEMATIC=1 runs the schematic core and keeps its own record
TANK_CORE   = $(if $(SCHEMATIC),schematic,extracted)
TANK_RECORD = runs/tank$(if $(SCHEMATIC),_schematic).csv

tank: $(TANK_CONFIG) $(if $(SCHEMATIC),,layout)
	$(SIGNOFF) sim $(TANK_CONFIG) tank --corner tt $(if $(SCHEMATIC),--schematic) \
	    > build/tank/sim.log 2>&1; \
	$(PYTHON) -m measure.records tank build/tank/sim.log $$? $(TANK_RECORD) \
	    --simulated $(TANK_CORE) --command "make tank$(if $(SCHEMATIC), SCHEMATIC=1)"

# The two-tone bench runs on the extracted core of the analog
# configuration, and the model bench at the same corner gives the IIP3 it
# is set against. two-tone-held adds the diagnostic runs with vb_lo held.
TWO_TONE_CONFIG := build/two_tone/mixer_core_two_tone.toml
TWO_TONE_DIR     = build/two_tone/$(CORNER)$(if $(HELD),_held)

$(TWO_TONE_CONFIG): $(CORE_CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CORE_CONFIG)"' '' \
	    '[[bench]]' 'name    = "two_tone"' 'command = "python3 benches/two_tone.py"' \
	    'cell    = "mixer_core"' 'minutes = 40' '' \
	    '[[bench]]' 'name    = "two_tone_held"' 'command = "python3 benches/two_tone.py --held"' \
	    'cell    = "mixer_core"' 'minutes = 60' > $@

two-tone: $(TWO_TONE_CONFIG) deps cosim layout
	rm -rf $(TWO_TONE_DIR)
	mkdir -p $(TWO_TONE_DIR)
	$(SIGNOFF) sim $(TWO_TONE_CONFIG) two_tone$(if $(HELD),_held) --corner $(CORNER) \
	    --out $(TWO_TONE_DIR)/run > $(TWO_TONE_DIR)/sim.log 2>&1; \
	echo $$? > $(TWO_TONE_DIR)/sim.status
	$(if $(HELD),,$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(TWO_TONE_DIR)/model \
	    > $(TWO_TONE_DIR)/model.log 2>&1; echo $$? > $(TWO_TONE_DIR)/model.status)
	$(PYTHON) -m measure.records two_tone $(TWO_TONE_DIR) \
	    runs/two_tone$(if $(HELD),_held)_$(CORNER).csv --corner $(CORNER) $(if $(HELD),--held) \
	    --command "make two-tone CORNER=$(CORNER)$(if $(HELD), HELD=1)"

two-tone-held:
	$(MAKE) two-tone HELD=1 CORNER=$(CORNER)

# cmfb at ff_hot with the LO source raised so that each quad port sees
# about 0.50 V, the top of the I/Q pair's drive window
DRIVE_DIR  := build/cmfb_drive
DRIVE_HALF ?= 0.53

cmfb-drive: deps cosim layout
	rm -rf $(DRIVE_DIR)
	mkdir -p $(DRIVE_DIR)
	$(SIGNOFF) sim $(CONFIG) cmfb --corner ff_hot --at lo_half=$(DRIVE_HALF) --out $(DRIVE_DIR)/run \
	    > $(DRIVE_DIR)/sim.log 2>&1; \
	$(PYTHON) -m measure.records drive $(DRIVE_DIR)/sim.log $$? runs/cmfb_drive.csv --corner ff_hot \
	    --lo-half $(DRIVE_HALF) --command "make cmfb-drive"

# The model bench at the three corners, for the 1000-draw offset yield. The
# corners run one after the other, because each run of the bench already
# holds four ngspice processes. A corner that fails is recorded with its error.
YIELD_DIR     := build/offset_yield
YIELD_CORNERS := tt ss_cold ff_hot

offset-yield: deps cosim layout
	rm -rf $(YIELD_DIR)
	mkdir -p $(YIELD_DIR)
	$(PYTHON) -c "from measure.records import commit; print(commit())" > $(YIELD_DIR)/commit
	for corner in $(YIELD_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(YIELD_DIR)/$$corner \
	        > $(YIELD_DIR)/$$corner.log 2>&1; echo $$? > $(YIELD_DIR)/$$corner.status; \
	done
	$(PYTHON) -m measure.records offset_yield $(YIELD_DIR) runs/offset_yield.csv \
	    --corners $(YIELD_CORNERS) --commit "$$(cat $(YIELD_DIR)/commit)"

# Curves for the datasheet: the calibration sequence, the IF spectrum and the
# IF offset at 13 trim codes, each for both mismatch samples at tt on the
# extracted core, with the rows that cal and main gave.
RECORDS_CONFIG := build/records/records.toml

$(RECORDS_CONFIG): $(CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name    = "trim_codes"' \
	    'command = "python3 benches/trim_codes.py"' \
	    'cell    = ["strongarm", "trim_dac", "bias_gen", "cm_loop", "mixer_core"]' 'minutes = 30' > $@

datasheet-records: $(RECORDS_CONFIG) deps cosim layout
	$(SIGNOFF) sim $(RECORDS_CONFIG) cal main trim_codes --corner tt --samples 2 -j $(JOBS) \
	    --out build/records/sim > build/records/sim.log 2>&1
	$(PYTHON) -m measure.records datasheet build/records/sim runs

# SOURCE is a checkout whose make signoff has run (a clean clone in CI)
SOURCE ?= .

signoff-record:
	$(PYTHON) doc/results.py record $(SOURCE) --command "$(if $(RECORD_COMMAND),$(RECORD_COMMAND),make signoff)" \
	    $(if $(SECONDS_TAKEN),--seconds $(SECONDS_TAKEN))

# Wall time of every bench run and fault rerun under build/signoff, as
# reStructuredText tables. A command bench that runs simulations side by
# side counts once.
time-table:
	$(PYTHON) -m measure.run_times $(SOURCE)

# README table and datasheet from the sign-off record under runs/
results:
	$(PYTHON) doc/results.py readme

datasheet: deps
	$(PYTHON) doc/datasheet.py
