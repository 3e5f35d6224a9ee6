# galpilot build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff crossings clean

all: test

# pytest cases of the estimator and the post scripts
test:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration, whole
signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# every block's shortest bench at the crossings, written to doc/crossings.md
# It is kept out of CI and make signoff. It fails when a crossing breaks, and writes the document all the same.
crossings:
	$(PYTHON) -m galpilot.crossings --config crossings/crossings.toml --document doc/crossings.md

clean:
	rm -rf build
