PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
SAMPLE := mux2i_1,ebufn_4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_FILES := $(sort $(wildcard $(KIT_LIBERTY)/sky130_fd_sc_hd__*.lib))
KIT_CORNER := $(KIT_LIBERTY)/sky130_fd_sc_hd__$(CORNER).lib
LIBERTY := build/liberty
ROUNDTRIP := $(addprefix $(LIBERTY)/roundtrip/,$(notdir $(KIT_FILES)))
SUBSET := $(LIBERTY)/subset_inv_buf_nand2_$(CORNER).lib
MERGED := $(LIBERTY)/merged_$(CORNER).lib
SCALED := $(LIBERTY)/scaled_$(CORNER).lib
MEASURED := build/lib/salix_pincap_lib_$(CORNER).lib build/lib/salix_pincap_$(CORNER).lib
SUBSET_CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__buf_1,sky130_fd_sc_hd__nand2_1
SYNTH_CELLS := sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__xnor3_1,sky130_fd_sc_hd__ebufn_4
SCALE_ARCS := sky130_fd_sc_hd__mux2i_1 S Y sky130_fd_sc_hd__fa_2 CIN COUT sky130_fd_sc_hd__ebufn_4 TE_B Z

.PHONY: extract lib sample charlib test unit built paths passgate signoff midpoints refine histories classes liberty sta synth clean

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

CELLS := mux2i_1,mux4_2,xnor3_1,fa_2,a311oi_1,ebufn_4

extract: $(VENV)/installed
	$(PY) -m salix extract --cells $(CELLS) --jobs $(JOBS)

lib: extract
	$(PY) -m salix pincap --corner $(CORNER) --jobs $(JOBS)

# the CI sample of signoff/pincap.toml, on the kit's SPICE, where the netlist-reader fault lives
sample: $(VENV)/installed
	$(PY) -m salix pincap --netlist plain --corner $(CORNER) --cells $(SAMPLE) --library salix_pincap --jobs $(JOBS)

unit: $(VENV)/installed
	$(PY) -m pytest -q -m "not built" tests

# tests that read the built library and extractions
built: lib
	$(PY) -m pytest -q -m built tests

# the timed paths of sta/designs/paths.toml, whose 10% gate fails the target
paths: lib
	$(PY) -m salix paths --corner $(CORNER) --jobs $(JOBS) --report build/paths/timed_paths_$(CORNER).md

# device fits and threshold lines of the pass-transistor model, which signoff/passgate.toml judges, then the
# waveform model against ngspice on the unseen points, whose gate fails the target
passgate: $(VENV)/installed
	$(PY) -m salix passgate fit --corner $(CORNER) --jobs $(JOBS) --report build/passgate/passgate_fits_$(CORNER).md
	$(PY) -m salix passgate validate --corner $(CORNER) --jobs $(JOBS) \
	    --report build/passgate/passgate_validation_$(CORNER).md

# every configuration runs, and the target fails when any of them fails
signoff: lib sample passgate
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff built paths liberty sta synth

# the round trip of every kit file, and the subset, merge and scale outputs that sta and synth read
liberty: lib
	@test $(words $(KIT_FILES)) -eq 18 || \
	    { echo "liberty: $(words $(KIT_FILES)) Liberty files under $(KIT_LIBERTY), the kit ships 18"; exit 1; }
	rm -rf $(LIBERTY)
	mkdir -p $(LIBERTY)/roundtrip
	$(PY) -m salix lib roundtrip $(KIT_FILES) --output-dir $(LIBERTY)/roundtrip --jobs $(JOBS) \
	    --report $(LIBERTY)/roundtrip.md
	$(PY) -m salix lib subset $(KIT_CORNER) --cells $(SUBSET_CELLS) --output $(SUBSET)
	$(PY) -m salix lib merge build/lib/salix_pincap_lib_$(CORNER).lib $(SUBSET) --output $(MERGED)
	$(PY) -m salix lib scale $(KIT_CORNER) --time 1ps --capacitance 1fF --output $(SCALED)

sta: liberty sample
	SALIX_STA_LIBERTY="$(ROUNDTRIP) $(SUBSET) $(MERGED) $(SCALED) $(MEASURED)" \
	    sta -no_init -no_splash -exit sta/read_libs.tcl
	$(PY) sta/compare.py paths $(KIT_CORNER) $(LIBERTY)/roundtrip/$(notdir $(KIT_CORNER))
	$(PY) sta/compare.py arcs $(KIT_CORNER) $(SCALED) --arcs "$(SCALE_ARCS)" --slew 50e-12 --load 20e-15

synth: liberty
	$(PY) synth/check.py map $(MERGED) --cells $(SYNTH_CELLS) --output build/synth/small
	$(PY) synth/check.py compare $(KIT_CORNER) $(LIBERTY)/roundtrip/$(notdir $(KIT_CORNER)) \
	    --output build/synth/roundtrip

midpoints: lib
	$(PY) -m salix midpoints --corner $(CORNER) --jobs $(JOBS)

refine: $(VENV)/installed
	$(PY) -m salix pincap --refine --corner $(CORNER) --jobs $(JOBS)

histories: lib
	$(PY) -m salix histories --corner $(CORNER) --jobs $(JOBS)

# both netlist kinds, capacitance only; after make lib the extracted runs come from the cache
classes: extract
	$(PY) -m salix classes --corner $(CORNER) --jobs $(JOBS)

clean:
	rm -rf build

CHARLIB_VENV := build/charlib/venv
# a guard against a hung run of all six cells, which fails the target
CHARLIB_GUARD := 3600

# charlib 1.0.0 imports PySpice, and c4m-pyspice installs as c4m.PySpice, so the venv gets an alias module and a
# .pth file that loads it
$(CHARLIB_VENV)/installed: charlib/pyspice_alias.py
	rm -rf $(CHARLIB_VENV)
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet --disable-pip-version-check charlib==1.0.0 c4m-pyspice==1.4.3.post1
	site="$$($(CHARLIB_VENV)/bin/python -c 'import sysconfig; print(sysconfig.get_path("purelib"))')" && \
	    cp charlib/pyspice_alias.py "$$site/" && echo "import pyspice_alias" > "$$site/pyspice_alias.pth"
	$(CHARLIB_VENV)/bin/python -c 'import PySpice.Spice.Netlist, charlib.characterizer.run'
	touch $@

# outside CI: CharLib's input capacitance of the six cells on the kit's SPICE, beside Salix's
charlib: $(VENV)/installed $(CHARLIB_VENV)/installed
	timeout $(CHARLIB_GUARD) $(CHARLIB_VENV)/bin/python charlib/run.py --cells $(CELLS) --corner $(CORNER) \
	    --jobs $(JOBS)
	$(PY) -m salix charlib --corner $(CORNER) --jobs $(JOBS)
