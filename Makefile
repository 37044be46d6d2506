# Ophrel: benches, measurements and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG ?= signoff/ophrel.toml
BENCH ?= mod_tt
CORNER ?= tt

.PHONY: run test unit signoff sim pending lock ron range clean

# one modulator conversion at typical
run:
	$(SIGNOFF) sim $(CONFIG) mod_tt --corner tt

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration except the locked limits; the verdict is the last line of each
signoff: pending
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	$(SIGNOFF) lock

# recorded runs outside CI (review R10, R6): switch on-resistance and OTA1 input range
# at the crossings; results go to docs/runs/
ron:
	mkdir -p docs/runs
	$(SIGNOFF) sim $(CONFIG) switch_ron --corner ss_cold | tee docs/runs/switch_ron.txt

range:
	mkdir -p docs/runs
	$(SIGNOFF) sim $(CONFIG) ota1_range | tee docs/runs/ota1_range.txt

clean:
	rm -rf build
