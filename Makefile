# Bothmode tile clock

CONFIG := signoff/tileclk.toml
CORNER ?= tt

.PHONY: all test loop mismatch-loop osc bench signoff margins plots clean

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
MARGIN_BENCHES = loop hop pump model mismatch logic osc vpre bias thcp enable divider buffers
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

plots:
	python3 tools/plot_tuning.py build/signoff/tileclk/spec/osc/ss/osc_ss.csv build/signoff/tileclk/spec/osc/tt/osc_tt.csv build/signoff/tileclk/spec/osc/ff/osc_ff.csv
	python3 tools/plot_loop.py build/signoff/tileclk/spec/loop

clean:
	rm -rf build
