SIGNOFF_CONFIG = signoff/doubler.toml
VENV = build/venv
PYTHON = $(VENV)/bin/python
CORNER ?= typical
PIN ?= 0
FIN ?= 12.06e9
SEED ?= 1
comma = ,

.PHONY: all netlist venv typical cg fr rejection-groups datasheet cputime test pytest signoff clean

all: netlist venv layout

include Makefile.netlist
include Makefile.layout
include Makefile.records
include Makefile.model
include Makefile.coils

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

# Rejection of one mismatch sample of the sign-off's fr row with the mismatch left on one
# device group at a time, at each of GROUP_CORNERS. signoff sim numbers samples from 1 with
# --seed 0, as the whole run does, and runs every sample up to GROUP_SAMPLE.
GROUP_SAMPLE ?= 17
GROUP_CORNERS ?= typical fast_cold
GROUP_OUT = build/rejection_groups

rejection-groups: netlist venv layout
	rm -rf $(GROUP_OUT)
	signoff sim $(SIGNOFF_CONFIG) fr --corner $(subst $(eval) ,$(comma),$(GROUP_CORNERS)) --samples $(GROUP_SAMPLE) \
	    --seed 0 -j 2 --out $(GROUP_OUT)/samples || [ $$? -eq 1 ]
	for corner in $(GROUP_CORNERS); do \
	  benches/rejection_groups.sh $(GROUP_OUT)/samples/spec/fr/$${corner}_sample_$(GROUP_SAMPLE) $(GROUP_OUT)/$$corner \
	    > $(GROUP_OUT)/$$corner.txt || exit 1; \
	done

# doc/datasheet.rst and its plots, from the whole sign-off runs of both configurations, the
# long records of make model at LONG_CORNERS and the records beside it under doc/. Folders of
# signoff sim named in DATASHEET_SIMS take the place of the same bench and corner in the
# whole run.
LONG_CORNERS ?= typical
DATASHEET_SIMS ?=

datasheet: venv
	$(PYTHON) -m rising_octave.datasheet --signoff build/signoff/doubler --core build/signoff/doubler_core \
	    --model build/model --macro build/signoff/doubler_macro --lef build/lef/doubler_macro.lef \
	    --long-corners $(LONG_CORNERS) \
	    $(addprefix --sim ,$(DATASHEET_SIMS)) --output doc/datasheet.rst

# CPU seconds of ngspice by bench and corner, from the logs of the last whole runs of the
# four configurations, against the budget for all of them together
CPU_BUDGET_S = 4500
CPU_CONFIGURATIONS = doubler_core replica_bias doubler_macro doubler

cputime: venv
	$(PYTHON) -m rising_octave.cputime $(addprefix build/signoff/,$(CPU_CONFIGURATIONS)) \
	    --budget $(CPU_BUDGET_S) --output build/cputime.md

pytest: venv
	$(PYTHON) -m pytest -q tests

# each drawn cell alone, the joined macro, then the whole doubler with both cells extracted
signoff: netlist venv layout lef
	signoff run signoff/doubler_core.toml
	signoff run signoff/replica_bias.toml
	signoff run signoff/doubler_macro.toml
	signoff run $(SIGNOFF_CONFIG)

test: pytest wide-space signoff

clean:
	rm -rf build
