# turtau: generated cells, one bench at one corner, tests and the whole sign-off

PYTHON ?= python3
CONFIG := signoff/turtau.toml
CORNER ?= tt
BENCHES := ac tempco noise supply startup loop function cmrr swing setting_step thd model

.PHONY: setup cells test signoff check gmid clean layout layout-plot crossings logic flow record \
	swing-sweep datasheet records datasheet-runs $(BENCHES)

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

logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run.py

# outside CI: the model's long record at tt, one fit at 27 C run at 27 and 70 C, into build/record
record:
	$(PYTHON) model/record.py

# outside CI: swing bench at tt, 1 to 6 mV peak, into build/swing_sweep/swing_sweep.csv
swing-sweep:
	$(PYTHON) tools/swing_sweep.py

# outside CI: transistor records of the offset steps and power-up, with PSRR, input impedance and
# the leakage into Ibias, into build/records
records:
	$(PYTHON) tools/records.py

# outside CI: PSRR, input impedance and the leakage into Ibias alone
datasheet-runs:
	$(PYTHON) tools/records.py psrr zin leak

# tables and plots of the datasheet from the last sign-off run, the long record and the sweep
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/turtau

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

clean:
	rm -rf build
