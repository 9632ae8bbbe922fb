# Prescaler benches and checks

SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
CONFIG := signoff/prescaler.toml
CONFIGS := signoff/core45.toml signoff/prescaler.toml signoff/crossings.toml
CORNER ?= tt

BENCHES := divide sensitivity swing ripple calibration

.PHONY: test unit signoff $(BENCHES) sim clean drift

# Run the whole check that CI runs
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Run every configuration, and fail at the end if any of them failed
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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

# 4/5 core layout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/core45.gds

.PHONY: layout layout_png

# Draw the core from its script (GDS and .mag files in build/layout)
layout:
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core45.tcl < /dev/null
	test -s $(LAYOUT_GDS)

# Draw the core's picture for the documents
layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/core45_layout.png

# Calibration logic: testbench, reset test and the stock flow
.PHONY: sar sar_reset flow

sar:
	bash tb/run.sh sar_bench failures

sar_reset:
	bash tb/run.sh sar_reset unknown_outputs

flow:
	bash flow/sar_flow.sh

# Long runs of the real-number model (make model_sequence CORNER=ss_hot)
# Each fits the model at CORNER through the model bench first, unless MODEL_PARAMETERS names a parameters.txt.
MODEL_LONG := model_sequence model_phase model_ripple model_sensitivity
MODEL_PARAMETERS ?=

.PHONY: $(MODEL_LONG)
$(MODEL_LONG):
	$(PYTHON) scripts/model_long.py $(@:model_%=%) --corner $(CORNER) --config $(CONFIG) \
		$(if $(MODEL_PARAMETERS),--parameters $(MODEL_PARAMETERS))

# Calibrate with VREF moved 4 mV either way at every corner
.PHONY: calibration_vref startup_calibration
calibration_vref:
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt,ss_cold,ss_hot,ff_cold,fs_lowres_cold --at vref_shift=-0.004,0.004 -j 3 --out build/calibration_vref

# Free-running Q2 and OUT with EN high and no input, at every corner of the configuration
.PHONY: freerun standby_iref
freerun:
	$(SIGNOFF) sim $(CONFIG) noinput_chip --corner tt,ss_cold,ss_hot,ff_cold,fs_lowres_cold -j 2 --out build/freerun

# EN low with the reference left running, for the IREF pin's level
standby_iref:
	$(SIGNOFF) sim $(CONFIG) standby --corner tt,ff_cold --at iref_on=1 -j 2 --out build/standby_iref

# Run the whole prescaler from reset and EN through calibration into division, 13 to 18 CPU minutes
startup_calibration:
	$(SIGNOFF) sim $(CONFIG) startup_calibration --corner $(CORNER) --out build/startup_calibration/$(CORNER)
