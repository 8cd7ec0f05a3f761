# turtau: generated cells, one bench at one corner, tests and the whole sign-off

PYTHON ?= python3
CONFIG := signoff/turtau.toml
CORNER ?= tt
BENCHES := ac tempco noise supply startup loop function cmrr swing

.PHONY: setup cells test signoff check gmid clean layout layout-plot crossings $(BENCHES)

setup:
	bash .ci/install

cells:
	$(PYTHON) cells/gen_caps.py
	$(PYTHON) cells/gen_pr.py
	$(PYTHON) cells/gen_sbcs.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/pr_core.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test signoff

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

layout:
	$(PYTHON) layout/pr_core.py

layout-plot:
	$(PYTHON) layout/plot_pr_core.py

crossings:
	$(PYTHON) tools/crossings.py

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

clean:
	rm -rf build
