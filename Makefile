# SEIRO build and check targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all setup test loop cpu signoff pending clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q

loop:
	signoff sim signoff/seiro.toml loop --corner tt

cpu:
	signoff sim signoff/seiro.toml cpu --corner tt
	signoff sim signoff/seiro.toml cpu --corner ss_cold

pending:
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
