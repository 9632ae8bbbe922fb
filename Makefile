# Prescaler benches and checks

SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
CONFIG := signoff/prescaler.toml
CORNER ?= tt

BENCHES := divide sensitivity swing ripple

.PHONY: test unit signoff $(BENCHES) sim clean drift

# Run the whole check that CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Run one bench at one corner while designing (make swing CORNER=ss_hot)
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Run any bench of the configuration (make sim BENCH=core45_tt CORNER=tt)
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# Trim at one temperature end and read the swing at the other with the code held
drift:
	bash scripts/drift.sh
