COSIM_MK   := $(lastword $(MAKEFILE_LIST))
COSIM_ROOT := $(abspath $(dir $(COSIM_MK))..)
COSIM_DIR  := $(COSIM_ROOT)/build/cosim
COSIM_SO   := $(COSIM_DIR)/calibration_cosim.so
COSIM_INC  := $(COSIM_DIR)/calibration_logic.inc
COSIM_RTL  := $(COSIM_ROOT)/rtl/cosim/calibration_cosim.v $(COSIM_ROOT)/rtl/calibration.sv
COSIM_CELLS = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: cosim logic-smoke

cosim: $(COSIM_SO) $(COSIM_INC)

# SHARED LIBRARY
# vlnggen names the library after the first .v file and exits 0 even when
# Verilator fails, so the old library is removed first and checked for after.
# --x-initial-edge makes a reset that is already low at time 0 act as an edge.
$(COSIM_SO): $(COSIM_RTL) $(COSIM_MK)
	mkdir -p $(COSIM_DIR)
	verilator --lint-only -Wall --top-module calibration_cosim $(COSIM_RTL)
	rm -rf $@ $(COSIM_DIR)/calibration_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module calibration_cosim \
	  --x-initial-edge --build-jobs 1 $(COSIM_RTL) > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }

# GENERATED INCLUDE
# d_cosim opens the library relative to the working directory of ngspice,
# so the path is written out in full. Rewritten only when it changes.
$(COSIM_INC): FORCE
	@mkdir -p $(COSIM_DIR)
	@test -f $(COSIM_CELLS) || { echo "cosim: missing $(COSIM_CELLS)"; exit 1; }
	@printf '%s\n' \
	  '.model calibration_rtl d_cosim simulation="$(COSIM_SO)"' \
	  '.include $(COSIM_CELLS)' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; echo "wrote $@"; fi

# SMOKE TEST
logic-smoke: cosim
	@cd $(COSIM_ROOT)/benches/blocks && \
	  ngspice -b logic_smoke.sp > $(COSIM_DIR)/logic_smoke.log 2>&1; \
	  status=$$?; \
	  grep -E '^(code =|code_after_wake =|done_us =|half_start_us =|half_us =|recal_start_us =|recal_us =|sleep_o[nf]f*_ns =|wake_us =|check |logic_smoke |Total analysis time)' $(COSIM_DIR)/logic_smoke.log; \
	  grep -q '^logic_smoke PASS' $(COSIM_DIR)/logic_smoke.log || status=1; \
	  exit $$status

.PHONY: FORCE
FORCE:
