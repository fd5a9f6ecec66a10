# rtl/Makefile.inc: the logic of cabimon (cabimon_ctrl), included by the top Makefile.
# Paths are relative to the project root, where make runs.

RTL_SRC      := rtl/cabimon_ctrl.sv
RTL_VVP      := build/rtl/cabimon_ctrl.vvp
LOGIC_TESTS  := $(wildcard tests/logic/*.sv tests/logic/*.svh) tests/logic/run.tcl

.PHONY: rtl logic-test

# The Icarus model that the d_cosim wrapper (rtl/cabimon_ctrl_cosim.spice) loads.
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cabimon_ctrl -o $@ $(RTL_SRC)

# Self-checking Icarus benches and the reset test (the logic bench's command)
logic-test: $(RTL_VVP) $(LOGIC_TESTS)
	tclsh tests/logic/run.tcl
