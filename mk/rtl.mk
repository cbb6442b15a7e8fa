# CALIBRATION CONTROLLER
CAL_RTL         := rtl/lowbiq_cal.sv
CAL_COSIM_RTL   := rtl/lowbiq_cal_cosim.sv
COSIM_DIR       := build/cosim
COSIM_LIBRARY   := $(COSIM_DIR)/lowbiq_cal_cosim.so
LOGIC_DIR       := build/logic
LOGIC_BENCH     := $(CAL_RTL) tests/logic/lowbiq_analog_model.sv tests/logic/lowbiq_cal_tb.sv
VERILATOR_BENCH := $(LOGIC_DIR)/verilator/Vlowbiq_cal_tb
VLNGGEN         := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim cosim-smoke cosim-rerun logic logic-build logic-cases logic-verilator logic-reset logic-synth

# D_COSIM LIBRARY
# vlnggen names its library after the first .v argument. These sources are .sv, so it
# writes a bare .so, which is renamed.
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(CAL_RTL) $(CAL_COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) $(abspath $^) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim-smoke: $(COSIM_LIBRARY)
	ngspice -b tests/cases/cosim_smoke.sp > $(COSIM_DIR)/smoke.log 2>&1; \
	status=$$?; grep -E '^[a-z_]+ = |^cosim_smoke' $(COSIM_DIR)/smoke.log; exit $$status

cosim-rerun: $(COSIM_LIBRARY)
	ngspice -b tests/cases/cosim_rerun.sp > $(COSIM_DIR)/rerun.log 2>&1; \
	status=$$?; grep -E '^[a-z_]+ = |^cosim_rerun' $(COSIM_DIR)/rerun.log; exit $$status

# ICARUS BENCHES
$(LOGIC_DIR)/lowbiq_cal_tb.vvp: $(LOGIC_BENCH)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ $^

$(LOGIC_DIR)/lowbiq_cal_reset_tb.vvp: $(CAL_RTL) tests/logic/lowbiq_cal_reset_tb.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ $^

logic-cases: $(LOGIC_DIR)/lowbiq_cal_tb.vvp
	vvp -n $< > $(LOGIC_DIR)/cases.log
	@cat $(LOGIC_DIR)/cases.log
# A case that fails stays in the bench as a listed miss; the target fails only when the bench did not finish.
	@tail -n 1 $(LOGIC_DIR)/cases.log | grep -q '^[0-9]* passed, [0-9]* failed$$'

# VERILATOR BENCH
# The same cases as logic-cases. The controller's clock skew is a delay that is zero in most cases,
# which Verilator must be told to schedule.
$(VERILATOR_BENCH): $(LOGIC_BENCH)
	rm -rf $(LOGIC_DIR)/verilator
	mkdir -p $(LOGIC_DIR)/verilator
	verilator --binary --timing --sched-zero-delay -j 2 --top-module lowbiq_cal_tb \
	  -Mdir $(LOGIC_DIR)/verilator $^ > $(LOGIC_DIR)/verilator/build.log 2>&1 \
	  || { cat $(LOGIC_DIR)/verilator/build.log; exit 1; }

logic-verilator: $(VERILATOR_BENCH)
	$< > $(LOGIC_DIR)/cases_verilator.log
	@cat $(LOGIC_DIR)/cases_verilator.log
	@grep -q '^[0-9]* passed, [0-9]* failed$$' $(LOGIC_DIR)/cases_verilator.log

# LOCKED BENCH
logic-build: $(LOGIC_DIR)/lowbiq_cal_tb.vvp $(VERILATOR_BENCH) $(LOGIC_DIR)/lowbiq_cal_reset_tb.vvp

logic:
	tclsh benches/logic.tcl

logic-reset: $(LOGIC_DIR)/lowbiq_cal_reset_tb.vvp
	vvp -n $< > $(LOGIC_DIR)/reset.log
	@cat $(LOGIC_DIR)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/reset.log

# SYNTHESIS READ
logic-synth: $(CAL_RTL)
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p 'read_slang $(CAL_RTL); synth -top lowbiq_cal; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$sr; stat'
	@! grep '^Warning' $(LOGIC_DIR)/yosys.log
