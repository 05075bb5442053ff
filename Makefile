# ----------------------------------------------------------------------------
# Makefile  build, benches and sign-off of gigacascode-lna
# ----------------------------------------------------------------------------

PYTHON ?= python3
COMMA  := ,
empty  :=
space  := $(empty) $(empty)
CORNER ?= tt
# empty: the corner's own supply and temperature
VDD    ?=
TEMP   ?=
CONFIG := signoff/lna.toml
SIM     = signoff sim $(CONFIG)

# one bench run: the corner, with supply and temperature where given
AT  = --corner $(CORNER) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --samples 0
RUN = $(CORNER)$(if $(VDD),_$(VDD)V)$(if $(TEMP),_$(TEMP)C)

.PHONY: all setup coils sparams touchstone example nf budget sourcepull p1db function supply powerdown esd model model_sets model_corners crossings currents gateline sensitivity datasheet test signoff clean

COILS = netlist/coils.sp

all: $(COILS)

# python packages of the measurement code
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# coil models: the benches rebuild them only when their generator changes;
# make coils writes them anew
$(COILS): lna/coils.py
	$(PYTHON) -m lna.coils --out $@

coils:
	$(PYTHON) -m lna.coils --out $(COILS)

# benches, each run in build/BENCH/RUN
# the four sign-off corners, or CORNER alone where given (make sparams CORNER=ss_hot)
SPARAMS_CORNERS = $(if $(filter file,$(origin CORNER)),tt ss_cold ss_hot ff_cold,$(CORNER))
# the noise parameters' bench is in the datasheet's configuration, outside CI
NOISE_CONFIG ?= benches/datasheet.toml

# S-parameters (0.1 to 40 GHz) and noise parameters (3.75 to 6.75 GHz) at each
# corner, merged into build/touchstone/lna_RUN.s2p, Touchstone 1.0 with the noise block
sparams: $(COILS)
	for corner in $(SPARAMS_CORNERS); do \
	    $(MAKE) --no-print-directory touchstone CORNER=$$corner || exit 1; \
	done

touchstone: $(COILS)
	$(SIM) sparams $(AT) --out build/sparams/$(RUN)
	signoff sim $(NOISE_CONFIG) noiseparams $(AT) --out build/noiseparams/$(RUN)
	mkdir -p build/touchstone
	$(PYTHON) -m lna.touchstone --s2p build/sparams/$(RUN)/spec/sparams/$(CORNER)*/lna.s2p \
	    --noise build/noiseparams/$(RUN)/spec/noiseparams/$(CORNER)*/noiseparams.txt \
	    --out build/touchstone/lna_$(RUN).s2p

nf: $(COILS)
	$(SIM) noise $(AT) --out build/nf/$(RUN)

# device noise is named by schematic instance, so the schematic even after extraction
budget: $(COILS)
	$(SIM) budget $(AT) --schematic --out build/budget/$(RUN)
	@echo "== budget at $(RUN) =="
	@cat build/budget/$(RUN)/spec/budget/$(CORNER)*/post.log

sourcepull: $(COILS)
	$(SIM) sourcepull $(AT) --out build/sourcepull/$(RUN)
	@echo "== sourcepull at $(RUN) =="
	@cat build/sourcepull/$(RUN)/spec/sourcepull/$(CORNER)*/post.log

p1db: $(COILS)
	$(SIM) p1db $(AT) --out build/p1db/$(RUN)
	@echo "== p1db at $(RUN) =="
	@cat build/p1db/$(RUN)/spec/p1db/$(CORNER)*/post.log

function: $(COILS)
	$(SIM) function $(AT) --out build/function/$(RUN)

supply: $(COILS)
	$(SIM) supply $(AT) --out build/supply/$(RUN)

# off current and wake-up; fast and hot at 1.32 V, outside CI:
#   make powerdown CONFIG=benches/crossings.toml CORNER=ff_hot_lv VDD=1.32
powerdown: $(COILS)
	$(SIM) powerdown $(AT) --out build/powerdown/$(RUN)
	@echo "== powerdown at $(RUN) =="
	@cat build/powerdown/$(RUN)/spec/powerdown/$(CORNER)*/post.log

# four 2 kV HBM zaps into rfin, unpowered (2 min on the extracted blocks)
esd: $(COILS) layout
	$(SIM) esd $(AT) --out build/esd/$(RUN)
	@echo "== esd at $(RUN) =="
	@cat build/esd/$(RUN)/spec/esd/$(CORNER)*/post.log

# behavioural model: the model bench at the four sign-off corners, then the
# fitted sets into model/lna_CORNER.mod (generated files, committed). The bench
# fails where a committed set differs from its fresh fit or is missing, so its
# exit is not what decides here: each corner's fresh set must have been written.
# make model_sets does the same at the nine other corners of the specification's
# ranges, from benches/crossings.toml (outside CI, 12 minutes on 8 cores)
MODEL_CORNERS = tt ss_cold ss_hot ff_cold
MODEL_CROSSINGS = ss_cold_hv ss_hot_hv ff_cold_lv ff_hot_lv ff_hot_hv tt_cold_lv tt_cold_hv tt_hot_lv tt_hot_hv
# $(call fit_sets,CONFIG,CORNERS,OUT)
define fit_sets
	rm -rf $(3)
	-signoff sim $(1) model --corner $(subst $(space),$(COMMA),$(strip $(2))) --samples 0 -j 4 --out $(3)
	for corner in $(2); do \
	    cp $(3)/spec/model/$$corner/lna_$$corner.mod model/lna_$$corner.mod || exit 1; \
	done
	@echo "model/lna_*.mod written at $(2); the committed sets now equal the fresh fits"
