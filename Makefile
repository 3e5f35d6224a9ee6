# galpilot build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff clean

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

clean:
	rm -rf build
