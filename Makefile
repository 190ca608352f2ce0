# Cellsense modulator: generated files, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/modulator.toml
LAYOUT_CONFIG := signoff/ota1.toml
VENV := build/venv

.PHONY: all build decks cosim datasheet agreement sizing layout extract pictures setup test pytest signoff pending main sine controller sine-corners offset-corners crossings spectrum-16k clean

all: build

build: decks extract cosim

# the controller's RTL as a Verilator library for d_cosim in the whole-circuit benches
cosim: build/cosim/controller_cosim.so

build/cosim/controller_cosim.so: rtl/controller_cosim.v rtl/controller.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/controller_cosim.v ../../rtl/controller.sv > vlnggen.log 2>&1 \
		|| { tail -n 20 vlnggen.log; exit 1; }
	test -f $@ || { tail -n 20 build/cosim/vlnggen.log; exit 1; }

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

# Magic's extraction gives every finger of a device its own instance. The simulated netlists carry
# each device's fingers as one instance with m and mult, which keeps every wire and junction
# capacitance and takes about a fifth off a whole-circuit period.
extract: layout
	signoff extract $(LAYOUT_CONFIG) ota1 cmfb
	$(PYTHON) layout/merge_fingers.py build/extracted/ota1.spice build/extracted/ota1_merged.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/cmfb.spice build/extracted/cmfb_merged.spice

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/ota1.gds doc/ota1_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/cmfb.gds doc/cmfb_layout.png --width 1000

# Python environment for a clean machine
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest gdstk

# The sign-off runs four simulations at a time. With eight whole-circuit runs side by side each took
# about 1.6 times its time alone (dc at tt, 20 minutes against about 12.4), and CI is held to its
# core-minutes.
JOBS ?= 4

# the project's tests, then sign-off, then what is still open
test: build
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) $(LAYOUT_CONFIG); layout=$$?; signoff run -j $(JOBS) $(CONFIG); status=$$?; \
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
	$(MAKE) sine

# the 4096-sample sine at tt on the extracted core, about 100 minutes of one core
sine: build
	signoff sim sweeps/sine.toml sine --corner tt --out build/sine_tt > build/sine_tt.log 2>&1; \
	status=$$?; tail -n 3 build/sine_tt.log; exit $$status

# test-mode controller through the stock flow, then its testbench on the RTL and the routed netlist
controller:
	$(PYTHON) flow/run.py
	$(PYTHON) tb/run.py --netlist build/flow/controller.v

# datasheet tables and plots from the last sign-off run, make sine and make agreement;
# matplotlib serves the plots only, so it is installed here and not by setup
RUN := build/signoff/modulator/spec
DATE ?= $(shell date +%F)
datasheet:
	$(VENV)/bin/pip install --quiet matplotlib
	$(VENV)/bin/python doc/datasheet.py --values $(RUN)/values.csv --label "sign-off run of $(DATE)" --date $(DATE) \
		--printed function_tt=tt=build/sine_tt/spec/sine/tt/post.log \
		$(foreach corner,tt ss_cold ff_hot,model_agreement=$(corner)=build/agreement_$(corner)/spec/agreement/$(corner)/command.log) \
		--parameters $(RUN)/model/tt/parameters.json --stb1 $(RUN)/stb1/tt --testmode $(RUN)/testmode/tt \
		--bits build/sine_tt/spec/sine/tt/bits.txt --deck bench/sine.sp --bits-label "sine at tt, extracted core"

# runs kept out of CI and recorded in the README and the corners document
sine-corners: build
	signoff sim sweeps/sine.toml sine --corner ss_cold --schematic --out build/sine_ss_cold > build/sine_ss_cold.log 2>&1 & \
	signoff sim sweeps/sine.toml sine --corner ff_hot --schematic --out build/sine_ff_hot > build/sine_ff_hot.log 2>&1 & \
	wait; tail -n 3 build/sine_ss_cold.log build/sine_ff_hot.log

offset-corners: build
	signoff sim $(CONFIG) offset1 --corner ss_cold --samples 30 --schematic --out build/offset_ss_cold > build/offset_ss_cold.log 2>&1 & \
	signoff sim $(CONFIG) offset1 --corner ff_hot --samples 30 --schematic --out build/offset_ff_hot > build/offset_ff_hot.log 2>&1 & \
	wait; tail -n 3 build/offset_ss_cold.log build/offset_ff_hot.log

# the model against the whole circuit at 0.25 full scale, each corner in parallel, about half an hour
agreement: build
	for corner in tt ss_cold ff_hot; do \
	signoff sim sweeps/agreement.toml agreement --corner $$corner --out build/agreement_$$corner \
	> build/agreement_$$corner.log 2>&1 & done; wait; tail -n 3 build/agreement_*.log

# 16384-sample transistor spectrum at tt, schematic, about 6.5 hours of one core
spectrum-16k: build
	signoff sim sweeps/spectrum16k.toml sine16k --corner tt --out build/spectrum16k > build/spectrum16k.log 2>&1; \
	status=$$?; tail -n 3 build/spectrum16k.log; exit $$status

CROSSINGS := ss_hot_lowv ff_cold_highv ff_hot_lowv ff_hot_rchigh ss_cold_rclow
crossings: build
	mkdir -p build/crossings
	for bench in startup settle1 stb1 stb2 comparator; do for corner in $(CROSSINGS); do \
	signoff sim sweeps/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	> build/crossings/$$bench-$$corner.log 2>&1 || echo "$$bench at $$corner failed"; done; done
	$(PYTHON) analysis/crossings.py build/crossings doc/corners_table.rst

clean:
	rm -rf build
