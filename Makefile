# Bothmode tile clock

CONFIG := signoff/tileclk.toml
CORNER ?= tt

.PHONY: all test loop mismatch-loop osc bench signoff plots clean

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

plots:
	python3 tools/plot_tuning.py build/signoff/tileclk/spec/osc/ss/osc_ss.csv build/signoff/tileclk/spec/osc/tt/osc_tt.csv build/signoff/tileclk/spec/osc/ff/osc_ff.csv
	python3 tools/plot_loop.py build/signoff/tileclk/spec/loop

clean:
	rm -rf build
