# Sequencing logic: synthesis to sky130_fd_sc_hd and the SPICE netlist

PDK_ROOT ?= /opt/pdk
CTRL_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_PORTS := CLK RST_N CEN WEN A D SAE a_q d_q wl_en rd_en wr_en pre_n q_clr_n

build/ctrl/ocarina_ctrl.v: rtl/ocarina_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

# The Verilog port order follows the frontend, so the subcircuit order is given here.
build/ctrl/ocarina_ctrl.spice: build/ctrl/ocarina_ctrl.v rtl/ocarina_ctrl.sv scripts/synth_ctrl.tcl scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py --top ocarina_ctrl --ports "$(CTRL_PORTS)" \
		build/ctrl/ocarina_ctrl.v $(CTRL_CELL_SPICE) $@

.PHONY: ctrl
ctrl: build/ctrl/ocarina_ctrl.spice
