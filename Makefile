SIGNOFF_CONFIG = signoff/doubler.toml
PYTHON ?= python3
CORNER ?= typical
PIN ?= 0
FIN ?= 12.06e9
SEED ?= 1

.PHONY: all netlist typical cg fr test pytest signoff clean

all: netlist

include Makefile.netlist

# whole doubler at the typical corner, every bench once, no mismatch
typical: netlist
	signoff sim $(SIGNOFF_CONFIG) function cg fr rl kick noise --corner typical --samples 0

# one tone at one power, three identical runs of the cg deck
cg: netlist
	signoff sim $(SIGNOFF_CONFIG) cg --corner $(CORNER) --at pin=$(PIN) --at fin=$(FIN) --at band=0

# two mismatch samples from the draw SEED
fr: netlist
	signoff sim $(SIGNOFF_CONFIG) fr --corner $(CORNER) --samples 2 --seed $(SEED)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(SIGNOFF_CONFIG)

test: pytest signoff

clean:
	rm -rf build
