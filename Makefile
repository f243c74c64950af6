SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff channel pending clean

# nothing is generated yet: the circuits are hand-written netlists and the
# benches read them as they are
all:
	$(SIGNOFF) validate signoff/sweptcharge.limits.toml
	@for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

test:
	$(TCLSH) tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

channel:
	$(SIGNOFF) sim signoff/sweptcharge.toml count --corner tt

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff pending

clean:
	rm -rf build
