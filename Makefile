# SEIRO build and check targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all setup test loop cpu blocks signoff pending clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q

# signoff keeps a command bench's output in its log, so the log is followed while the runs go
LOOP_LOG := build/loop/spec/loop/tt/command.log

loop: setup
	@rm -f $(LOOP_LOG)
	@signoff sim signoff/seiro.toml loop --corner tt --out build/loop & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_LOG) 2>/dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

cpu: setup
	signoff sim signoff/seiro.toml cpu --corner tt
	signoff sim signoff/seiro.toml cpu --corner ss_cold

BLOCK_BENCHES := ota dac_tran bias comparator swdrv levels
CORNERS := tt ss_cold ff_hot

blocks: setup
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/seiro.toml $$bench --corner $$corner || exit 1; done; done

pending:
	@cat signoff/pending

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
