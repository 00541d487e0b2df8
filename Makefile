PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff demo clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

demo:
	signoff sim signoff/picoamp.toml gain100 --corner tt --samples 0 | grep -E "gain100|row gain_100m"

clean:
	rm -rf build
