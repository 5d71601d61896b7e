# CONTROLLER
PDK_ROOT ?= /opt/pdk

CTRL_BUILD := build/ctrl
CTRL_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIB   := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice

# read_slang does not keep the declaration order, so the subckt order is given here.
CTRL_PORTS := CLK PD FLAG EN CMPEN READY TIMEOUT CLKG

.PHONY: ctrl ctrl-test

ctrl: $(CTRL_BUILD)/cinola_ctrl.spice

$(CTRL_BUILD)/cinola_ctrl.json $(CTRL_BUILD)/cinola_ctrl.v &: rtl/cinola_ctrl.sv flow/ctrl_synth.tcl
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp TERM=xterm CTRL_RTL=rtl/cinola_ctrl.sv CTRL_LIB=$(CTRL_LIB) CTRL_OUT=$(CTRL_BUILD) \
	  yosys -q -l $(CTRL_BUILD)/synth.log -c flow/ctrl_synth.tcl

$(CTRL_BUILD)/cinola_ctrl.spice: $(CTRL_BUILD)/cinola_ctrl.json flow/ctrl_spice.tcl
	tclsh flow/ctrl_spice.tcl $< $(CTRL_CELLS) $@ cinola_ctrl $(CTRL_PORTS)

ctrl-test:
	tclsh tests/ctrl/spice_writer.test
