RTL_BUILD := build/rtl
RTL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# model suffixes, temperature and supply of the SPICE checks
RTL_CORNER_tt := tt typ typ typ tt 27 1.2
RTL_CORNER_fast := ff bcs bcs bcs ff 85 1.32
RTL_FIGURES := ready_delay_periods clear_delay_ns ready_high_min_v ready_low_max_v ipd_seq_ua

.PHONY: seq_reset seq_cells

# reset test
$(RTL_BUILD)/vco_seq_reset.vvp: rtl/vco_seq.sv rtl/vco_seq_reset_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s vco_seq_reset_tb rtl/vco_seq.sv rtl/vco_seq_reset_tb.sv

seq_reset: $(RTL_BUILD)/vco_seq_reset.vvp
	vvp -n $< >$(RTL_BUILD)/seq_reset.log || { cat $(RTL_BUILD)/seq_reset.log; exit 1; }
	test "$$(grep -cE '^reset_(unknowns|errors) = [0-9]+$$' $(RTL_BUILD)/seq_reset.log)" = 2
	cat $(RTL_BUILD)/seq_reset.log

# the RTL alone, for d_cosim in the transistor benches
$(RTL_BUILD)/vco_seq.vvp: rtl/vco_seq.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s vco_seq $<

# gate-level netlist on the kit's cells
$(RTL_BUILD)/vco_seq_cells.v: rtl/vco_seq.sv rtl/synth.tcl
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl -- $(RTL_BUILD)/vco_seq_cells

$(RTL_BUILD)/vco_seq_cells.sp: $(RTL_BUILD)/vco_seq_cells.v ctank/seq_netlist.py
	python3 -m ctank.seq_netlist $< $@

seq_cells: $(RTL_BUILD)/vco_seq_cells.sp

# the routed netlist, with the flow's clock-tree and port buffers, for the pd bench
$(RTL_BUILD)/vco_seq_routed.sp: $(FLOW_RESULTS)/6_final.odb ctank/seq_netlist.py
	python3 -m ctank.seq_netlist $(FLOW_RESULTS)/6_final.v $@

# the netlist in ngspice: wake-up at 32 MHz and power-down current
seq_cells_tt seq_cells_fast: seq_cells_%: $(RTL_BUILD)/vco_seq_cells.sp rtl/vco_seq_cells_tb.sp
	mkdir -p $(RTL_BUILD)/$*
	set -- $(RTL_CORNER_$*); \
	printf '%s\n' "* $*" \
		".lib $(RTL_MODELS)/cornerMOSlv.lib mos_$$1" \
		".lib $(RTL_MODELS)/cornerMOShv.lib mos_$$1" \
		".lib $(RTL_MODELS)/cornerRES.lib res_$$2" \
		".lib $(RTL_MODELS)/cornerCAP.lib cap_$$3" \
		".lib $(RTL_MODELS)/cornerHBT.lib hbt_$$4" \
		".lib $(RTL_MODELS)/cornerDIO.lib dio_$$5" \
		".include $(RTL_MODELS)/sg13g2_bondpad.lib" \
		".option seed=1 method=trap reltol=1e-4" \
		".temp $$6" \
		".param vdd=$$7" >$(RTL_BUILD)/$*/header.spice
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for model in $(sort $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)); do \
		echo "osdi $$model"; done; } >$(RTL_BUILD)/$*/.spiceinit
	cp $(RTL_BUILD)/vco_seq_cells.sp rtl/vco_seq_cells_tb.sp $(RTL_BUILD)/$*/
	cd $(RTL_BUILD)/$* && SPICE_USERINIT_DIR=. ngspice -b vco_seq_cells_tb.sp >run.log 2>&1 || { cat run.log; exit 1; }
	for figure in $(RTL_FIGURES); do \
		grep -E "^$$figure += +[-+0-9.eE]+$$" $(RTL_BUILD)/$*/run.log || exit 1; \
	done
