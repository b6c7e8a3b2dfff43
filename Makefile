# jorum-spark channel
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= 8
CONFIG := signoff/channel.toml
CHAIN_RUN := build/signoff/channel.sim.chain/spec/chain/tt
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/trimdac.gds build/layout/disc.gds
export MPLCONFIGDIR := $(CURDIR)/build/.matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all main setup layout layout-plot model test unit signoff crossings second-draw clean

all: main

# Run the whole channel at typical, print its hits and plot its waveforms
main: setup layout model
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

# Draw the layouts in Magic
# Magic exits with 0 even when its script fails, so the GDS is removed first and must come back.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep "^$*:" build/layout/$*.log || true
	@test -s $@ || { cat build/layout/$*.log; echo "Magic wrote no $@"; exit 1; }

# Redraw the layout picture in doc
layout-plot: build/layout/trimdac.gds build/layout/disc.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/trimdac.gds -rd png=doc/trimdac_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/disc.gds -rd png=doc/disc_layout.png

# Compile the Verilog-A channel model
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Run what CI runs
test: setup model unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run the short benches at the crossings of the ranges, outside CI, into doc/crossings.md
crossings: layout model
	$(SYSTEM_PYTHON) -m jorum_spark.crossings $(JOBS)

# Run dispersion on a second draw of mismatch samples, outside CI, into doc/second_draw.md
second-draw: layout model
	@mkdir -p build; rm -f build/second_draw.log; \
	for corner in tt slow_cold fast_hot; do \
	  echo "signoff sim $(CONFIG) disp --corner $$corner --seed 2 -j $(JOBS)" >> build/second_draw.log; \
	  $(SIGNOFF) sim $(CONFIG) disp --corner $$corner --seed 2 -j $(JOBS) >> build/second_draw.log 2>&1 || true; \
	done; \
	{ echo "# Dispersion on a second draw of samples"; echo; \
	  echo "Written by \`make second-draw\` from the channel configuration, with the trim DAC and the discriminator extracted and the other blocks on their schematics, 30 samples a corner drawn with seed 2."; echo; \
	  echo '```'; grep -E '^(signoff sim|disp .* mismatch|row dispersion)' build/second_draw.log; echo '```'; } > doc/second_draw.md; \
	cat doc/second_draw.md

clean:
	rm -rf build
