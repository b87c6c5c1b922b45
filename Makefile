# athermaltune: the project's targets.
#   make top     the main job: the whole circuit at typical, calibrating itself (targets 41 and 49)
#   make test    what CI runs: the measurement and logic tests, then `signoff run` on every configuration
#   make bench B=bands [C=tt]   one bench at one corner while designing
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
# the limits file is included by the configurations, not run on its own
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= bands
C ?= tt

.PHONY: top test pytest gds extracted layout-png signoff bench pending clean varactor tuning-record \
	calibration-record ripple-record datasheet-plots

# TOP
# The two targets run side by side, each in its own folder, on the extracted core.
top: extracted
	signoff sim signoff/athermaltune.toml top --corner tt --at ntarget=41 --out build/signoff/top41 & low=$$!; \
	signoff sim signoff/athermaltune.toml top --corner tt --at ntarget=49 --out build/signoff/top49 & high=$$!; \
	status=0; wait $$low || status=1; wait $$high || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration whole and side by side, each into its own log, printed in turn with its wall time
# once all have ended; the pending list last. A configuration that ends in SIGNOFF FAIL or ERROR fails
# the target.
signoff:
	@mkdir -p build/ci; status=0; pids=""; \
	for cfg in $(RUNS); do \
	  name=$$(basename $$cfg .toml); \
	  ( start=$$(date +%s); signoff run $$cfg > build/ci/$$name.log 2>&1; code=$$?; \
	    echo "wall time of $$cfg: $$(( $$(date +%s) - start )) s" >> build/ci/$$name.log; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for cfg in $(RUNS); do cat build/ci/$$(basename $$cfg .toml).log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending (not met yet, or not built yet):"; cat signoff/pending

# The drawn core's GDS and netlist are built before the configurations that read them.
test: pytest extracted signoff

# LAYOUT
gds:
	$(PYTHON_EXE) layout/vco_core.py

# Magic's netlist of the core, then its parallel transistors as m= instances for the benches
extracted: gds
	signoff extract -D netlist= signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_parallel.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

layout-png: gds
	$(PYTHON_EXE) layout/plot.py

bench: extracted
	signoff sim signoff/athermaltune.toml $(B) --corner $(C)

clean:
	rm -rf build

# Review R1: the varactor's large-signal capacitance (eq. 6) against VTUNE, at tt and ss_cold
varactor:
	signoff sim signoff/athermaltune.toml varactor --corner tt --out build/signoff/varactor_tt
	signoff sim signoff/athermaltune.toml varactor --corner ss_cold --out build/signoff/varactor_ss_cold

# RECORDS
# Too long for CI, so they run the model at the three corners' parameter sets in tests/cases/ (as the
# model bench printed them) and are recorded in doc/.
CORNERS := tt ss_cold ff_hot

tuning-record:
	@{ echo "# athermaltune: the model's tuning curves"; echo; \
	  echo "Written by \`make tuning-record\` (model/tuning_record.py), every band in 0.01 V steps of VTUNE at each"; \
	  echo "corner's parameter set in tests/cases/."; \
	  for corner in $(CORNERS); do echo; echo "## $$corner"; echo; \
	    $(PYTHON) model/tuning_record.py tests/cases/model_params_$$corner.txt || exit 1; done; } > doc/tuning_curves.md.new
	mv doc/tuning_curves.md.new doc/tuning_curves.md

calibration-record:
	$(PYTHON) benches/calibration_record.py

# The model against the transistors under supply ripple at 5 and 50 MHz, where the model bench did not fit
# it, beside 20 MHz; one corner at a time (RIPPLE_CORNERS=tt for one)
RIPPLE_CORNERS ?= $(CORNERS)
ripple-record:
	rm -rf build/ripple
	for corner in $(RIPPLE_CORNERS); do \
	  signoff sim model/ripple_record.toml ripple_record --corner $$corner --out build/ripple/$$corner || exit 1; \
	done
	$(PYTHON) model/ripple_record.py "make ripple-record RIPPLE_CORNERS='$(RIPPLE_CORNERS)'" \
	  $(addprefix build/ripple/,$(RIPPLE_CORNERS)) > doc/ripple_record.md.new
	mv doc/ripple_record.md.new doc/ripple_record.md

# The datasheet's plots from a signoff run's records (RUN: its spec folder)
RUN ?= build/signoff/athermaltune/spec
datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN)

# CROSSINGS
# The shortest bench of each block once at each crossing corner of crossings/athermaltune.toml, outside
# CI, three runs at a time and past a failing run; then doc/crossings.md from the runs' folders.
CROSS_BENCHES := bands swing startup divstart pushing divloop
CROSS_CORNERS := ss_cold_typical_passives ff_hot_low_vdd ff_cold_high_vdd ss_low_passives ff_high_passives
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)-$(c)))

.PHONY: crossings crossings-runs $(CROSS_RUNS)

crossings:
	rm -rf build/crossings
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j3 crossings-runs; \
	$(PYTHON) crossings/table.py build/crossings --benches $(CROSS_BENCHES) \
	  --corners $(CROSS_CORNERS) --wall-seconds $$(( $$(date +%s) - start )) --out doc/crossings.md

crossings-runs: $(CROSS_RUNS)

# Each run's log ends with signoff's exit status; a failing run leaves its folder and log for the table.
$(CROSS_RUNS): build/crossings/%:
	@mkdir -p build/crossings
	signoff sim crossings/athermaltune.toml $(firstword $(subst -, ,$*)) \
	  --corner $(word 2,$(subst -, ,$*)) --out $@ > $@.log 2>&1; \
	echo "signoff sim exit status: $$?" >> $@.log
