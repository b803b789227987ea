CONFIG := signoff/foretunefilter.toml
BLOCK := python3 benches/blocks/run.py

.PHONY: all calibration test unit signoff dac-netlist ota-gm dac-steps replica-ramp replica-offset replica-hold headroom datasheet-plots layout mismatch-300 mismatch-loop crossings model-parameters model-corners model-temperature model-mismatch

all: cosim dac-netlist calibration

# GENERATED NETLIST
# The committed DAC netlist must be what its generator writes.
dac-netlist:
	python3 circuit/gen_dac.py --check

# CALIBRATION AT THE TYPICAL CORNER
calibration: cosim layout
	signoff sim $(CONFIG) calibration --corner tt --out build/calibration_tt

# TESTS
# signoff run repeats the calibration at tt, so the tests need only what it builds on.
test: cosim dac-netlist layout unit logic-smoke comparator-step signoff

unit:
	python3 -m pytest -p no:cacheprovider -q tests

signoff: cosim layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# BLOCK BENCHES
# For sizing, outside CI. Each prints its figures at the corners named.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot_low ss_cold_lowcap ff_cold_highcap ff_cold_low

ota-gm:
	for corner in tt ss_cold ss_hot ff_cold; do for code in 0 10 20 31; do \
	  $(BLOCK) benches/blocks/ota_gm.sp $$corner --set code=$$code || exit 1; done; done

headroom:
	for corner in $(CORNERS); do for code in 0 16 24 31; do \
	  $(BLOCK) benches/blocks/headroom.sp $$corner --set code=$$code || exit 1; done; done

dac-steps:
	for corner in tt ss_cold; do for code in 0 1 2 3 4 7 8 15 16 31; do \
	  $(BLOCK) benches/blocks/dac_steps.sp $$corner --set code=$$code || exit 1; done; done

replica-ramp:
	for corner in tt ss_cold ss_hot ff_cold; do for code in 2 10 22 31; do \
	  $(BLOCK) benches/blocks/replica_ramp.sp $$corner --set code=$$code || exit 1; done; done

replica-offset:
	for seed in 1 2 3 4 5 6 7 8 9 10; do \
	  $(BLOCK) benches/blocks/replica_offset.sp tt --seed $$seed || exit 1; done

replica-hold:
	for corner in $(CORNERS); do for code in 3 11 20; do \
	  $(BLOCK) benches/blocks/replica_hold.sp $$corner --set code=$$code || exit 1; done; done

# CORE LAYOUT
# Needs a Python with the klayout module, such as the one in PYTHON_EXE.
layout:
	$${PYTHON_EXE:-python3} layout/core.py

# RECORDS OUTSIDE CI
# Too long for CI; the design notes quote what they print. The crossings are the corners that
# the specification's ranges allow beyond the locked four, each block's shortest bench and the
# calibration on the extracted core.
CROSSINGS := ff_hot_low ss_cold_lowcap ff_cold_highcap ff_cold_low

crossings: cosim layout
	signoff extract signoff/core.toml core
	for corner in $(CROSSINGS); do \
	  $(BLOCK) benches/blocks/ota_gm.sp $$corner --set code=10 && \
	  $(BLOCK) benches/blocks/dac_steps.sp $$corner --set code=31 && \
	  $(BLOCK) benches/blocks/headroom.sp $$corner --set code=16 && \
	  $(BLOCK) benches/blocks/replica_ramp.sp $$corner --set code=10 && \
	  $(BLOCK) benches/blocks/replica_hold.sp $$corner --set code=10 && \
	  python3 benches/corner.py calibration $$corner --extracted || exit 1; done
	$(COMPARATOR_BENCH) step --corners $(CROSSINGS) --work-dir $(COMPARATOR_WORK_DIR)/crossings
	$(COMPARATOR_BENCH) delay --corners $(CROSSINGS) --work-dir $(COMPARATOR_WORK_DIR)/crossings

mismatch-300: cosim layout
	signoff sim $(CONFIG) mismatch --samples 300 -j 4 --out build/records/mismatch-300

mismatch-loop: cosim layout
	signoff extract signoff/core.toml core
	python3 benches/mismatch_loop.py --seeds 10 --jobs 5 --extracted

# MODEL RECORDS
# The logic bench reads the committed parameter file at tt, which the model bench writes.
MODEL_RECORDS := build/records/model
MISMATCH_SEEDS := $(shell seq 1 20)

model-parameters: cosim layout
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	cp build/model_tt/spec/model/tt/parameters.txt model/parameters/tt.txt

# Cut-off before (code 16) and after the model's calibration, at every corner and crossing.
model-corners: layout
	signoff extract signoff/core.toml core
	for corner in $(CORNERS); do \
	  python3 benches/corner.py model $$corner --extracted --out $(MODEL_RECORDS)/corners/$$corner || exit 1; done

# The same against temperature at three supplies, typical process.
model-temperature: cosim layout
	signoff sim $(CONFIG) model --corner tt --at temp=-40,-15,10,35,60,85 --at vdd=1.7,1.8,1.9 \
	  -j 4 --out $(MODEL_RECORDS)/temperature

# 300 draws of the model's parameters, from block runs at tt with 20 mismatch seeds.
model-mismatch: layout
	signoff extract signoff/core.toml core
	python3 benches/corner.py model_parameters tt --extracted --out $(MODEL_RECORDS)/mismatch/nominal
	printf '%s\n' $(MISMATCH_SEEDS) | xargs -P 4 -I SEED python3 benches/corner.py model_parameters tt \
	  --extracted --seed SEED --out $(MODEL_RECORDS)/mismatch/seed_SEED
	python3 benches/model_mismatch.py $(MODEL_RECORDS)/mismatch/nominal/parameters.txt \
	  $(foreach seed,$(MISMATCH_SEEDS),$(MODEL_RECORDS)/mismatch/seed_$(seed)/parameters.txt) \
	  --draws 300 --jobs 4 --out $(MODEL_RECORDS)/mismatch/draws

# DATASHEET PLOTS
# Read the run folder of the last `signoff run`; need matplotlib.
datasheet-plots:
	python3 doc/plots.py build/signoff/foretunefilter

include mk/cosim.mk
include mk/comparator.mk
include mk/flow.mk
