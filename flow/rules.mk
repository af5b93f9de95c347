FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/vco_seq/base
FLOW_REPORTS := $(FLOW_BUILD)/reports/ihp-sg13g2/vco_seq/base
FLOW_CORES ?= $(shell nproc)
FLOW_SOURCES := rtl/vco_seq.sv flow/config.mk flow/vco_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl
FLOW_MAKE = $(MAKE) --no-print-directory -C $(FLOW_BUILD) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk PROJECT_DIR=$(CURDIR) WORK_HOME=$(CURDIR)/$(FLOW_BUILD) \
	NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow_report

flow: $(FLOW_RESULTS)/6_final.odb

# every change starts the stock flow from synthesis
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	$(FLOW_MAKE) >$(FLOW_BUILD)/flow.log 2>&1 || { tail -n 40 $(FLOW_BUILD)/flow.log; exit 1; }
	test -s $@

flow_report: $(FLOW_RESULTS)/6_final.odb flow/report.tcl
	rm -f $(FLOW_REPORTS)/figures.txt
	$(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/report.tcl RUN_LOG_NAME_STEM=report >/dev/null 2>&1 \
		|| { tail -n 20 $(FLOW_BUILD)/logs/ihp-sg13g2/vco_seq/base/report.log; exit 1; }
	test "$$(grep -cE '^(setup_slack_ns|hold_slack_ns|violations|cells|area_um2|cell_area_um2) = [-0-9.]+$$' \
		$(FLOW_REPORTS)/figures.txt)" = 6
	cat $(FLOW_REPORTS)/figures.txt
