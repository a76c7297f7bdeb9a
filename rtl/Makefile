# SAFIQ control logic: lint, Icarus tests and the file list for Verilator builds
VERILATOR ?= /usr/local/bin/verilator
IVERILOG  ?= /usr/local/bin/iverilog
VVP       ?= /usr/local/bin/vvp
YOSYS     ?= yosys
PDK_ROOT  ?= /opt/pdk

# compile order, leaves first
RTL := safiq_fb_counter.sv safiq_div2_counter.sv safiq_lock_detect.sv safiq_band_search.sv \
       safiq_phase_dec.sv safiq_regs.sv safiq_seq.sv safiq_ctrl.sv

BUILD := build

# keeps the output of "make -C rtl files" to the list alone
MAKEFLAGS += --no-print-directory

.PHONY: all lint files reset-test phase-test phase-trace ctrl-test wiring-test test synth clean

all: lint test

files:
	@echo $(addprefix $(CURDIR)/,$(RTL))

lint:
	$(VERILATOR) --lint-only -Wall --top-module safiq_ctrl $(RTL)

$(BUILD)/reset_tb.vvp: tests/reset_tb.sv $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s reset_tb tests/reset_tb.sv $(RTL)

$(BUILD)/ctrl_tb.vvp: tests/ctrl_tb.sv $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s ctrl_tb tests/ctrl_tb.sv $(RTL)

$(BUILD)/phase_dec_tb.vvp: tests/phase_dec_tb.sv safiq_phase_dec.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s phase_dec_tb tests/phase_dec_tb.sv safiq_phase_dec.sv

# Prints reset_unknown_outputs = N, and fails only if the test cannot run
reset-test: $(BUILD)/reset_tb.vvp
	@$(VVP) -n $< > $(BUILD)/reset_test.log
	@grep -E '^reset_unknown_outputs = [0-9]+$$' $(BUILD)/reset_test.log

phase-test: $(BUILD)/phase_dec_tb.vvp
	@$(VVP) -n $< > $(BUILD)/phase_dec_test.log
	@grep -E '^phase_dec_failures = [0-9]+$$' $(BUILD)/phase_dec_test.log
	@grep -qx 'phase_dec_failures = 0' $(BUILD)/phase_dec_test.log

ctrl-test: $(BUILD)/ctrl_tb.vvp
	@$(VVP) -n $< > $(BUILD)/ctrl_test.log
	@grep -E '^ctrl_failures = [0-9]+$$' $(BUILD)/ctrl_test.log
	@grep -qx 'ctrl_failures = 0' $(BUILD)/ctrl_test.log

# The wiring check on its own small cases
wiring-test:
	@mkdir -p $(BUILD)
	@bash tests/top_wiring_test.sh > $(BUILD)/wiring_test.log || { cat $(BUILD)/wiring_test.log; exit 1; }
	@grep -E '^top_wiring_test_failures = [0-9]+$$' $(BUILD)/wiring_test.log

# Decoder outputs at every edge of the core bench's walk, into TRACE_DIR/phase_trace.txt. A bench
# passes its own folder, so that parallel runs never share the compiled file.
TRACE_DIR ?= $(BUILD)

phase-trace: tests/phase_trace_tb.sv safiq_phase_dec.sv
	@mkdir -p $(TRACE_DIR)
	$(IVERILOG) -g2012 -o $(TRACE_DIR)/phase_trace_tb.vvp -s phase_trace_tb tests/phase_trace_tb.sv safiq_phase_dec.sv
	$(VVP) -n $(TRACE_DIR)/phase_trace_tb.vvp > $(TRACE_DIR)/phase_trace.txt

test: phase-test ctrl-test reset-test wiring-test
	@grep -qx 'reset_unknown_outputs = 0' $(BUILD)/reset_test.log

# Maps onto sky130_fd_sc_hd and fails on any latch or unmapped cell
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

synth: $(BUILD)/safiq_ctrl.v

$(BUILD)/safiq_ctrl.v: $(RTL) $(LIBERTY)
	@mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL) --top safiq_ctrl; \
	  synth -top safiq_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); opt_clean; check -assert; select -assert-none t:\$$_*; \
	  tee -o $(BUILD)/synth_stat.txt stat -liberty $(LIBERTY); write_verilog -noattr $@"

clean:
	rm -rf $(BUILD)
