PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
SAMPLE := mux2i_1,ebufn_4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lib sample test unit signoff midpoints refine histories classes clean

# The checkout goes on the venv's path and each console script of pyproject.toml into its bin, as an editable
# install would place them. pip's editable install needs the wheel package, which the project does not import,
# so it is not fetched. A copy of the project still runs its own code, because python -m puts the folder first.
$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	echo "$(CURDIR)" > "$$($(PY) -c 'import sysconfig; print(sysconfig.get_path("purelib"))')/salix.pth"
	$(PY) -c 'import tomllib, sys; scripts = tomllib.load(open("pyproject.toml", "rb"))["project"]["scripts"]; \
	[print(name, *target.split(":")) for name, target in scripts.items()]' | \
	while read name module function; do \
	    printf '#!%s\nimport sys\nfrom %s import %s\nsys.exit(%s())\n' "$(abspath $(PY))" "$$module" "$$function" "$$function" > $(VENV)/bin/$$name; \
	    chmod +x $(VENV)/bin/$$name; \
	done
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

histories: lib
	$(PY) -m salix histories --corner $(CORNER) --jobs $(JOBS)

classes: lib
	$(PY) -m salix classes --corner $(CORNER)

clean:
	rm -rf build
