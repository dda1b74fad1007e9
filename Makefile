# bgr bandgap reference macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build signoff check unit pending clean resistor-study

all: build

build: cosim

# SIGN-OFF
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: unit signoff

clean:
	rm -rf build

# STUDIES
resistor-study:
	$(PYTHON) scripts/resistor_study.py

include mk/cosim.mk
