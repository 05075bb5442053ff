# ----------------------------------------------------------------------------
# Makefile  build, benches and sign-off of gigacascode-lna
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
VDD    ?= 1.2
TEMP   ?= 27
CONFIG := signoff/lna.toml
SIM     = signoff sim $(CONFIG)

.PHONY: all setup coils sparams nf budget sourcepull p1db function supply test signoff clean

all: coils

# python packages of the measurement code
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# coil models, written anew on every call
coils:
	$(PYTHON) -m lna.coils --out netlist/coils.sp

# benches at one corner, supply and temperature
sparams: coils
	$(SIM) sparams --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0 --out build/sparams
	mkdir -p build/touchstone
	cp build/sparams/spec/sparams/$(CORNER)*/lna.s2p build/touchstone/lna_$(CORNER)_$(VDD)V_$(TEMP)C.s2p

nf: coils
	$(SIM) noise --corner $(CORNER) --samples 0 --out build/nf

budget: coils
	$(SIM) budget --corner $(CORNER) --schematic --samples 0 --out build/budget
	cat build/budget/spec/budget/$(CORNER)*/post.log

sourcepull: coils
	$(SIM) sourcepull --corner $(CORNER) --samples 0 --out build/sourcepull
	cat build/sourcepull/spec/sourcepull/$(CORNER)*/post.log

p1db: coils
	$(SIM) p1db --corner $(CORNER) --samples 0 --out build/p1db
	cat build/p1db/spec/p1db/$(CORNER)*/post.log

function: coils
	$(SIM) function --corner $(CORNER) --samples 0 --out build/function

supply: coils
	$(SIM) supply --corner $(CORNER) --samples 0 --out build/supply

# known-answer tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q

signoff: setup coils
	signoff run $(CONFIG)

clean:
	rm -rf build
