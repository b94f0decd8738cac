# rtl.mk: the controller logic. Included by the top Makefile; paths are from the project root.
#
#   make rtl          build/rtl/ldo_ctrl_cosim.so, the d_cosim library (ngspice's vlnggen)
#   make logic-test   Verilator bench of ldo_ctrl against its reference model: prints failures = N
#   make logic-bench  the same for signoff's logic bench, which judges N itself
#   make logic-reset  Icarus reset test: prints unknown_outputs = N
#
# Each bench exits non-zero when it cannot run or when its figure is not 0.

_rtl_saved_goal := $(.DEFAULT_GOAL)

RTL_SRC      := rtl/ldo_clkgate.sv rtl/ldo_ctrl.sv
RTL_COSIM    := rtl/ldo_ctrl_cosim.sv
RTL_DIR      := build/rtl
RTL_SO       := $(RTL_DIR)/ldo_ctrl_cosim.so
LOGIC_DIR    := build/logic
LOGIC_PY     ?= python3

# The ports that d_cosim sees, in the order of Verilator's header (vlnggen's order). The instance
# in spice/ldo_ctrl.spice relies on it: one input vector, then the outputs a, b, c in this order.
RTL_PORTS    := VL_IN(&din,16,0); VL_OUT(&dout_a,23,0); VL_OUT(&dout_b,23,0); VL_OUT(&dout_c,23,0);

.PHONY: rtl logic-test logic-bench logic-reset

rtl: $(RTL_SO)

# vlnggen names its library after the first source ending in .v, so the wrapper is passed through
# a link named ldo_ctrl_cosim.v (Verilator reads every file as SystemVerilog). ngspice exits 0
# even when vlnggen fails, so the library's presence is checked, and so is the port order.
$(RTL_SO): $(RTL_SRC) $(RTL_COSIM) mk/rtl.mk
	rm -rf $(RTL_DIR)
	mkdir -p $(RTL_DIR)
	ln -s $(abspath $(RTL_COSIM)) $(RTL_DIR)/ldo_ctrl_cosim.v
	cd $(RTL_DIR) && ngspice -- vlnggen -Wall --top-module ldo_ctrl_cosim \
	    ldo_ctrl_cosim.v $(abspath $(RTL_SRC)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -30 $(RTL_DIR)/vlnggen.log; \
	    echo "rtl: vlnggen did not build $@ (see $(RTL_DIR)/vlnggen.log)"; exit 1; }
	@ports="$$(grep -o 'VL_\(IN\|OUT\|INOUT\)[0-9W]*(&[^;]*;' $(RTL_DIR)/ldo_ctrl_cosim_obj_dir/Vlng.h | tr '\n' ' ')"; \
	    test "$$ports" = "$(RTL_PORTS) " || { rm -f $@; echo "rtl: unexpected d_cosim ports: $$ports"; exit 1; }

# ---- Verilator bench against the reference model ----
# the generator refuses stimulus that misses its aims, so nothing half-written is left behind
$(LOGIC_DIR)/vectors.txt: rtl/ldo_ctrl_ref.py tests/logic/gen_vectors.py
	mkdir -p $(LOGIC_DIR)
	$(LOGIC_PY) -B tests/logic/gen_vectors.py $@.tmp
	mv $@.tmp $@

$(LOGIC_DIR)/obj/Vldo_ctrl: $(RTL_SRC) tests/logic/tb_ldo_ctrl.cpp
	rm -rf $(LOGIC_DIR)/obj
	mkdir -p $(LOGIC_DIR)
	verilator -Wall --cc --exe --build -j 2 --top-module ldo_ctrl --Mdir $(LOGIC_DIR)/obj \
	    -o Vldo_ctrl $(RTL_SRC) tests/logic/tb_ldo_ctrl.cpp > $(LOGIC_DIR)/verilator.log 2>&1 \
	    || { tail -30 $(LOGIC_DIR)/verilator.log; exit 1; }

logic-test: $(LOGIC_DIR)/obj/Vldo_ctrl $(LOGIC_DIR)/vectors.txt
	$(LOGIC_PY) -B tests/logic/test_ref.py tests/cases/ldo_ctrl_known.txt
	$(LOGIC_DIR)/obj/Vldo_ctrl $(LOGIC_DIR)/vectors.txt

# the same as signoff's logic bench: it exits 0 with failures = N > 0, for the row to judge
logic-bench: $(LOGIC_DIR)/obj/Vldo_ctrl $(LOGIC_DIR)/vectors.txt
	tclsh tests/logic/bench.tcl $(LOGIC_PY) tests/cases/ldo_ctrl_known.txt \
	    $(LOGIC_DIR)/obj/Vldo_ctrl $(LOGIC_DIR)/vectors.txt

# ---- Icarus reset test ----
$(LOGIC_DIR)/reset.vvp: $(RTL_SRC) tests/logic/tb_reset.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o $@ $(RTL_SRC) tests/logic/tb_reset.sv

logic-reset: $(LOGIC_DIR)/reset.vvp
	vvp -n $(LOGIC_DIR)/reset.vvp

.DEFAULT_GOAL := $(_rtl_saved_goal)
