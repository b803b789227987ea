# LOGIC FLOW
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: flow

flow:
	cd $(FLOW_ROOT) && signoff sim signoff/foretunefilter.toml flow --out build/flow
