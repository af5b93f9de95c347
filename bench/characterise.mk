# outside CI: power-down current and wake-up over process, supply and temperature, and the
# model's wake-up against imbalance and power-down time
CHAR_MAKEFILE := $(lastword $(MAKEFILE_LIST))
CHAR_BUILD := build/characterise
CHAR_JOBS ?= 6
# imbalance in mV and power-down time in ns of each model run
CHAR_CASES := 0.01:20 0.1:20 1:20 10:20 1:100 1:1000 1:10000
CHAR_NGSPICE_FAILURES := error|timestep too small|aborted|could not be simulated

.PHONY: characterise characterise_model

characterise: $(VENV)/stamp extract model $(RTL_BUILD)/vco_seq.vvp $(RTL_BUILD)/vco_seq_routed.sp
	rm -rf $(CHAR_BUILD)
	mkdir -p $(CHAR_BUILD)
	{ git rev-parse --short HEAD; git status --porcelain | wc -l; date -u +%FT%TZ; } >$(CHAR_BUILD)/commit.txt
	/usr/bin/time -v -o $(CHAR_BUILD)/signoff.time signoff run bench/characterise.toml -j $(CHAR_JOBS); \
		echo $$? >$(CHAR_BUILD)/signoff.status
	/usr/bin/time -v -o $(CHAR_BUILD)/model.time $(MAKE) -s -f $(CHAR_MAKEFILE) characterise_model
	python -m ctank.characterise --jobs $(CHAR_JOBS)
	test "$$(cat $(CHAR_BUILD)/signoff.status)" = 0
	! grep -q ',failed$$' $(CHAR_BUILD)/model/runs.csv

# a failed run is recorded in runs.csv with its reason in NAME.post, and the loop goes on. the
# fragment runs alone under /usr/bin/time, so characterise carries the prerequisites
characterise_model:
	rm -rf $(CHAR_BUILD)/model
	mkdir -p $(CHAR_BUILD)/model
	{ git rev-parse --short HEAD; git status --porcelain | wc -l; date -u +%FT%TZ; } >$(CHAR_BUILD)/model/commit.txt
	sha256sum model/vco.va >$(CHAR_BUILD)/model/vco.va.sha256
	printf 'set num_threads=1\nsetcs sourcepath = ( $$sourcepath $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )\n' \
		>$(CHAR_BUILD)/model/.spiceinit
	echo imbalance_mv,hold_ns,name,status >$(CHAR_BUILD)/model/runs.csv
	for case in $(CHAR_CASES); do \
		imbalance=$${case%:*}; hold=$${case#*:}; name=wake_$${imbalance}mv_$${hold}ns; \
		log=$(CHAR_BUILD)/model/$$name.log; post=$(CHAR_BUILD)/model/$$name.post; \
		if (cd $(CHAR_BUILD)/model && ngspice -b -D imbalance_mv=$$imbalance -D hold_ns=$$hold \
				-D record=$$name.txt $(CURDIR)/bench/model_wake.sp) >$$log 2>&1 \
			&& ! grep -qiE '$(CHAR_NGSPICE_FAILURES)' $$log \
			&& python -m ctank.post wakeup --dir $(CHAR_BUILD)/model --file $$name.txt --release-ns $$hold \
				--final-ns 50 --smooth-ns 10 >$$post 2>&1; then \
			status=ok; \
		else \
			status=failed; \
			test -s $$post || { echo "ngspice failed: $$(grep -iE '$(CHAR_NGSPICE_FAILURES)' $$log | head -1)"; \
				echo "see $$log"; } >$$post; \
		fi; \
		echo "$$imbalance,$$hold,$$name,$$status" >>$(CHAR_BUILD)/model/runs.csv; \
	done
