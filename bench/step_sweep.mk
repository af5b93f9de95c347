# outside CI: the set-point step over bank code and VTUNE at the three corners, and the
# amplitude loop's gain from tones injected at VEA at each corner's worst point
STEP_SWEEP_BUILD := build/step_sweep
STEP_SWEEP_JOBS ?= 3
# corner:code:vtune of each corner's worst step, and the tones in MHz around its crossover
STEP_TONE_POINTS ?= slow:7:1.0 tt:7:0.2 fast:3:0.2
STEP_TONES ?= 1.25,2.5,5,7.5

.PHONY: step_sweep step_tone

step_sweep: $(VENV)/stamp extract
	signoff run bench/step_sweep.toml -j $(STEP_SWEEP_JOBS)

# a run that prints no loop gain leaves its folder out of the crossover, which then fails
step_tone: $(VENV)/stamp extract
	rm -rf $(STEP_SWEEP_BUILD)
	mkdir -p $(STEP_SWEEP_BUILD)
	{ git rev-parse --short HEAD; git status --porcelain | wc -l; date -u +%FT%TZ; } >$(STEP_SWEEP_BUILD)/commit.txt
	status=0; \
	for point in $(STEP_TONE_POINTS); do \
		corner=$${point%%:*}; rest=$${point#*:}; code=$${rest%%:*}; vtune=$${rest#*:}; \
		out=$(STEP_SWEEP_BUILD)/tone_$$corner; \
		signoff sim bench/step_sweep.toml loop_tone --corner $$corner --at code=$$code --at vtune=$$vtune \
			--at tone_mhz=$(STEP_TONES) -j $(STEP_SWEEP_JOBS) --out $$out >$$out.log 2>&1 || status=1; \
		arguments=; \
		for tone in $$(echo $(STEP_TONES) | tr , ' '); do \
			folder=$$(ls -d $$out/spec/loop_tone/*_tone_mhz_$$(python -c "print(float('$$tone'))")_* 2>/dev/null); \
			arguments="$$arguments --dir $$folder --tone-mhz $$tone"; \
		done; \
		echo "$$corner code $$code VTUNE $$vtune" >>$(STEP_SWEEP_BUILD)/crossover.txt; \
		python -m ctank.loop_tone --start-ns 300 --min-periods 1 $$arguments >>$(STEP_SWEEP_BUILD)/crossover.txt \
			|| status=1; \
	done; \
	cat $(STEP_SWEEP_BUILD)/crossover.txt; exit $$status
