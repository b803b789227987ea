# COMPARATOR BENCHES
COMPARATOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COMPARATOR_WORK_DIR ?= $(COMPARATOR_ROOT)/build/comparator
COMPARATOR_BENCH = python3 $(COMPARATOR_ROOT)/benches/blocks/comparator_bench.py

.PHONY: comparator-selftest comparator-offset comparator-delay

comparator-selftest:
	$(COMPARATOR_BENCH) selftest

comparator-offset: comparator-selftest
	$(COMPARATOR_BENCH) offset --work-dir $(COMPARATOR_WORK_DIR)/offset

comparator-delay: comparator-selftest
	$(COMPARATOR_BENCH) delay --work-dir $(COMPARATOR_WORK_DIR)/delay
