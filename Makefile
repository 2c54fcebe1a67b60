CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pending

all:
	@echo "no circuit is built yet; see signoff/pending"

pending:
	@cat signoff/pending

test: pending
	@for config in $(RUNS); do signoff run $$config || exit 1; done
