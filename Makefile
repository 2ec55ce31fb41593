# homtrap build and checks

SIGNOFF ?= signoff
CONFIG  := signoff/homtrap.toml

.PHONY: all typical test test-scripts signoff pending cmos-traps plots lock clean

all: cosim

include rtl/logic.mk

# the whole circuit at typical, one window on each ring
typical: cosim
	$(SIGNOFF) sim $(CONFIG) counting --corner tt
	@grep -h -E '^(\* |count =|tap_mhz =|count_error =)' build/signoff/homtrap.sim.counting/spec/counting/tt/post.log

test: test-scripts test-logic signoff pending

test-scripts:
	python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: cosim
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending, still open:"
	@cat signoff/pending

# each ring_single device's trap sensitivity at tt, a recorded run outside CI (6 CPU minutes)
CMOS_TRAPS := build/cmos_traps
cmos-traps:
	python3 scripts/cmos_traps.py write $(CMOS_TRAPS)
	$(SIGNOFF) sim $(CMOS_TRAPS)/cmos_traps.toml cmos_traps --corner tt -j 1
	python3 scripts/cmos_traps.py table $(CMOS_TRAPS) --runs build/signoff/cmos_traps.sim.cmos_traps/spec/cmos_traps/tt

# the committed plot of the rings at tt, made from the rings bench
plots:
	$(SIGNOFF) sim $(CONFIG) rings --corner tt -j 1
	python3 scripts/plot_rings.py build/signoff/homtrap.sim.rings/spec/rings/tt doc/rings_tt.png \
		--title "Rings at tt (schematic), signoff sim rings --corner tt"

# the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
