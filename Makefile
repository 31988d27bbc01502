# SEIRO build and check targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test loop cpu blocks layout render crossings mismatch signoff pending clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q

# signoff keeps a command bench's output in its log, so the log is followed while the runs go
LOOP_LOG := build/loop/spec/loop/tt/command.log

loop: setup layout
	@rm -f $(LOOP_LOG)
	@signoff sim signoff/seiro.toml loop --corner tt --out build/loop & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_LOG) 2>/dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

cpu: setup layout
	signoff sim signoff/seiro.toml cpu --corner tt
	signoff sim signoff/seiro.toml cpu --corner ss_cold

BLOCK_BENCHES := ota dac_tran bias comparator swdrv levels
CORNERS := tt ss_cold ff_hot

blocks: setup layout
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/seiro.toml $$bench --corner $$corner || exit 1; done; done

layout:
	$(PYTHON_EXE) layout/int1_core.py
	$(PYTHON_EXE) layout/ota1.py
	$(PYTHON_EXE) layout/cmfb.py

render: layout
	$(PYTHON_EXE) layout/render.py

CROSSING_BENCHES := ota cds noise dac stability comparator swdrv levels bias dac_tran
CROSSINGS := ff_hot_3v0,ss_hot_3v0,ss_fast_passives,ff_slow_passives

# one nominal run of each block bench at each crossing, outside CI
crossings: setup layout
	signoff sim crossings/seiro.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossings

# comparator offset over the fixed seeds, outside CI
mismatch: setup layout
	signoff sim mismatch/seiro.toml comparator_mismatch --corner tt -j 2 --out build/mismatch

pending:
	@cat signoff/pending

signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
