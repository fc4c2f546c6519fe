# Frolt pipeline stage

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/frolt*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all stage test check clean

all: stage

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

# Run the stage at the typical corner and print its figures
stage: rtl layout
	$(SIGNOFF) sim signoff/frolt.toml transfer --corner tt

test:
	$(PYTHON) -m pytest -v tests

# Run the tests, then every sign-off configuration on the drawn blocks
check: rtl layout test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
