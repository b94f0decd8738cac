# layout.mk: the drawn cells. Included by the top Makefile; paths are from the project root.
#
#   make layout       draws every cell in LAYOUT_CELLS with its Magic script, layout/CELL.tcl,
#                     into build/layout/CELL.gds (layout-CELL draws one)
#   make lvs          signoff run on each drawn cell's configuration, signoff/CELL.toml: DRC, LVS,
#                     extraction and its rows on the extracted netlist (lvs-CELL runs one, and
#                     make -k goes on past a cell that fails)
#   make layout-png   doc/ldo_ffwd_layout.png and doc/ldo_cmp_layout.png from the drawn cells

_layout_saved_goal := $(.DEFAULT_GOAL)

LAYOUT_CELLS := ldo_cmp ldo_ffwd
LAYOUT_DIR   := build/layout
MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT      ?= klayout

.PHONY: layout lvs layout-png $(LAYOUT_CELLS:%=layout-%) $(LAYOUT_CELLS:%=lvs-%)

layout: $(LAYOUT_CELLS:%=layout-%)

lvs: $(LAYOUT_CELLS:%=lvs-%)

# Magic exits 0 whatever its script did, and reads its console from stdin, so it gets
# /dev/null and the drawing is judged by the file it leaves.
$(LAYOUT_CELLS:%=layout-%): layout-%:
	@test -f layout/$*.tcl || { echo "layout: layout/$*.tcl does not exist, so $* is not drawn"; exit 1; }
	@test -f $(MAGICRC) || { echo "layout: no Magic set-up at $(MAGICRC) (PDK_ROOT)"; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/$*.gds $(LAYOUT_DIR)/$*.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -f $(LAYOUT_DIR)/$*.gds -o -f $(LAYOUT_DIR)/$*.mag || { tail -20 $(LAYOUT_DIR)/$*.log; \
	    echo "layout: Magic wrote no $(LAYOUT_DIR)/$*.gds or .mag (see $(LAYOUT_DIR)/$*.log)"; exit 1; }

$(LAYOUT_CELLS:%=lvs-%): lvs-%: layout-%
	@test -f signoff/$*.toml || { echo "lvs: signoff/$*.toml does not exist, so $* is not checked"; exit 1; }
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS)

layout-png: layout-ldo_ffwd layout-ldo_cmp
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=$(LAYOUT_DIR)/ldo_ffwd.gds -rd png=doc/ldo_ffwd_layout.png
	$(KLAYOUT) -zz -r tools/cmp_png.py -rd gds=$(LAYOUT_DIR)/ldo_cmp.gds -rd png=doc/ldo_cmp_layout.png

.DEFAULT_GOAL := $(_layout_saved_goal)
