# ----------------------------------------------------------------------------
# Makefile  SKYDSA tests, benches and tables
# ----------------------------------------------------------------------------
CONFIG    := signoff/skydsa.toml
CROSSINGS := tools/crossings.toml
CORNER    ?= tt
BENCHES   := sp64 nf settle iq func p1db model \
             cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv
CELLS     := cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv

.PHONY: test pytest signoff tables plots p1db_sweep crossings gds layout_plots $(BENCHES)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sp64 CORNER=fast_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# recorded compression sweep, no row
p1db_sweep:
	signoff sim $(CONFIG) p1db_sweep --corner tt,slow_hot --out build/signoff/p1db_sweep

# corner crossings outside CI
crossings:
	signoff sim $(CROSSINGS) $(CELLS) sp64 model --corner fast_cold_wcs,fast_hot_low,slow_cold_bcs

tables:
	python3 tools/sizing.py

# datasheet curves from the last signoff run
plots:
	python3 tools/plots.py --label "$(LABEL)"

# drawn leaf cells into build/gds
gds:
	python3 tools/layout.py

layout_plots: gds
	python3 tools/layout_plot.py
