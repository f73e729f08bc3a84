# MOIRL receive-timing slice

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff lane bench rtl layout crossings pi-wires pi-extracted pi-mismatch skew plots pending gains clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# everything CI runs: pytest beside the sign-off run, at the same priority. At nice 19 it
# starved behind eight busy cores, and its channel deck (15 s alone) ran out of its 10 minutes.
test: venv rtl layout
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s moirl_rx -o build/rtl/moirl_rx.vvp rtl/*.sv

# the PI's layout, drawn by its script with the klayout module of $(PYTHON_EXE)
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/pi.py

# the other configurations run beside moirl.toml, each into its own log, printed after it
OTHER_CONFIGS := $(filter-out signoff/moirl.toml,$(SIGNOFF_CONFIGS))

signoff: venv
	@status=0; pids=""; mkdir -p build/logs; \
	for config in $(OTHER_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/moirl.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# the lane at one corner, with all its figures
lane: venv
	signoff sim signoff/moirl.toml lane --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges and with the
# passives against the transistors (benches/crossings.toml), then the lane's clock path from rest
# at the three corners and the crossings; kept out of CI (about 100 CPU-minutes)
crossings: venv
	mkdir -p build
	signoff sim benches/crossings.toml blocks pi slicer demux clkpath term_reach -j 4 \
	  --out build/crossings_blocks; status=$$?; \
	$(PYTHON) -m benches.clock_path --crossings --folder build/crossings > build/crossings.txt \
	  || status=1; cat build/crossings.txt; exit $$status

# the PI on the schematic with every wire estimate doubled, at the three corners
pi-wires: venv
	TMPDIR=/tmp $(PYTHON) -m benches.pi_wires --factor 2

# the PI bench on the drawn PI's extraction at the three corners, kept out of CI (about 25
# CPU-minutes a corner)
pi-extracted: venv layout
	signoff extract signoff/pi.toml pi
	TMPDIR=/tmp $(PYTHON) -m benches.pi_extracted

# the PI bench over 20 mismatch samples at tt, kept out of CI (about 15 CPU-minutes a sample, its
# two segments side by side)
pi-mismatch: venv
	signoff sim benches/pi_mismatch.toml pi --corner tt_025C_1v80 --samples 20 -j 2

# the PI bench and the lane at the process's n and p skew (sf and fs, 25 C, 1.80 V), kept out of CI
skew: venv
	for corner in sf_025C_1v80 fs_025C_1v80; do \
	  signoff sim benches/skew.toml pi --corner $$corner && \
	  signoff sim benches/skew.toml lane --corner $$corner || exit 1; \
	done

# the loop's reset gains in rtl/regs.sv, from model/gains_inputs.json. That file is remade from
# the blocks bench's run folders at the three corners and the crossings that model/gains.py
# names by $(PYTHON) -m model.gains inputs RUN ...
gains: venv
	$(PYTHON) -m model.gains write

# any bench at one corner: make bench BENCH=pi CORNER=ss_125C_1v71
bench: venv
	signoff sim signoff/moirl.toml $(BENCH) --corner $(CORNER)

# committed plots, each remade by its own run
plots: venv
	$(PYTHON) -m benches.channel --plot doc/plots/channel_loss.png
	$(PYTHON_EXE) layout/pi.py --plot doc/plots/pi_layout.png
	signoff sim signoff/moirl.toml lane --corner tt_025C_1v80
	$(PYTHON) -m benches.eye_plot build/signoff/moirl.sim.lane/spec/lane/tt_025C_1v80/lane \
	  doc/plots/eye_tt.png "tt_025C_1v80, 127 bits, neighbours switching"

clean:
	rm -rf build
