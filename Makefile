# jorum-spark channel
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml
CHAIN_RUN := build/signoff/channel.sim.chain/spec/chain/tt
export MPLCONFIGDIR := $(CURDIR)/build/.matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all main setup test unit signoff crossings second-draw clean

all: main

# Run the whole channel at typical, print its hits and plot its waveforms
main: setup
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) chain --corner tt || status=$$?; \
	cat $(CHAIN_RUN)/post.log || status=1; \
	$(PYTHON) -m jorum_spark.plot $(CHAIN_RUN)/chain_plot.txt build/chain_tt.png || status=1; \
	exit $$status

# Install pytest and matplotlib inside the clone
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run what CI runs
test: setup unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run the short benches at the crossings of the ranges, outside CI, into doc/crossings.md
crossings:
	$(SYSTEM_PYTHON) -m jorum_spark.crossings

# Run dispersion on a second draw of mismatch samples, outside CI, into doc/second_draw.md
second-draw:
	@mkdir -p build; rm -f build/second_draw.log; \
	for corner in tt slow_cold fast_hot; do \
	  echo "signoff sim $(CONFIG) disp --corner $$corner --seed 2" >> build/second_draw.log; \
	  $(SIGNOFF) sim $(CONFIG) disp --corner $$corner --seed 2 >> build/second_draw.log 2>&1 || true; \
	done; \
	{ echo "# Dispersion on a second draw of samples"; echo; \
	  echo "Written by \`make second-draw\` from the transistor schematic, 30 samples a corner drawn with seed 2."; echo; \
	  echo '```'; grep -E '^(signoff sim|disp .* mismatch|row dispersion)' build/second_draw.log; echo '```'; } > doc/second_draw.md; \
	cat doc/second_draw.md

clean:
	rm -rf build
