# model.mk: the real-number loop model. Included by the top Makefile; paths are from the root.
#
#   make model         build/model/Vloop: model/ldo_loop.sv around rtl/ldo_ctrl.sv (Verilator)
#   make keeper-study  model/keeper_study.tcl: the runs behind the keeper's choice

MODEL_BIN := build/model/Vloop

model: $(MODEL_BIN)

$(MODEL_BIN): model/ldo_loop.sv $(RTL_SRC)
	rm -rf build/model/obj
	mkdir -p build/model
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT -Wno-ZERODLY -Wno-SYNCASYNCNET \
	    --top-module ldo_loop --Mdir build/model/obj -o Vloop -j 2 \
	    model/ldo_loop.sv $(RTL_SRC) > build/model/verilator.log 2>&1 \
	    || { tail -30 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vloop $@

keeper-study: $(MODEL_BIN)
	tclsh model/keeper_study.tcl $(MODEL_BIN)
