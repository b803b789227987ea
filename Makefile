CONFIG := signoff/foretunefilter.toml
BLOCK := python3 benches/blocks/run.py

.PHONY: all calibration test unit signoff dac-netlist ota-gm dac-steps replica-ramp replica-offset headroom response-plot

all: cosim dac-netlist calibration

# GENERATED NETLIST
# The committed DAC netlist must be what its generator writes.
dac-netlist:
	python3 circuit/gen_dac.py --check

# CALIBRATION AT THE TYPICAL CORNER
calibration: cosim
	signoff sim $(CONFIG) calibration --corner tt --out build/calibration_tt

# TESTS
# signoff run repeats the calibration at tt, so the tests need only what it builds on.
test: cosim dac-netlist unit logic-smoke signoff

unit:
	python3 -m pytest -p no:cacheprovider -q tests

signoff: cosim
	signoff run $(CONFIG)

# BLOCK BENCHES
# For sizing, outside CI. Each prints its figures at the corners named.
ota-gm:
	for corner in tt ss_cold ss_hot ff_cold; do for code in 0 10 20 31; do \
	  $(BLOCK) benches/blocks/ota_gm.sp $$corner --set code=$$code || exit 1; done; done

headroom:
	for code in 0 31; do for offset in 0 0.314; do \
	  $(BLOCK) benches/blocks/headroom.sp ss_cold --set code=$$code --set offset=$$offset || exit 1; done; done

dac-steps:
	for corner in tt ss_cold; do for code in 0 1 2 3 4 7 8 15 16 31; do \
	  $(BLOCK) benches/blocks/dac_steps.sp $$corner --set code=$$code || exit 1; done; done

replica-ramp:
	for corner in tt ss_cold ss_hot ff_cold; do for code in 2 10 22 31; do \
	  $(BLOCK) benches/blocks/replica_ramp.sp $$corner --set code=$$code || exit 1; done; done

replica-offset:
	for seed in 1 2 3 4 5 6 7 8 9 10; do \
	  $(BLOCK) benches/blocks/replica_offset.sp tt --seed $$seed || exit 1; done

# DATASHEET PLOT
# Reads the calibration runs of the last `signoff run`; needs matplotlib.
response-plot:
	python3 doc/plot_response.py build/signoff/foretunefilter

include mk/cosim.mk
include mk/comparator.mk
