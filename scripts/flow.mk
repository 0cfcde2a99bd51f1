# Stock OpenROAD flow on the logic, and its routed netlist as SPICE

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ocarina_ctrl/base
FLOW_SOURCES := rtl/ocarina_ctrl.sv $(wildcard flow/ocarina_ctrl/*) scripts/flow_ctrl.sh ocarina/measure/flow.py

.PHONY: flow routed

# figures.txt is written only when the whole run and its figures succeeded.
$(FLOW_WORK)/figures.txt: $(FLOW_SOURCES)
	mkdir -p $(FLOW_WORK)
	rm -f $@
	bash scripts/flow_ctrl.sh $(FLOW_WORK) > $@.part
	mv $@.part $@

flow: $(FLOW_WORK)/figures.txt
	cat $<

# The routed netlist keeps the synthesised one's port order. The tie cell's unused LO side is
# left on a node of its own.
$(FLOW_WORK)/ocarina_ctrl.spice: $(FLOW_WORK)/figures.txt scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py --top ocarina_ctrl --ports "$(CTRL_PORTS)" \
		--spef $(FLOW_RESULTS)/6_final.spef --open sky130_fd_sc_hd__conb_1:LO \
		$(FLOW_RESULTS)/6_final.v $(CTRL_CELL_SPICE) $@

# The macro and standby benches simulate the logic as routed, with its wire loads.
routed: $(FLOW_WORK)/ocarina_ctrl.spice
