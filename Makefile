# SEIRO build and check targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test loop cpu blocks layout render signoff pending clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q

loop: setup
	signoff sim signoff/seiro.toml loop --corner tt

cpu: setup
	signoff sim signoff/seiro.toml cpu --corner tt
	signoff sim signoff/seiro.toml cpu --corner ss_cold

BLOCK_BENCHES := ota dac_tran bias comparator swdrv levels
CORNERS := tt ss_cold ff_hot

blocks: setup
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/seiro.toml $$bench --corner $$corner || exit 1; done; done

layout:
	$(PYTHON_EXE) layout/int1_core.py
	$(PYTHON_EXE) layout/ota1.py
	$(PYTHON_EXE) layout/cmfb.py

render: layout
	$(PYTHON_EXE) layout/render.py

pending:
	@cat signoff/pending

signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
