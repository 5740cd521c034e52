# sukra-demod

CONFIG ?= signoff/demod.toml
BENCH ?= decode
CORNER ?= tt
VPK ?= 0.3
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all setup demo sim layout sweeps unit test signoff pending clean

all: test

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Decode the four-symbol pattern at typical and list the symbols
demo: layout
	$(SIGNOFF) sim $(CONFIG) decode --corner tt --at vpk=$(VPK)
	$(PYTHON) benches/measure.py symbols build/signoff/demod.sim.decode/spec/decode/tt_vpk_$(VPK)

# One bench at one corner while designing
sim: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Draw the core cells into build/layout, with their pictures in doc/
layout: setup
	$(PYTHON) layout/draw.py

# Plan-review sweeps at the slow corner, outside CI
sweeps: layout
	$(SIGNOFF) sim $(CONFIG) sweep_slicer_cm --corner ss_cold -j 2
	$(SIGNOFF) sim $(CONFIG) sweep_mux_ron --corner ss_cold -j 2

unit: setup
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, then the open items
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
