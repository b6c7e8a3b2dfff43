# jorum-spark channel
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= 8
CONFIG := signoff/channel.toml
CHAIN_RUN := build/signoff/channel.sim.chain/spec/chain/tt
TRIM_SAMPLES ?= 4
TRIM_JOBS ?= 2
TRIM_CORNERS ?= tt slow_cold fast_hot
comma := ,
empty :=
space := $(empty) $(empty)
TRIM_CORNER_LIST = $(subst $(space),$(comma),$(strip $(TRIM_CORNERS)))
TRIM_RUNS := build/signoff/channel.sim.full_trim/spec/full_trim
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/trimdac.gds build/layout/disc.gds
export MPLCONFIGDIR := $(CURDIR)/build/.matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all main setup layout layout-plot model model-defaults flow flow-plot test unit signoff crossings second-draw datasheet full-trim full-trim-record clean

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

# Take the trim controller through the stock flow into build/flow
flow:
	$(SYSTEM_PYTHON) -m jorum_spark.flow

# Shrink the flow's routing picture into doc
flow-plot: setup
	$(PYTHON) -c "import sys; from PIL import Image; Image.open(sys.argv[1]).convert('RGB').resize((480, 480), Image.LANCZOS).quantize(64).save(sys.argv[2], optimize=True)" \
	  build/flow/reports/sky130hd/trim_ctrl/base/final_routing.webp.png doc/trim_ctrl_routed.png
# Compile the Verilog-A channel model
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Write the fitted card of the last model run at tt into the model's defaults
MODEL_CARD ?= build/signoff/channel.sim.model/spec/model/tt/model_card.spice
model-defaults:
	$(SYSTEM_PYTHON) -m jorum_spark.model_defaults $(MODEL_CARD) model/channel.va

# Run what CI runs
test: setup model unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests
	@echo "== trim controller sequence cases missed"; \
	test -s build/trim_ctrl_sequence_misses.txt && cat build/trim_ctrl_sequence_misses.txt || echo "none"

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

# Redraw the datasheet curves from the CI's dispersion and wake-up runs and an ENC sweep
# Run make test first, because the dispersion samples take half an hour.
DISP_RUN ?= build/signoff/channel/spec/disp
WAKE_RUN ?= build/signoff/channel/spec/wakeup/fast_hot
MODEL_RUN ?= build/signoff/channel/spec/model/tt/command.log
datasheet: setup layout model
	$(SIGNOFF) sim $(CONFIG) enc --corner tt --at cdet=100f,200f,300f,400f -j $(JOBS) --out build/sheet/enc
	$(PYTHON) -m jorum_spark.sheet $(DISP_RUN) build/sheet/enc/spec/values.csv $(WAKE_RUN) $(MODEL_RUN) doc
	$(PYTHON) -m jorum_spark.scurve doc/sheet_scurve.png

# Trim transistor mismatch samples at each corner with the controller, outside CI, into doc/full_trim.md
# Each sample takes about 30 minutes on one core, most of it the 655 us trim transient.
full-trim: setup layout model
	@mkdir -p build; \
	echo "signoff sim $(CONFIG) full_trim --corner $(TRIM_CORNER_LIST) --samples $(TRIM_SAMPLES) -j $(TRIM_JOBS)" | tee build/full_trim.log; \
	{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > build/full_trim.commit; \
	$(SIGNOFF) sim $(CONFIG) full_trim --corner $(TRIM_CORNER_LIST) --samples $(TRIM_SAMPLES) -j $(TRIM_JOBS) >> build/full_trim.log 2>&1; \
	status=$$?; $(MAKE) --no-print-directory full-trim-record || status=1; exit $$status

# Write the record of the last full trim from its run folders
full-trim-record: setup
	$(PYTHON) -m jorum_spark.trim_record build/full_trim.log build/full_trim.commit $(TRIM_RUNS) doc/full_trim.md

clean:
	rm -rf build
