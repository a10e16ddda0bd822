SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PYTHONPATH := $(CURDIR)
export PDK := ihp-sg13g2

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/snugring.toml

# in the order of the cell table: a failure stops what comes after
CELLS := INV_X1 TIE TAP C2_X1 ASVHB_OR2
CORNERS := tt ss

# each step prints its wall and CPU time
timed = TIMEFORMAT="step $(1): %R s wall, %U s user + %S s system"; time { $(2); }

.PHONY: all library install devices gds lef extract characterise verilog block sidestates unit signoff pending test clean

all: library install

library: devices gds lef extract characterise verilog

devices:
	@$(call timed,devices,$(PYTHON) -m snugring.devices $(CELLS))

gds: devices
	@$(call timed,gds,for cell in $(CELLS); do $(PYTHON) cells/$$cell/layout.py; done)

lef: gds
	@$(call timed,lef,$(PYTHON) -m snugring.lef $(CELLS))

extract: gds
	@$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

characterise: extract
	@$(call timed,characterise,$(PYTHON) -m snugring.characterise --cells $(CELLS) --corners $(CORNERS) -j $(JOBS))

verilog: characterise
	@$(call timed,verilog,$(PYTHON) -m snugring.verilog --cells $(CELLS))

# blocks are placed and routed from the committed views, as a user of the library would
block: gds
	@$(call timed,block,$(PYTHON) -m snugring.block chain)

# signoff's arcs check leaves slower side states of the falling RST_N out, so every side state of
# that edge is run against the committed Liberty of each corner (a 'tool:' row of signoff/pending)
sidestates: extract
	@$(call timed,sidestates,for corner in $(CORNERS); do \
		$(PYTHON) -m snugring.sidestates --cell ASVHB_OR2 --pin RST_N --edge fall --corner $$corner \
			--lib lib/snugring_$${corner}_*.lib \
			--netlist build/extracted/ASVHB_OR2.spice --slew 0.01 --load 0.05 \
			--work build/sidestates/$$corner || exit 1; done)

# copy the views just built over the committed ones
install:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

unit:
	@$(call timed,unit,$(PYTHON) -m pytest -q -p no:cacheprovider tests)

signoff:
	@$(call timed,signoff,signoff run $(CONFIG))

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	@status=0; \
	$(MAKE) --no-print-directory unit library block sidestates signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
