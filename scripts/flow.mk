# Stock OpenROAD flow on the logic, and the macro bench on its routed netlist

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ocarina_ctrl/base
FLOW_SOURCES := rtl/ocarina_ctrl.sv $(wildcard flow/ocarina_ctrl/*) scripts/flow_ctrl.sh ocarina/measure/flow.py

.PHONY: flow macro-routed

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

# A copy of the macro deck that includes the routed logic, and a copy of the configuration that
# runs it as the macro bench, so that the configuration CI reads is left as it is
build/bench/macro_routed.sp build/bench/macro_routed/ocarina.toml &: benches/macro.sp signoff/ocarina.toml \
		scripts/deck_variant.py
	python3 scripts/deck_variant.py benches/macro.sp build/bench/macro_routed.sp \
		--swap build/ctrl/ocarina_ctrl.spice $(FLOW_WORK)/ocarina_ctrl.spice \
		--config signoff/ocarina.toml build/bench/macro_routed/ocarina.toml

# The macro bench on the routed logic at every corner, outside CI, each corner into its own folder;
# make -j5 macro-routed runs the five at once (2.8 GB each)
ROUTED_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

macro-routed: $(addprefix macro-routed-,$(ROUTED_CORNERS))

macro-routed-%: build $(FLOW_WORK)/ocarina_ctrl.spice build/bench/macro_routed.sp build/bench/macro_routed/ocarina.toml
	signoff sim --out build/signoff/macro_routed_$* build/bench/macro_routed/ocarina.toml macro --corner $* \
		> build/bench/macro_routed_$*.log 2>&1 || { tail -n 20 build/bench/macro_routed_$*.log; exit 1; }
	tail -n 4 build/bench/macro_routed_$*.log
