# ---------------------------------------------------------------------------
# Makefile    simulation, tests and generated files of Deserfront
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/deserfront.toml
CORNER  ?= typ

.PHONY: sim test pytest signoff logic tables prbs bench clean

# main job at typical: transimpedance, bandwidth and the eye
sim:
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) eye --corner $(CORNER)

# measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=noise CORNER=slow_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	bash benches/logic.sh

# generated files
tables:
	$(PYTHON) tools/npn_tables.py --out doc/devices --jobs 2

prbs:
	$(PYTHON) -m measure.prbs benches/prbs7_iph.spice

clean:
	rm -rf build spec
