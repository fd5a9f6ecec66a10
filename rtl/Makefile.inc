# rtl/Makefile.inc: the logic of cabimon (cabimon_ctrl), included by the top Makefile.
# Paths are relative to the project root, where make runs.

RTL_SRC      := rtl/cabimon_ctrl.sv
RTL_VVP      := build/rtl/cabimon_ctrl.vvp
LOGIC_TESTS  := $(wildcard tests/logic/*.sv tests/logic/*.svh) tests/logic/run.sh

.PHONY: rtl logic-test

RTL_VL       := build/rtl/cabimon_ctrl_vl.so

# The Verilator model that the d_cosim wrapper (rtl/cabimon_ctrl_cosim.spice) loads, built by
# ngspice's own vlnggen script; the Icarus model serves the logic tests. vlnggen numbers
# the ports in the order of the headers it writes (inputs.h, outputs.h): the build stops
# unless that is the module's own port order, which the wrapper's bit lists follow.
rtl: $(RTL_VVP) $(RTL_VL)

VL_INPUTS  := CLK RST_N EN CMP
VL_OUTPUTS := PD_N TRIMM HALF TRIM EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RESULT
$(RTL_VL): $(RTL_SRC)
	@rm -rf build/rtl/vl && mkdir -p build/rtl/vl && cp $(RTL_SRC) build/rtl/vl/
	cd build/rtl/vl && ngspice vlnggen cabimon_ctrl.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([A-Z_0-9]*\),.*/\1/p' build/rtl/vl/_obj_dir/inputs.h | xargs)" = "$(VL_INPUTS)" \
	  || { echo "vlnggen: inputs not in the module's order"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([A-Z_0-9]*\),.*/\1/p' build/rtl/vl/_obj_dir/outputs.h | xargs)" = "$(VL_OUTPUTS)" \
	  || { echo "vlnggen: outputs not in the module's order"; exit 1; }
	@test -f build/rtl/vl/.so || { echo "vlnggen wrote no library"; cat build/rtl/vl/vlnggen.log; exit 1; }
	cp build/rtl/vl/.so $@

$(RTL_VVP): $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cabimon_ctrl -o $@ $(RTL_SRC)

# Self-checking Icarus benches: whole cycles at the real clock, SAR, DR-8 fail-safe.
logic-test: $(RTL_VVP) $(LOGIC_TESTS)
	bash tests/logic/run.sh
