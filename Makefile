SIGNOFF_CONFIG = signoff/doubler.toml
VENV = build/venv
PYTHON = $(VENV)/bin/python
CORNER ?= typical
PIN ?= 0
FIN ?= 12.06e9
SEED ?= 1

.PHONY: all netlist venv typical cg fr datasheet cputime test pytest signoff clean

all: netlist venv layout

include Makefile.netlist
include Makefile.layout
include Makefile.records
include Makefile.model

# PYTHON ENVIRONMENT
# The post scripts of signoff/doubler.toml run in this environment, by its path.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole doubler at the typical corner, every bench once, no mismatch
typical: netlist venv layout
	signoff sim $(SIGNOFF_CONFIG) function cg fr rl kick noise stability off_current wake_up mute en_input --corner typical --samples 0

# one tone at FIN and one power
cg: netlist venv layout
	signoff sim $(SIGNOFF_CONFIG) cg --corner $(CORNER) --at pin=$(PIN) --at fin=$(FIN) --at band=0

# two mismatch samples from the draw SEED
fr: netlist venv layout
	signoff sim $(SIGNOFF_CONFIG) fr --corner $(CORNER) --samples 2 --seed $(SEED)

# doc/datasheet.rst and its plots, from the whole sign-off runs of both configurations, the
# long records of make model at LONG_CORNERS and the records beside it under doc/. Folders of
# signoff sim named in DATASHEET_SIMS take the place of the same bench and corner in the
# whole run.
LONG_CORNERS ?= typical
DATASHEET_SIMS ?=

datasheet: venv
	$(PYTHON) -m rising_octave.datasheet --signoff build/signoff/doubler --core build/signoff/doubler_core \
	    --model build/model --long-corners $(LONG_CORNERS) \
	    $(addprefix --sim ,$(DATASHEET_SIMS)) --output doc/datasheet.rst

# CPU seconds of ngspice by bench and corner, from the logs of the last whole runs of the
# three configurations, against the budget for all three together
CPU_BUDGET_S = 4500
CPU_CONFIGURATIONS = doubler_core replica_bias doubler

cputime: venv
	$(PYTHON) -m rising_octave.cputime $(addprefix build/signoff/,$(CPU_CONFIGURATIONS)) \
	    --budget $(CPU_BUDGET_S) --output build/cputime.md

pytest: venv
	$(PYTHON) -m pytest -q tests

# each drawn cell alone, then the whole doubler with both cells extracted
signoff: netlist venv layout
	signoff run signoff/doubler_core.toml
	signoff run signoff/replica_bias.toml
	signoff run $(SIGNOFF_CONFIG)

test: pytest signoff

clean:
	rm -rf build
