# MOIRL receive-timing slice

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff lane bench rtl plots pending clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# everything CI runs: pytest beside the sign-off run, at the lowest priority, so that it takes
# the cores that the sign-off run leaves idle and never slows the benches that it waits for
test: venv rtl
	$(MAKE) --no-print-directory -j2 --output-sync=target PYTEST_NICE="nice -n 19" pytest signoff

pytest: venv
	$(PYTEST_NICE) $(PYTHON) -m pytest -q

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s moirl_rx -o build/rtl/moirl_rx.vvp rtl/*.sv

signoff: venv
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# the lane at one corner, with all its figures
lane: venv
	signoff sim signoff/moirl.toml lane --corner $(CORNER)

# any bench at one corner: make bench BENCH=pi CORNER=ss_125C_1v71
bench: venv
	signoff sim signoff/moirl.toml $(BENCH) --corner $(CORNER)

# committed plots, each remade by its own run
plots: venv
	$(PYTHON) -m benches.channel --plot doc/plots/channel_loss.png
	signoff sim signoff/moirl.toml lane --corner tt_025C_1v80
	$(PYTHON) -m benches.eye_plot build/signoff/moirl.sim.lane/spec/lane/tt_025C_1v80/lane \
	  doc/plots/eye_tt.png "tt_025C_1v80, 127 bits, neighbours switching"

clean:
	rm -rf build
