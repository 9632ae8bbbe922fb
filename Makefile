# Prescaler benches and checks

SIGNOFF ?= signoff
CONFIG := signoff/prescaler.toml
CORNER ?= tt

BENCHES := divide sensitivity swing ripple

.PHONY: test signoff $(BENCHES) sim clean drift

# Run the whole check that CI runs
test: signoff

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
DRIFT_RUNS := "tt --at temp=-40" "tt --at temp=85,hold_code=15" "ss_cold" "ss_hot --at hold_code=12" \
	"ff_cold" "ff_cold --at temp=85,hold_code=20"
drift:
	for run in $(DRIFT_RUNS); do $(SIGNOFF) sim $(CONFIG) swing --samples 0 --corner $$run; done
