# model.mk: the real-number loop model. Included by the top Makefile; paths are from the root.
#
#   make model         build/model/Vloop: model/ldo_loop.sv around rtl/ldo_ctrl.sv (Verilator)
#   make keeper-study  model/keeper_study.tcl: the runs behind the keeper's choice
#   make lcomap        the model's LCO mode against load at tt, ss_hot and ff_cold, beta 0, 1, 2,
#                      keeper on and off: a table, build/lcomap/lcomap.csv and doc/lcomap.png.
#                      Each corner's parameters come from the block decks of a model_lco run.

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

LCOMAP_DIR := build/lcomap

.PHONY: lcomap
lcomap: rtl layout $(MODEL_BIN)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	for corner in tt ss_hot ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) model_lco --corner $$corner -j 1 --samples 0 \
	        --out $(LCOMAP_DIR)/signoff_$$corner || exit 1; \
	done
	tclsh model/lco.tcl map $(LCOMAP_DIR) \
	    $(foreach c,tt ss_hot ff_cold,$(c)=$(LCOMAP_DIR)/signoff_$(c)/spec/model_lco/$(c)/model_params.txt) \
	    | tee $(LCOMAP_DIR)/lcomap.txt
	$(PYTHON) model/lcomap.py $(LCOMAP_DIR)/lcomap.csv doc/lcomap.png
