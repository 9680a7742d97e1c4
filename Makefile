# ----------------------------------------------------------------------------
# Makefile  SKYDSA tests, benches and tables
# ----------------------------------------------------------------------------
CONFIG    := signoff/skydsa.toml
LEAVES    := dsa_shunt05 dsa_shunt1 dsa_shunt2 dsa_drv
CROSSINGS := tools/crossings.toml
CORNER    ?= tt
SMALLEST  ?= slow_hot
MODEL_RUN ?= build/signoff/skydsa/spec/model
BENCHES   := sp64 nf settle iq func p1db model \
             cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv \
             leaf_shunt05 leaf_shunt1 leaf_shunt2
CELLS     := cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv

.PHONY: test pytest gds signoff tables plots layout_plots p1db_sweep crossings model_mismatch model_states $(BENCHES)

test: pytest gds signoff

pytest:
	python3 -m pytest -q tests

# drawn leaf cells into build/gds
gds:
	python3 tools/layout.py

# every configuration in signoff/, the whole circuit first
signoff: gds
	signoff run $(CONFIG)
	for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml || exit 1; done

# one bench at one corner, e.g. make sp64 CORNER=fast_cold
$(BENCHES): gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# recorded compression sweep, no row
p1db_sweep: gds
	signoff sim $(CONFIG) p1db_sweep --corner tt,slow_hot --out build/signoff/p1db_sweep

# recorded mismatch run of the model at the corner of its smallest step
model_mismatch: gds
	signoff sim $(CONFIG) model --corner $(SMALLEST) --samples 20 --out build/signoff/model_mismatch

# the cascade model's 64 states at one corner from the cells of the last signoff run, into build/model/$(CORNER)
model_states:
	python3 -m skydsa.model --corner $(CORNER) --run $(MODEL_RUN)

# corner crossings outside CI
crossings: gds
	signoff sim $(CROSSINGS) $(CELLS) sp64 model --corner fast_cold_wcs,fast_hot_low,slow_cold_bcs

tables:
	python3 tools/sizing.py

# datasheet curves from the last signoff run and the recorded sweep
plots:
	python3 tools/plots.py --label "$(LABEL)" --sweep-label "$(SWEEP_LABEL)"

layout_plots: gds
	python3 tools/layout_plot.py
