CONFIG := signoff/foretunefilter.toml
BLOCKS := records/blocks.toml
FILTER := records/filter.toml
RECORDS := build/records
# Simulations at a time in the records, such as `make crossings JOBS=6` on a larger machine.
JOBS ?= 2

comma := ,
empty :=
space := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all calibration test checks unit signoff signoff-filter signoff-blocks dac-netlist ota-gm dac-steps replica-ramp replica-offset replica-hold headroom datasheet-plots layout mismatch-300 mismatch-loop crossings modes-crossings drift-fixed-code model-parameters model-corners model-temperature model-mismatch model-drift

all: cosim dac-netlist calibration

# GENERATED NETLIST
# The committed DAC netlist must be what its generator writes.
dac-netlist:
	python3 circuit/gen_dac.py --check

# CALIBRATION AT THE TYPICAL CORNER
calibration: cosim layout
	signoff sim $(CONFIG) calibration --corner tt --out build/calibration_tt

# TESTS
# signoff run repeats the calibration at tt, so the tests need only what it builds on. The unit
# tests and smoke tests run beside the sign-off, whose own runs keep the other cores busy; each
# target is one process, so five slots start all of them at once.
test: cosim dac-netlist layout
	$(MAKE) -j 5 --output-sync=target signoff-filter signoff-blocks checks

checks: unit logic-smoke comparator-step

unit:
	python3 -m pytest -p no:cacheprovider -q tests

# The sign-off's own make calls (the flow) must not join this make's job server. The drawn
# blocks' configurations run beside the whole filter's, whose faults leave most cores idle.
signoff: signoff-filter signoff-blocks

signoff-filter: cosim layout
	env -u MAKEFLAGS -u MFLAGS signoff run $(CONFIG)

signoff-blocks: layout
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/core.toml
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/dac.toml
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/comparator.toml

# BLOCK BENCHES
# For sizing, outside CI, on the blocks of records/blocks.toml: the schematic OTA with the drawn
# DAC and comparator extracted. Each prints its figures at the corners named.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot_low ss_cold_lowcap ff_cold_highcap ff_cold_low ff_hot_high

ota-gm:
	signoff sim $(BLOCKS) ota_gm --corner tt,ss_cold,ss_hot,ff_cold --at code=0,10,20,31 -j $(JOBS) \
	  --out $(RECORDS)/blocks/ota_gm

headroom:
	signoff sim $(BLOCKS) headroom --corner $(call commas,$(CORNERS)) --at code=0,16,24,31 -j $(JOBS) \
	  --out $(RECORDS)/blocks/headroom

dac-steps:
	signoff sim $(BLOCKS) dac_steps --corner tt,ss_cold --at code=0,1,2,3,4,7,8,15,16,31 -j $(JOBS) \
	  --out $(RECORDS)/blocks/dac_steps

replica-ramp:
	signoff sim $(BLOCKS) replica_ramp --corner tt,ss_cold,ss_hot,ff_cold --at code=2,10,22,31 -j $(JOBS) \
	  --out $(RECORDS)/blocks/replica_ramp

replica-offset:
	signoff sim $(BLOCKS) replica_offset --corner tt --samples 10 -j $(JOBS) --out $(RECORDS)/blocks/replica_offset

replica-hold:
	signoff sim $(BLOCKS) replica_hold --corner $(call commas,$(CORNERS)) --at code=3,11,20 -j $(JOBS) \
	  --out $(RECORDS)/blocks/replica_hold

# LAYOUTS
# Need a Python with the klayout module, such as the one in PYTHON_EXE.
layout:
	$${PYTHON_EXE:-python3} layout/core.py
	$${PYTHON_EXE:-python3} layout/dac.py
	$${PYTHON_EXE:-python3} layout/comparator.py

# RECORDS OUTSIDE CI
# Too long for CI; the design notes quote what they print. The crossings are the corners that
# the specification's ranges allow beyond the locked four and the leakage crossing (ff, 1.9 V,
# 85 C); each block's shortest bench and the calibration on the extracted core run there.
CROSSINGS := ff_hot_low ss_cold_lowcap ff_cold_highcap ff_cold_low ff_hot_high
# Both cut-off ranges: 0 is 1 MHz, 1 is 0.5 MHz.
RANGES := range=0,1
CROSSING_RECORDS := $(RECORDS)/crossings

crossings: cosim layout
	signoff sim $(BLOCKS) ota_gm --corner $(call commas,$(CROSSINGS)) --at code=10 --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/ota_gm
	signoff sim $(BLOCKS) dac_steps --corner $(call commas,$(CROSSINGS)) --at code=31 --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/dac_steps
	signoff sim $(BLOCKS) headroom --corner $(call commas,$(CROSSINGS)) --at code=16 --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/headroom
	signoff sim $(BLOCKS) replica_ramp --corner $(call commas,$(CROSSINGS)) --at code=10 --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/replica_ramp
	signoff sim $(BLOCKS) replica_hold --corner $(call commas,$(CROSSINGS)) --at code=10 --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/replica_hold
	signoff sim $(FILTER) calibration --corner $(call commas,$(CROSSINGS)) --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/calibration
	$(COMPARATOR_BENCH) step --corners $(CROSSINGS) --work-dir $(CROSSING_RECORDS)/comparator_step
	$(COMPARATOR_BENCH) delay --corners $(CROSSINGS) --work-dir $(CROSSING_RECORDS)/comparator_delay
	$(MAKE) modes-crossings

