# homtrap build and checks

SIGNOFF ?= signoff
CONFIG  := signoff/homtrap.toml

.PHONY: all typical test test-scripts signoff pending lock clean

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

# the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
