PYTHON ?= python3
CONFIG := signoff/lane.toml
LANE_TT := build/signoff/lane.sim.lane/spec/lane/tt

.PHONY: setup lane test pytest signoff trims channel clean

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

lane: setup
	signoff sim $(CONFIG) lane --corner tt
	@mkdir -p doc/plots
	cp $(LANE_TT)/eye.png doc/plots/eye_tt.png

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

trims: setup
	$(PYTHON) bench/trim_dcc.py
	$(PYTHON) bench/trim_sst.py

channel: setup
	$(PYTHON) bench/channel.py --write

clean:
	rm -rf build
