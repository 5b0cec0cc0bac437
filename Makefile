# -----------------------------------------------------------------------------
# Makefile                             Fujeta simulation, sign-off and tests
# -----------------------------------------------------------------------------

CONFIG  := signoff/fujeta.toml
CORE    := signoff/ota_core.toml
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
BENCHES := function settle stability noise stress startup sfdr power rail trim

.PHONY: all typical test unit signoff pending trim-codes crossings cm-table clean

all: typical

# ---- macro at typical --------------------------------------------------------
# A quick look at tt on the extracted core. The trim search on the first two
# mismatch samples and a 16-sample SFDR record stand in for the 20 samples and
# the 64-sample record of the sign-off rows. JOBS=N limits the parallel runs.
QUICK         := quick/typical.toml
QUICK_BENCHES := $(filter-out sfdr trim,$(BENCHES)) sfdr_short trim_pair
QUICK_OUT     := build/signoff/typical

typical: extract
	signoff sim $(QUICK) $(QUICK_BENCHES) --corner tt --out $(QUICK_OUT) $(if $(JOBS),-j $(JOBS))
	cat $(QUICK_OUT)/spec/table.md

# ---- crossing corners, outside CI -------------------------------------------
CROSSINGS       := crossings/crossings.toml
CROSS_CORNERS   := ff_3v0_hot ff_3v6_cold tt_3v6_cold tt_3v6_hot ss_3v6_cold ss_3v6_hot \
                   ss_bcs_3v0 ss_bcs_3v6 ff_wcs_3v0 ff_wcs_3v6
CROSS_BENCHES   := stability stress stress_pd startup rail rail_loop settle function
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

# ---- held error against the input common mode, outside CI --------------------
CM_SHIFTS := -0.6 -0.3 0 0.3 0.6
CM_CORNERS := tt slow_cold slow_hot fast_hot

cm-table: extract
	mkdir -p build/cm
	-signoff sim $(CONFIG) function --corner $(subst $(eval) ,$(comma),$(CM_CORNERS)) \
	  --at cmshift=$(subst $(eval) ,$(comma),$(CM_SHIFTS)) --out build/cm/runs > build/cm/function.log 2>&1
	$(PYTHON) -m fujeta.cm_table build/cm/function.log --corners $(CM_CORNERS) --shifts $(CM_SHIFTS) \
	  --out doc/cm_table.rst \
	  --run "make cm-table at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"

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

# ---- trim over many parts on the model ----------------------------------------
.PHONY: trim-population
trim-population:
	$(PYTHON) -m fujeta.trim_population --params model/params/tt.txt --parts 1000 --seed 1 \
	  --offsets tests/cases/trim_transistor_offsets.txt --out build/trim_population

# ---- model --------------------------------------------------------------------
.PHONY: model-test model-records
model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_model_records.py
model-records:
	$(PYTHON) -m fujeta.model_records model/params/*.txt --out doc/model_records.rst

# ---- model parameters, outside CI ---------------------------------------------
# The model bench runs at every corner and its parameters become the committed
# files under model/params, for teams that never run the transistors.
MODEL_CORNERS := tt slow_cold slow_hot fast_hot

.PHONY: model-params datasheet-plots area
model-params: extract
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --out build/model-params
	$(PYTHON) -m fujeta.model_params build/model-params --corners $(MODEL_CORNERS) --out model/params \
	  --source "signoff sim at commit $$(git rev-parse --short HEAD), extracted core"

# ---- datasheet ------------------------------------------------------------------
# RUN names the spec folder of a signoff run of signoff/fujeta.toml, and RUN_NAME
# the words that each plot prints about it.
RUN      ?= build/signoff/fujeta/spec
RUN_NAME ?= signoff run at commit $$(git rev-parse --short HEAD)

datasheet-plots:
	$(PYTHON) -m fujeta.datasheet_plots $(RUN) --run "$(RUN_NAME)" --out doc/plots

area:
	$(PYTHON) -m fujeta.area spice/*.spice

# ---- sampling delay of the single-ended record, outside CI ----------------------
DELAY_CORNER := slow_hot
DELAY_OUT    := build/delayfit/se_$(DELAY_CORNER)

.PHONY: delay-fit
delay-fit: extract
	signoff sim $(CONFIG) sfdr --corner $(DELAY_CORNER) --at single=1 --at amp=1.4 --out $(DELAY_OUT)
	for run in $(DELAY_OUT)/spec/sfdr/$(DELAY_CORNER)_*; do \
	  $(PYTHON) -m fujeta.delay_fit $$run --amplitude 1.4 || exit 1; done
