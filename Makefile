CONFIG := signoff/foretunefilter.toml
BLOCK := python3 benches/blocks/run.py

.PHONY: all calibration test unit signoff dac-netlist ota-gm dac-steps replica-ramp replica-offset replica-hold headroom response-plot layout mismatch-300 mismatch-loop crossings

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

# DATASHEET PLOT
# Reads the calibration runs of the last `signoff run`; needs matplotlib.
response-plot:
	python3 doc/plot_response.py build/signoff/foretunefilter

include mk/cosim.mk
include mk/comparator.mk
