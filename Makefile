# ----------------------------------------------------------------------------
# Makefile    lenbandtrim benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG   := signoff/lenbandtrim.toml
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := supply preamp_loop amp2_loop trim channel_ac channel_tran noise temperature
CORNER   ?= tt
SEGMENTS ?= 20
RESISTORS ?= r1,r2

.PHONY: channel test pytest signoff cells segments plots $(addprefix bench-,$(BENCHES))

# ----------------------------------------------------------------------------
# Main job: the whole channel at one corner
# ----------------------------------------------------------------------------

channel: cells
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

bench-%: cells
	signoff sim $(CONFIG) $* --corner $(CORNER)

# amp2 with R1 and R2 in $(SEGMENTS) segments against cells/amp2.spice
segments: cells
	python3 tools/segment_variant.py --segments $(SEGMENTS) --resistors $(RESISTORS) --corner $(CORNER)

# datasheet curves from the last signoff run
plots:
	python3 tools/plots.py

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------

cells: cells/trim_dac.spice cells/vcm.spice

cells/trim_dac.spice: tools/gen_trim_dac.py
	python3 tools/gen_trim_dac.py > $@

cells/vcm.spice: tools/gen_vcm.py
	python3 tools/gen_vcm.py > $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: cells
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
