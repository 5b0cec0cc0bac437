# -----------------------------------------------------------------------------
# Makefile                             Fujeta simulation, sign-off and tests
# -----------------------------------------------------------------------------

CONFIG  := signoff/fujeta.toml
PYTHON  ?= python3
BENCHES := function settle stability noise stress startup sfdr power rail trim
SIMRUN  := build/signoff/fujeta.sim.$(subst $(eval) ,+,$(BENCHES))

.PHONY: all typical test unit signoff pending trim-codes crossings clean

all: typical

# ---- macro at typical --------------------------------------------------------
typical:
	signoff sim $(CONFIG) $(BENCHES) --corner tt
	cat $(SIMRUN)/spec/table.md

# ---- crossing corners, outside CI -------------------------------------------
CROSSINGS       := crossings/crossings.toml
CROSS_CORNERS   := ff_3v0_hot ff_3v6_cold ss_bcs_3v0 ss_bcs_3v6 ff_wcs_3v0 ff_wcs_3v6
CROSS_BENCHES   := stability stress startup rail rail_loop settle function
comma           := ,
CROSS_LIST      := $(subst $(eval) ,$(comma),$(CROSS_CORNERS))

# A failed run leaves no figure, which the table lists as a miss, so the sims
# may fail here and the table still gets written.
crossings:
	mkdir -p build/crossings
	-signoff sim $(CROSSINGS) $(CROSS_BENCHES) --corner $(CROSS_LIST) --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-signoff sim $(CROSSINGS) trim_codes --schematic --corner $(CROSS_LIST) --out build/crossings/case > build/crossings/case.log 2>&1
	$(PYTHON) -m fujeta.crossings build/crossings/blocks.log build/crossings/case.log \
	  --config $(CROSSINGS) --corners $(CROSS_CORNERS) --out doc/crossings.rst \
	  --run "make crossings at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"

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
