# Cellsense modulator: generated files, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/modulator.toml
LAYOUT_CONFIG := signoff/ota1.toml
VENV := build/venv

.PHONY: all build decks sizing layout pictures setup test pytest signoff pending main clean

all: build

build: decks layout

# stability decks, typed out by their generator; signoff compares them with bench/
decks: build/decks/stb1.sp build/decks/stb2.sp

build/decks/stb1.sp build/decks/stb2.sp: bench/stb_decks.py
	$(PYTHON) bench/stb_decks.py build/decks

# gm/ID and gate delay tables, regenerated in place from the kit's models
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# first OTA and CMFB layouts, drawn by gdstk, and their pictures (KLayout's Python)
layout:
	$(PYTHON) layout/ota1.py --out build/gds

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/ota1.gds doc/ota1_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/cmfb.gds doc/cmfb_layout.png --width 1000

# Python environment for a clean machine
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest gdstk

# the project's tests, then sign-off, then what is still open
test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(LAYOUT_CONFIG); layout=$$?; signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; [ $$layout -eq 0 ] || exit $$layout; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(LAYOUT_CONFIG); layout=$$?; signoff run $(CONFIG) && exit $$layout

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the whole modulator on transistors at the typical corner
main: build
	signoff sim $(CONFIG) dc --corner tt
	signoff sim $(CONFIG) sine --corner tt

clean:
	rm -rf build
