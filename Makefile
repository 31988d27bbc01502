# SEIRO build and check targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test loop cpu blocks layout render plots datasheet crossings mismatch signoff pending clean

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

BLOCK_BENCHES := ota dac_tran bias comparator swdrv levels carosc
CORNERS := tt ss_cold ff_hot

blocks: setup layout
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/seiro.toml $$bench --corner $$corner || exit 1; done; done

LEAVES := int1_core ota1 cmfb int2_core ota2 comparator swdrv lvlup lvldn heatdac bias carosc

layout:
	@for leaf in $(LEAVES); do echo "$(PYTHON_EXE) layout/$$leaf.py"; $(PYTHON_EXE) layout/$$leaf.py || exit 1; done

render: layout
	$(PYTHON_EXE) layout/render.py $(LEAVES)

# datasheet plots, outside CI; the DAC runs take about ten CPU seconds
REVISION = $(shell git describe --always --dirty)
DAC_LABEL = signoff sim signoff/seiro.toml dac --corner tt, without and with its 20 seeds, on commit $(REVISION)

# The model plots read the command.log of a model bench run at tt, given as MODEL_RUN with its
# command and commit as MODEL_LABEL. Without MODEL_RUN, make plots runs the bench itself (about
# six CPU minutes, two block runs at a time).
MODEL_RUN ?=
MODEL_LABEL ?=
ifeq ($(MODEL_RUN),)
MODEL_LOG := build/sheet_model/spec/model/tt/command.log
MODEL_NAME = signoff sim signoff/seiro.toml model --corner tt on commit $(REVISION)
else
MODEL_LOG := $(MODEL_RUN)
MODEL_NAME = $(MODEL_LABEL)
endif

plots: setup render
	signoff sim signoff/seiro.toml dac --corner tt --samples 0 --out build/sheet_dac
	signoff sim signoff/seiro.toml dac --corner tt -j 1 --out build/sheet_dac_seeds
	$(PYTHON) doc/plots/dac_linearity.py build/sheet_dac --seeds build/sheet_dac_seeds --label "$(DAC_LABEL)"
	$(PYTHON) doc/plots/heat_range.py > build/heat_range.rst
	$(PYTHON) doc/plots/decimator_response.py --label "seiro/decimator.py, the bit-true reference's taps, on commit $(REVISION)"
ifeq ($(MODEL_RUN),)
	signoff sim signoff/seiro.toml model --corner tt -j 1 --out build/sheet_model
endif
	@test -n "$(MODEL_NAME)" || { echo "set MODEL_LABEL to the model run's command and commit"; exit 1; }
	$(PYTHON) doc/plots/model_curves.py $(MODEL_LOG) --label "$(MODEL_NAME)"
	$(PYTHON) doc/plots/decimated_spectrum.py $(MODEL_LOG) --label "$(MODEL_NAME)"

# The density plot needs finished loop runs at the three corners, for example from
# signoff sim signoff/seiro.toml loop --corner tt,ss_cold,ff_hot --out build/loop_all, and names them.
LOOP_RUNS ?=
LOOP_LABEL ?=

datasheet: plots
	@test -n "$(LOOP_RUNS)" -a -n "$(LOOP_LABEL)" || { echo "set LOOP_RUNS to the loop runs' folder and LOOP_LABEL to their command and commit"; exit 1; }
	$(PYTHON) doc/plots/loop_density.py $(foreach corner,$(CORNERS),$(corner)=$(LOOP_RUNS)) --label "$(LOOP_LABEL)"

CROSSING_BENCHES := ota cds noise dac stability comparator swdrv levels bias dac_tran carosc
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

# The leaves' own configurations are short and mostly single-threaded DRC, so they run four at a
# time with their output kept whole; the macro's configuration follows and prints the last line.
LEAF_CONFIGS := $(filter-out signoff/seiro.toml,$(CONFIGS))

signoff: setup layout
	@$(MAKE) --no-print-directory -j 4 -O $(LEAF_CONFIGS:signoff/%.toml=signoff-%)
	signoff run signoff/seiro.toml

signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build
