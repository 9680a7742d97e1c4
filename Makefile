# ----------------------------------------------------------------------------
# Makefile  SKYDSA tests, benches and tables
# ----------------------------------------------------------------------------
CONFIG    := signoff/skydsa.toml
SPIRALS   := dsa_ind_line dsa_ind_line2 dsa_ind_trim dsa_ind_port dsa_ind_arm
LEAVES    := dsa_shunt05 dsa_shunt1 dsa_shunt2 dsa_pi4 dsa_pi8 dsa_spdt16 dsa_thru16 dsa_pad16 dsa_drv $(SPIRALS)
CROSSINGS := tools/crossings.toml
CORNER    ?= tt
SMALLEST  ?= slow_hot
BOUNDS    ?= slow_hot,fast_cold
MOVES     := l+ l- r+ r- c+ c-
MODEL_RUN ?= build/signoff/skydsa/spec/model
BENCHES   := sp64 nf settle iq func p1db model serial ctrl_bridge \
             cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv \
             leaf_shunt05 leaf_shunt1 leaf_shunt2 leaf_pi4 leaf_pi8 leaf_spdt16 leaf_thru16 leaf_pad16
LARGE     := dsa_att4 dsa_att8 dsa_att16
CELLS     := cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv

.PHONY: test pytest gds spirals cells_drc coupling coupled_cell ctrl ctrl_netlist ctrl_sim signoff tables plots layout_plots p1db_sweep crossings model_mismatch model_states spiral_bounds $(BENCHES)

# The tests, the spirals, the large cells' DRC and the control block's flow are
# independent, so they run side by side before signoff.
test:
	$(MAKE) --jobs=4 pytest spirals cells_drc ctrl
	$(run_signoff)

pytest:
	python3 -m pytest -q tests

# drawn leaf cells into build/gds
gds:
	python3 tools/layout.py

# the large cells as abutted leaves, through the kit's DRC
cells_drc: gds
	tools/cell_drc.sh $(LARGE)

# mutual inductance of the spirals placed in each large cell, recorded
coupling: gds
	for cell in $(LARGE); do python3 -m skydsa.coupling build/gds/$$cell.gds --cell $$cell || exit 1; done

# recorded run of the 16 dB cell with and without its spirals' coupling
coupled_cell: spirals
	signoff sim $(CONFIG) cell_att16 --corner tt,slow_hot,slow_cold,fast_cold,cross_hot
	python3 tools/coupled_cell.py

# the spirals' own extracted netlists, from their GDS
spirals: gds
	mkdir -p build/spirals
	for cell in $(SPIRALS); do python3 -m skydsa.spiral build/gds/$$cell.gds --out build/spirals/$$cell.spice || exit 1; done

# the control block through the stock flow into build/ctrl, with its SPICE
# netlist and its Icarus build for the benches
ctrl:
	tools/ctrl_flow.sh

# spice/dsa_ctrl.sp from the last make ctrl
ctrl_netlist:
	python3 tools/ctrl_netlist.py

# the control block's testbenches on the RTL
ctrl_sim:
	tools/ctrl_sim.sh

# every configuration in signoff/, the whole circuit first
define run_signoff
	signoff run $(CONFIG)
	for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml || exit 1; done
endef

signoff: spirals ctrl
	$(run_signoff)

# one bench at one corner, e.g. make sp64 CORNER=fast_cold
$(BENCHES): spirals
	test -f build/ctrl/dsa_ctrl_cosim.vvp || $(MAKE) ctrl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# recorded compression sweep, no row
p1db_sweep: spirals
	signoff sim $(CONFIG) p1db_sweep --corner tt,slow_hot --out build/signoff/p1db_sweep

# recorded mismatch run of the model at the corner of its smallest step
model_mismatch: spirals
	signoff sim $(CONFIG) model --corner $(SMALLEST) --samples 20 --out build/signoff/model_mismatch

# the cascade model's 64 states at one corner from the cells of the last signoff run, into build/model/$(CORNER)
model_states:
	python3 -m skydsa.model --corner $(CORNER) --run $(MODEL_RUN)

# recorded run with every spiral's L, R or C moved by the method's error bound, and with
# the chip's back side floating, at the corners of the worst RMS amplitude error and of
# the smallest step (BOUNDS)
spiral_bounds: spirals
	for move in $(MOVES) floating; do \
	    mkdir -p build/spirals_$$move; \
	    if [ $$move = floating ]; then option="--backside floating"; else option="--move $$move"; fi; \
	    for cell in $(SPIRALS); do python3 -m skydsa.spiral build/gds/$$cell.gds $$option --out build/spirals_$$move/$$cell.spice > /dev/null || exit 1; done; \
	    signoff sim $(CONFIG) sp64 model -D spirals=build/spirals_$$move --corner $(BOUNDS) --samples 0 --out build/signoff/spiral_bounds_$$move || exit 1; \
	done

# corner crossings outside CI
crossings: spirals
	test -f build/ctrl/dsa_ctrl_cosim.vvp || $(MAKE) ctrl
	signoff sim $(CROSSINGS) $(CELLS) sp64 model --corner fast_cold_wcs,fast_hot_low,slow_cold_bcs

tables:
	python3 tools/sizing.py

# datasheet curves from the last signoff run and the recorded sweep
plots:
	python3 tools/plots.py --label "$(LABEL)" --sweep-label "$(SWEEP_LABEL)"

layout_plots: gds
	python3 tools/layout_plot.py