# The modes' benches at the crossings.
modes-crossings: cosim layout
	signoff sim $(FILTER) code_step --corner $(call commas,$(CROSSINGS)) --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/code_step
	signoff sim $(FILTER) power_down --corner $(call commas,$(CROSSINGS)) --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/power_down
	signoff sim $(FILTER) recal --corner $(call commas,$(CROSSINGS)) --at $(RANGES) -j $(JOBS) \
	  --out $(CROSSING_RECORDS)/recal

# Cut-off at the code found at tt and 27 C, with the temperature moved to either end.
DRIFT_RECORDS := $(RECORDS)/drift-fixed-code

drift-fixed-code: cosim layout
	signoff sim $(FILTER) calibration --corner tt --out $(DRIFT_RECORDS)/calibration
	code=$$(sed -n 's/^code = //p' $(DRIFT_RECORDS)/calibration/spec/calibration/tt/command.log); \
	  test -n "$$code" || { echo "drift-fixed-code: the calibration printed no code"; exit 1; }; \
	  signoff sim $(FILTER) response --corner tt --at temp=-40,27,85 --at code=$$code -j $(JOBS) \
	    --out $(DRIFT_RECORDS)/response

mismatch-300: cosim layout
	signoff sim $(CONFIG) mismatch --samples 300 -j $(JOBS) --out $(RECORDS)/mismatch-300

# The calibration with the logic against the mismatch bench, on the same ten samples at tt.
mismatch-loop: cosim layout
	python3 benches/mismatch_loop.py --samples 10 --jobs $(JOBS) --out $(RECORDS)/mismatch-loop

# MODEL RECORDS
# The logic bench reads the committed parameter files at tt, one a range, which the model bench
# writes.
MODEL_RECORDS := $(RECORDS)/model
MISMATCH_SAMPLES := 20
MISMATCH_RUNS := $(MODEL_RECORDS)/mismatch/samples/spec/model_parameters

model-parameters: cosim layout
	signoff sim $(CONFIG) model --corner tt --at $(RANGES) -j $(JOBS) --out build/model_tt
	cp build/model_tt/spec/model/tt_range_0.0/parameters.txt model/parameters/tt.txt
	cp build/model_tt/spec/model/tt_range_1.0/parameters.txt model/parameters/tt_half.txt

# Cut-off before (code 16) and after the model's calibration, at every corner and crossing.
model-corners: layout
	signoff sim $(FILTER) model --corner $(call commas,$(CORNERS)) --at $(RANGES) -j $(JOBS) --out $(MODEL_RECORDS)/corners

# The same against temperature at three supplies, typical process.
model-temperature: cosim layout
	signoff sim $(CONFIG) model --corner tt --at temp=-40,-15,10,35,60,85 --at vdd=1.7,1.8,1.9 \
	  -j $(JOBS) --out $(MODEL_RECORDS)/temperature

# 300 draws of the model's parameters, from block runs at tt on 20 mismatch samples.
model-mismatch: layout
	signoff sim $(FILTER) model_parameters --corner tt --out $(MODEL_RECORDS)/mismatch/nominal
	signoff sim $(FILTER) model_parameters --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
	  --out $(MODEL_RECORDS)/mismatch/samples
	python3 benches/model_mismatch.py $(MODEL_RECORDS)/mismatch/nominal/spec/model_parameters/tt/parameters.txt \
	  $(foreach sample,$(shell seq 1 $(MISMATCH_SAMPLES)),$(MISMATCH_RUNS)/tt_sample_$(sample)/parameters.txt) \
	  --draws 300 --jobs $(JOBS) --out $(MODEL_RECORDS)/mismatch/draws

# The model's cut-off at tt from -40 to 85 C, held at the code found at -40, 27 or 85 C and after
# a fresh search at each temperature, and after a search that follows a step of iref by -10 % and
# +10 % at every corner and crossing, at each range.
model-drift: layout
	python3 benches/model_drift.py --range 0 --jobs $(JOBS) --out $(MODEL_RECORDS)/drift/range0
	python3 benches/model_drift.py --range 1 --jobs $(JOBS) --out $(MODEL_RECORDS)/drift/range1

# DATASHEET PLOTS
# Read the run folder of the last `signoff run`; need matplotlib.
datasheet-plots:
	python3 doc/plots.py build/signoff/foretunefilter

include mk/cosim.mk
include mk/comparator.mk
include mk/flow.mk
