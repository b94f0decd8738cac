# flow.mk: the controller through the kit's stock OpenROAD flow. Included by the top Makefile.
#
#   make flow   flow/flow.tcl: ldo_ctrl at 50 MHz, corners slow and fast, then its power at the
#               typical corner from a mode-1 run; prints the figures of the flow bench

.PHONY: flow

flow:
	tclsh flow/flow.tcl
