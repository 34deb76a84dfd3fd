PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

.PHONY: lib test unit signoff midpoints clean

# the project runs from its own folder, not from the venv, so a copy of it runs its own code
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lib: $(VENV)/installed
	$(PY) -m salix pincap --corner $(CORNER) --jobs $(JOBS)

unit: $(VENV)/installed
	$(PY) -m pytest -q tests

signoff: lib
	signoff run signoff/pincap.toml

test: unit signoff

midpoints: lib
	$(PY) -m salix midpoints --corner $(CORNER) --jobs $(JOBS)

clean:
	rm -rf build
