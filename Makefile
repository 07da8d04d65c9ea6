# Bothmode tile clock

CONFIG := signoff/tileclk.toml
CORNER ?= tt

.PHONY: all test loop mismatch-loop osc bench signoff margins flow-2x crossings plots clean

all: test

test:
	python3 -m pytest -q tests

# the whole transistor loop at one corner (the main job, outside CI)
# signoff sim shows nothing until the bench ends, so the bench's progress file is followed here
PROGRESS = build/full_loop_$(CORNER).progress
loop:
	@mkdir -p build && : > $(PROGRESS)
	@echo "whole transistor loop at $(CORNER), 65 to 85 CPU minutes; progress in $(PROGRESS)"
	@tail -n +1 -f $(PROGRESS) & follower=$$!; \
	signoff sim $(CONFIG) full_loop --corner $(CORNER); status=$$?; \
	kill $$follower; exit $$status

# the mismatch bench's worst seed on the whole transistor loop, started in lock (outside CI)
# A CORNER given on the command line still wins over this one.
mismatch-loop: CORNER = ss
mismatch-loop: PROGRESS = build/mismatch_loop_$(CORNER).progress
mismatch-loop:
	@mkdir -p build && : > $(PROGRESS)
	@echo "worst mismatch seed on the whole transistor loop at $(CORNER); progress in $(PROGRESS)"
	@tail -n +1 -f $(PROGRESS) & follower=$$!; \
	signoff sim $(CONFIG) mismatch_loop --corner $(CORNER); status=$$?; \
	kill $$follower; exit $$status

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

# any other bench: make bench BENCH=thcp CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# every row bench of CI and the block benches at doubled wire loads, then doc/margins.md
# -j 4 leaves half the machine to other jobs; the loop and hop benches take about 25 CPU minutes a corner
MARGIN_BENCHES = loop loop_n14 hop pump model mismatch logic osc vpre bias thcp enable divider buffers
MARGINS = build/margins
margins:
	@mkdir -p build
	@echo "$(MARGIN_BENCHES) at ss, tt and ff with wire_scale = 2, into $(MARGINS)"
	@commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo +changes); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); start=$$(date +%s); \
	signoff sim $(CONFIG) $(MARGIN_BENCHES) --corner ss,tt,ff --at wire_scale=2 -j 4 --out $(MARGINS) \
		> build/margins.log 2>&1; status=$$?; \
	cat build/margins.log; \
	mkdir -p $(MARGINS) && mv build/margins.log $(MARGINS)/sim.log; \
	printf 'commit = %s\nstarted = %s\nwall_s = %s\nstatus = %s\n' "$$commit" "$$started" \
		"$$(( $$(date +%s) - start ))" "$$status" > $(MARGINS)/run.txt; \
	python3 tools/margins_table.py $(MARGINS)/spec/values.csv > build/margins.md && \
	mv build/margins.md doc/margins.md && exit $$status

# the routed logic timed at doubled wire capacitance into doc/flow.md, outside CI (FLOW_RUN=folder reuses a finished run)
FLOW_2X = build/flow-2x
flow-2x:
	python3 tools/flow_2x.py $(FLOW_2X) $(FLOW_RUN)

plots:
	python3 tools/plot_tuning.py build/signoff/tileclk/spec/osc/ss/osc_ss.csv build/signoff/tileclk/spec/osc/tt/osc_tt.csv build/signoff/tileclk/spec/osc/ff/osc_ff.csv
	python3 tools/plot_loop.py build/signoff/tileclk/spec/loop
	python3 tools/plot_noise.py build/signoff/tileclk/spec/model/tt/phase_noise_tt.csv \
		"signoff run $(CONFIG) on commit $$(git rev-parse --short HEAD), model bench at tt"

# Block benches at the crossings that the specification's ranges allow, outside CI.
# Each block runs on its shortest bench (CPU a corner from the CI run of commit e13e0e3, or a
# tt hand run beside other jobs): osc for ring, V2I and div2 (151 to 175 s), bias for bias (79 to
# 83 s), thcp for the THCP (its only bench, 726 to 760 s at the crossings beside other jobs), vpre for the DAC and for the PFD and pump in lock
# (144 to 182 s, against 401 to 445 s for the pump bench), divider for divm (76 s at tt) and
# buffers for refbuf and outbuf (4 s at tt). The enable bench (892 to 1113 s) stands for nothing.
# thcp runs three ngspice at a time and vpre two, so the benches and crossings run one at a time.
CROSSING_BENCHES = osc bias thcp vpre divider buffers
CROSSING_RUN = signoff sim $(CONFIG) $(CROSSING_BENCHES) -j 1
# signoff sim exits non-zero on every missed row, so the table judges each run instead and fails
# on a run that left no values.
crossings:
	@mkdir -p build/crossings
	git rev-parse HEAD > build/crossings/commit
	git status --porcelain --untracked-files=no > build/crossings/dirty
	-$(CROSSING_RUN) --corner ss --at temp=0 --at vdd=0.665 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/ss_cold
	-$(CROSSING_RUN) --corner ff --at temp=100 --at vdd=0.665 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/ff_hot_low_supply
	-$(CROSSING_RUN) --corner ss --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/ss_fast_passives
	-$(CROSSING_RUN) --corner ff --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/ff_slow_passives
	python3 tools/crossings_table.py build/crossings doc/crossings.md

clean:
	rm -rf build
