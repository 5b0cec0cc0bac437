# -----------------------------------------------------------------------------
# Makefile                             Fujeta simulation, sign-off and tests
# -----------------------------------------------------------------------------

CONFIG  := signoff/fujeta.toml
PYTHON  ?= python3
BENCHES := function settle stability noise stress startup sfdr power rail trim
SIMRUN  := build/signoff/fujeta.sim.$(subst $(eval) ,+,$(BENCHES))

.PHONY: all typical test unit signoff pending trim-codes clean

all: typical

# ---- macro at typical --------------------------------------------------------
typical:
	signoff sim $(CONFIG) $(BENCHES) --corner tt
	cat $(SIMRUN)/spec/table.md

# ---- tests -------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

trim-codes:
	$(PYTHON) -m pytest -q tests/test_trim_dac.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: pending
	signoff run $(CONFIG)

clean:
	rm -rf build spec
