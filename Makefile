# ----------------------------------------------------------------------------
# Makefile  SKYDSA tests, benches and tables
# ----------------------------------------------------------------------------
CONFIG  := signoff/skydsa.toml
CORNER  ?= tt
BENCHES := sp64 nf settle iq func p1db model \
           cell_att05 cell_att1 cell_att2 cell_att4 cell_att8 cell_att16 cell_drv

.PHONY: test pytest signoff tables $(BENCHES)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sp64 CORNER=fast_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

tables:
	python3 tools/sizing.py
