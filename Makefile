PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
SAMPLE := mux2i_1,ebufn_4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lib sample test unit signoff midpoints refine classes clean

# the project runs from its own folder, not from the venv, so a copy of it runs its own code
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lib: $(VENV)/installed
	$(PY) -m salix pincap --corner $(CORNER) --jobs $(JOBS)

# the CI sample of signoff/pincap.toml, written from the runs of the six-cell build
sample: lib
	$(PY) -m salix pincap --corner $(CORNER) --cells $(SAMPLE) --library salix_pincap --jobs $(JOBS)

unit: $(VENV)/installed
	$(PY) -m pytest -q tests

# every configuration runs, and the target fails when any of them fails
signoff: lib sample
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

midpoints: lib
	$(PY) -m salix midpoints --corner $(CORNER) --jobs $(JOBS)

refine: $(VENV)/installed
	$(PY) -m salix pincap --refine --corner $(CORNER) --jobs $(JOBS)

classes: lib
	$(PY) -m salix classes --corner $(CORNER)

clean:
	rm -rf build
