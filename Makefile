# ----------------------------------------------------------------------------
# Makefile    lenbandtrim benches, layout, tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES   := supply preamp_loop amp2_loop trim channel_ac channel_tran noise temperature settle model \
             supply_hold test_to_body psrr
# gate_ref's own decks, in the held mode's configuration only
HELD_BENCHES := gate_ref_block gate_ref_startup
# every bench of the channel's configurations, for make bench-NAME
BENCH_NAMES := $(BENCHES) model_blocks trim_dac_block pseudo_resistor amp2_response
CORNER    ?= tt
# The channel's two modes, one configuration each: spec (GDRIVE = 0, the
# specification's mode) and held (GDRIVE = 1). make channel and make
# bench-NAME run both unless MODE names one, e.g. make bench-trim MODE=held.
MODE      ?= both
CONFIG_spec := signoff/lenbandtrim.toml
CONFIG_held := signoff/lenbandtrim_held.toml
ifeq ($(MODE),both)
CHANNEL_CONFIGS := $(CONFIG_spec) $(CONFIG_held)
else ifneq ($(filter spec held,$(MODE)),)
CHANNEL_CONFIGS := $(CONFIG_$(MODE))
else
$(error MODE is $(MODE), not spec, held or both)
endif
SEGMENTS  ?= 20
RESISTORS ?= r1,r2
PDK_ROOT  ?= /opt/pdk
# sky130A.magicrc reads PDK_ROOT from the environment and otherwise falls
# back to a path under HOME, so the default must reach Magic and signoff
export PDK_ROOT
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3

.PHONY: channel test pytest signoff setup cells layout model spread layout-plot segments plots \
        crossings \
        $(addprefix bench-,$(BENCH_NAMES) $(HELD_BENCHES))

# ----------------------------------------------------------------------------
# Main job: the whole channel at one corner, preamp extracted
# ----------------------------------------------------------------------------

channel: setup cells layout model
	@for config in $(CHANNEL_CONFIGS); do \
	  benches="$(BENCHES)"; \
	  if [ $$config = $(CONFIG_held) ]; then benches="$$benches $(HELD_BENCHES)"; fi; \
	  for bench in $$benches; do \
	    echo "== $$config $$bench"; \
	    signoff sim $$config $$bench --corner $(CORNER) || exit 1; \
	  done; \
	done

# a static pattern rule: make skips the implicit search for a phony target,
# so a plain bench-% rule never ran
$(addprefix bench-,$(BENCH_NAMES)): bench-%: setup cells layout model
	@for config in $(CHANNEL_CONFIGS); do \
	  echo "== $$config $*"; \
	  signoff sim $$config $* --corner $(CORNER) || exit 1; \
	done

# gate_ref's decks run in the held mode only
$(addprefix bench-,$(HELD_BENCHES)): bench-%: setup cells layout model
	signoff sim $(CONFIG_held) $* --corner $(CORNER)

# amp2 with R1 and R2 in $(SEGMENTS) segments against cells/amp2.spice
segments: setup cells
	$(PYTHON) tools/segment_variant.py --segments $(SEGMENTS) --resistors $(RESISTORS) --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges
crossings: setup cells layout model
	$(PYTHON) tools/crossings.py

# 64 channels on the low cut-off model at three corners, trimmed; the record
# goes to runs/spread.txt and runs/spread.csv
spread: setup cells layout model
	$(PYTHON) -m lenbandtrim.spread

# datasheet curves from the last signoff run
plots:
	$(PYTHON) tools/plots.py

# ----------------------------------------------------------------------------
# Set-up, generated netlists and the drawn core
# ----------------------------------------------------------------------------

setup: build/setup.stamp

build/setup.stamp: tools/setup.sh requirements.txt
	bash tools/setup.sh
	@mkdir -p build && touch $@

cells: cells/trim_dac.spice cells/vcm.spice

cells/trim_dac.spice: tools/gen_trim_dac.py
	$(PYTHON) tools/gen_trim_dac.py > $@

cells/vcm.spice: tools/gen_vcm.py
	$(PYTHON) tools/gen_vcm.py > $@

# the drawn blocks, one script each in layout/, all sourcing layout/lib.tcl
LAYOUTS := preamp bias vcm gate_ref trim_dac amp2

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/layout/$*.log; exit 1; }

# the low cut-off model, compiled from source; the .osdi is never committed
model: build/models/lowcut.osdi

build/models/lowcut.osdi: models/lowcut.va
	@mkdir -p build/models
	openvaf models/lowcut.va -o $@ > build/models/openvaf.log 2>&1 || { cat build/models/openvaf.log; exit 1; }
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# every drawn block's PNG in doc/plots: preamp_layout.png, layout_NAME.png
layout-plot: layout
	$(PYTHON) layout/plot.py
	@for cell in $(filter-out preamp,$(LAYOUTS)); do \
	  $(PYTHON) layout/plot.py --gds build/layout/$$cell.gds --cell $$cell \
	    --out doc/plots/layout_$$cell.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup pytest signoff

pytest: setup model
	$(PYTHON) -m pytest -q tests

signoff: setup cells layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
