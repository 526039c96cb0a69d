# ==============================================================================
# Makefile : IF VGA netlists, benches, records and sign-off
# ==============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ifvga.toml
BENCH   ?= tran
CORNER  ?= tt

CELLS   := cells/ifvga_core.spice cells/ifvga_loop.spice cells/ifvga_dac.spice cells/ifvga_bias.spice

.PHONY: all netlists layout layout-png bench function headroom crossings mismatch blocks test signoff check clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# One flat file of the top and its leaves for users of the IP, checked by a
# parse in ngspice against the typical models.

netlists: build/netlist/ifvga.spice

build/netlist/ifvga.spice: cells/ifvga.spice $(CELLS) scripts/netlist.sh
	sh scripts/netlist.sh $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The drawn core, written by its klayout.db script into build/gds

layout: build/gds/ifvga_core.gds

build/gds/ifvga_core.gds: layout/ifvga_core.py
	$(PYTHON_EXE) layout/ifvga_core.py $@

# Picture for the documents, made by hand and committed
layout-png: build/gds/ifvga_core.gds
	klayout -zz -rd gds=$< -rd png=doc/ifvga_core_layout.png -r layout/plot.py

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

function:
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0

headroom:
	$(PYTHON) scripts/headroom.py

crossings:
	$(PYTHON) scripts/crossings.py

mismatch: layout
	$(PYTHON) scripts/mismatch.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

check: test layout signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------
# Plain ngspice decks with their own model call, run at tt while designing.

blocks:
	@mkdir -p build/blocks/dac
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/blocks/dac/.spiceinit
	cd build/blocks/dac && ngspice -b $(CURDIR)/benches/blocks/dac.sp > dac.log 2>&1
	grep -E '^(itail|settle|vbias|idd)' build/blocks/dac/dac.log
