# COMPARATOR BENCHES
COMPARATOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COMPARATOR_WORK_DIR ?= $(COMPARATOR_ROOT)/build/records/comparator
COMPARATOR_BENCH = python3 $(COMPARATOR_ROOT)/benches/blocks/comparator_bench.py

.PHONY: comparator-selftest comparator-offset comparator-offset-direct comparator-delay comparator-step

comparator-selftest:
	$(COMPARATOR_BENCH) selftest

comparator-offset: comparator-selftest
	$(COMPARATOR_BENCH) offset --work-dir $(COMPARATOR_WORK_DIR)/offset

# vthr on Cv through 1 kOhm during the strobe, as before the threshold was sampled
comparator-offset-direct: comparator-selftest
	$(COMPARATOR_BENCH) offset --held 0 --work-dir $(COMPARATOR_WORK_DIR)/offset

comparator-delay: comparator-selftest
	$(COMPARATOR_BENCH) delay --work-dir $(COMPARATOR_WORK_DIR)/delay

comparator-step: comparator-selftest
	$(COMPARATOR_BENCH) step --work-dir $(COMPARATOR_WORK_DIR)/step
