# -----------------------------------------------------------------------------
# Makefile                             Fujeta simulation, sign-off and tests
# -----------------------------------------------------------------------------

CONFIG  := signoff/fujeta.toml
CORE    := signoff/ota_core.toml
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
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
	  --run "make crossings at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), with the core's merged extraction in the block benches and its schematic in the trim-code case, which probes its switches by name"

# ---- tests -------------------------------------------------------------------
test: unit layout-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

trim-codes:
	$(PYTHON) -m pytest -q tests/test_trim_dac.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The drawn core is signed off first, because the macro's rows simulate its
# extracted netlist.
signoff: pending extract
	signoff run $(CORE)
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# ---- layout ------------------------------------------------------------------
# The layout script always reruns, so that a patched copy of the tree rebuilds.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-plot extract layout-rules

layout:
	mkdir -p build/gds
	$(KLAYOUT) -rd out=build/gds/ota_core.gds -r layout/ota_core.py

layout-plot: layout
	$(KLAYOUT) -rd gds=build/gds/ota_core.gds -rd png=doc/ota_core_layout.png -r layout/plot.py

# Magic's netlist holds every finger as a device. The merged one simulates
# about four times faster and is the one that the rows use.
extract: layout
	signoff extract $(CORE) ota_core -D core_netlist=
	$(PYTHON) -m fujeta.merge_fingers build/extracted/ota_core.spice --out build/merged/ota_core.spice

layout-rules: layout
	$(PYTHON) -m fujeta.layout_rules build/gds/ota_core.gds --cell ota_core --not-drawn Metal5 TopMetal2