endef

model: $(COILS) layout
	$(call fit_sets,$(CONFIG),$(MODEL_CORNERS),build/model)

model_sets: $(COILS) layout
	$(call fit_sets,benches/crossings.toml,$(MODEL_CROSSINGS),build/model_sets)

# every model row, model_s21 among them, at those nine corners against their
# committed sets (outside CI, 13 minutes on 8 cores): fails while a corner has no set
model_corners: $(COILS) layout
	signoff sim benches/crossings.toml model --corner $(subst $(space),$(COMMA),$(MODEL_CROSSINGS)) \
	    --samples 0 -j 2 --out build/model_corners > build/model_corners.log 2>&1; \
	    status=$$?; grep -E '^(row |SIGNOFF|Not a sign-off)' build/model_corners.log; exit $$status

# the model in a plain ngspice deck with OpenVAF and nothing of the kit:
# S21, S11 and NF at 5.25 GHz at tt
example:
	mkdir -p build/example
	openvaf model/lna.va -o build/example/lna.osdi
	cd build/example && ngspice -b ../../model/example.sp > example.log 2>&1 || { cat example.log; exit 1; }
	$(PYTHON) -m lna.model example build/example/example.log

# shortest benches at the crossings of the ranges, outside CI
CROSSINGS = ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
crossings: $(COILS) layout
	for corner in $(CROSSINGS); do \
	    for bench in sparams noise supply function p1db powerdown esd; do \
	        mkdir -p build/crossings/$$corner; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log || exit 1; \
	        head -n 1 build/crossings/$$corner/$$bench.log; \
	    done; \
	done

# highest DC currents of the core's paths with the reference 20 % high, outside
# CI; layout/em.py types in the highest
CURRENT_CORNERS = tt,ss_cold,ss_hot,ff_cold,ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs,ff_hot_hv
currents: $(COILS) layout
	signoff sim benches/currents.toml currents --corner $(subst $(COMMA),_iref240$(COMMA),$(CURRENT_CORNERS))_iref240 \
	    --samples 0 -j 3 --out build/currents | grep '^currents'

# M2's gate line: its inductance from the layout, then mu and K with it in
# copies of the extracted core at tt and ff_cold (3 min), outside CI
gateline: $(COILS) layout
	$(KLAYOUT_PYTHON) -m lna.gateline estimate --gds build/gds/lna_core.gds --out build/gateline/route.json
	$(PYTHON) -m lna.gateline study --route build/gateline/route.json --out build/gateline

# S11 and S22 with 20 fF more and less on g, drain and out, in copies of the
# extracted blocks at tt, ss_cold, ss_hot and ff_cold (28 runs, 3 to 5 min), outside CI
sensitivity: $(COILS) layout
	$(PYTHON) -m lna.sensitivity --out build/sensitivity

# doc/datasheet.md's tables and doc/datasheet_*.png from fresh runs in build/datasheet, outside CI
datasheet: $(COILS) layout lef
	$(PYTHON) -m lna.datasheet

# known-answer tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q

# every configuration: the drawn core, the pad, then the whole amplifier
signoff: setup $(COILS) layout lef
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_pad.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# ---- layouts of the core and the pad ----
.PHONY: layout pex lef

# the kit's KLayout Python: $PYTHON_EXE, or python3 when it has klayout.db
KLAYOUT_PYTHON ?= $(shell for p in $$PYTHON_EXE python3; do $$p -c 'import klayout.db' 2>/dev/null && { echo $$p; break; }; done)

# build/gds/*.gds from the PCell scripts, and the pad's own extraction, since
# Magic can't extract the kit's ESD cells (never committed)
layout:
	$(KLAYOUT_PYTHON) layout/lna_core.py --out build/gds/lna_core.gds
	$(KLAYOUT_PYTHON) layout/lna_pad.py --out build/gds/lna_pad.gds
	$(PYTHON) layout/pad_extract.py build/gds/lna_pad.gds --out build/pex/lna_pad.spice

# build/extracted/lna_core.spice, the core's netlist the benches simulate;
# the pad's is build/pex/lna_pad.spice from make layout
pex: layout
	signoff extract signoff/lna_core.toml lna_core

# ---- LEF abstracts of the drawn blocks ----
# build/lef/*.lef from build/gds (never committed); lef/ holds the committed
# copies, which signoff's rebuilt check compares: after a layout change,
# cp build/lef/*.lef lef/
lef: layout
	$(KLAYOUT_PYTHON) layout/lef.py build/gds/lna_core.gds --cell lna_core --out build/lef/lna_core.lef
	$(KLAYOUT_PYTHON) layout/lef.py build/gds/lna_pad.gds --cell lna_pad --out build/lef/lna_pad.lef
