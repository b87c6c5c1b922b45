# athermaltune: the project's targets.
#   make top     the main job: the whole circuit at typical, calibrating itself (targets 41 and 49)
#   make test    what CI runs: the measurement and logic tests, then `signoff run` on every configuration
#   make bench B=bands [C=tt]   one bench at one corner while designing
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
# the limits file is included by the configurations, not run on its own
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= bands
C ?= tt

.PHONY: top test pytest signoff bench pending clean varactor

# TOP
# The two targets run side by side, each in its own folder.
top:
	signoff sim signoff/athermaltune.toml top --corner tt --at ntarget=41 --out build/signoff/top41 & low=$$!; \
	signoff sim signoff/athermaltune.toml top --corner tt --at ntarget=49 --out build/signoff/top49 & high=$$!; \
	status=0; wait $$low || status=1; wait $$high || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration whole, with its wall time; the pending list last. A configuration that ends in
# SIGNOFF FAIL or ERROR fails the target.
signoff:
	@status=0; for cfg in $(RUNS); do \
	  start=$$(date +%s); \
	  signoff run $$cfg || status=1; \
	  echo "wall time of $$cfg: $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending (not met yet, or not built yet):"; cat signoff/pending

test: pytest signoff

bench:
	signoff sim signoff/athermaltune.toml $(B) --corner $(C)

clean:
	rm -rf build

# Review R1: the varactor's large-signal capacitance (eq. 6) against VTUNE, at tt and ss_cold
varactor:
	signoff sim signoff/athermaltune.toml varactor --corner tt --out build/signoff/varactor_tt
	signoff sim signoff/athermaltune.toml varactor --corner ss_cold --out build/signoff/varactor_ss_cold
