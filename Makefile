# yucsize build
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 /usr/local/bin/python3.12 /usr/bin/python3.12))
VENV := .venv
PY := $(VENV)/bin/python
SOURCES := $(wildcard yucsize/*.py yucsize/layout/*.py yucsize/equations/*.py yucsize/templates/*)
SWEEP_SOURCES := yucsize/gmid.py yucsize/ngspice.py yucsize/kit.py yucsize/spec.py yucsize/templates/gmid_sweep.sp.j2
TABLES := build/gmid/index.json
BUILT := build/views
RECORD := design/uwb_lna/sizing.yaml
SIZED := $(BUILT)/sizing.yaml
ESTIMATES := design/uwb_lna/estimates.yaml
NETLIST := $(BUILT)/lna_core.spice
INPUT_NETLIST := $(BUILT)/lna_input.spice
MODEL := $(BUILT)/inductor2.spice
BLOCK_NETLIST := $(BUILT)/uwb_lna.spice
BENCHES := op sp ac noise iip3 startup
DECKS := $(BENCHES:%=$(BUILT)/%.sp)
GDS := build/gds/lna_core.gds
INPUT_GDS := build/gds/lna_input.gds
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache

.PHONY: all env sweep size views commit-views layout extract check-guard-ring check-equation7 check-device-noise check-record check-cascade compare test clean

all: env sweep size views layout extract

# Create the environment
env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	@test -n "$(PY312)" || { echo "no Python 3.12 interpreter found; set PY312"; exit 1; }
	$(PY312) -m venv build/boot
	build/boot/bin/pip install -q uv
	build/boot/bin/uv venv --allow-existing --python $(PY312) $(VENV)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) build/boot/bin/uv pip install -q -e '.[test]'
	touch $@

# Sweep the devices
sweep: $(TABLES)

$(TABLES): $(VENV)/.done $(SWEEP_SOURCES) specs/corners.yaml
	$(PY) -m yucsize.gmid

# Size the block into build/views, beside the committed record
size: $(SIZED)

$(SIZED): $(TABLES) $(SOURCES) specs/corners.yaml specs/uwb_lna.yaml $(ESTIMATES)
	$(PY) -m yucsize.size --tables $(dir $(TABLES)) --estimates $(ESTIMATES) --out $@

# Write schematics and netlists from the committed record, never from the tables
views: $(NETLIST) $(INPUT_NETLIST) $(BLOCK_NETLIST) $(DECKS) $(MODEL)

$(NETLIST) $(INPUT_NETLIST) $(BLOCK_NETLIST) $(DECKS) &: $(RECORD) $(VENV)/.done $(SOURCES) specs/uwb_lna.yaml
	$(PY) -m yucsize.views --record $(RECORD) --out $(BUILT)

# Write the spiral model from its formulas
$(MODEL): $(VENV)/.done yucsize/inductor.py yucsize/kit.py
	$(PY) -m yucsize.inductor --out $@

# Refresh the committed record and views from a fresh build
commit-views: size
	cp $(SIZED) $(RECORD)
	$(MAKE) views
	cp $(BUILT)/lna_core.sch design/uwb_lna/lna_core.sch
	cp $(NETLIST) cells/lna_core.spice
	cp $(BUILT)/lna_input.sch design/uwb_lna/lna_input.sch
	cp $(INPUT_NETLIST) cells/lna_input.spice
	cp $(BUILT)/symbols/lna_core.sym $(BUILT)/symbols/lna_input.sym $(BUILT)/uwb_lna.sch design/uwb_lna/
	cp $(BLOCK_NETLIST) cells/uwb_lna.spice
	mkdir -p benches
	cp $(DECKS) benches/
	cp $(MODEL) models/inductor2.spice

# Draw the layouts
layout: $(GDS) $(INPUT_GDS)

$(GDS): $(RECORD) $(VENV)/.done $(SOURCES)
	$(PY) -m yucsize.layout.lna_core --record $(RECORD) --out $@

$(INPUT_GDS): $(RECORD) $(VENV)/.done $(SOURCES)
	$(PY) -m yucsize.layout.lna_input --record $(RECORD) --out $@

# Extract cells with inductors
EXTRACTED := build/extracted/lna_input.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(INPUT_GDS) $(VENV)/.done $(SOURCES)
	$(PY) -m yucsize.extract --gds $(INPUT_GDS) --cell lna_input --ports "RFIN G VSS" --out $@

check-guard-ring: $(VENV)/.done
	$(PY) -m yucsize.guard_ring $(GDS)

# Hold the noise equations against their independent evaluations
check-equation7: $(VENV)/.done
	$(PY) -m pytest -q -s tests/test_equation7.py::test_equation7_matches_minimized_model

check-device-noise: $(VENV)/.done $(TABLES)
	$(PY) -m pytest -q -s tests/test_device_noise.py

# Refuse a committed record that breaks an invariant
check-record: $(VENV)/.done $(TABLES)
	$(PY) -m yucsize check $(RECORD)

# Hold the simulated cascade with a behavioural mixer against Equations 1 and 2
check-cascade: $(VENV)/.done $(NETLIST) $(INPUT_NETLIST) $(BLOCK_NETLIST)
	$(PY) -m yucsize.cascade_bench

# Hold sign-off's schematic figures against the record's predictions
compare: $(VENV)/.done
	$(PY) -m yucsize compare $(RECORD)

test: $(VENV)/.done
	@start=$$(date +%s); $(MAKE) --no-print-directory check-record; status=$$?; echo "check-record took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(PY) -m pytest -q; status=$$?; echo "pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory check-cascade; status=$$?; echo "check-cascade took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/uwb_lna.toml; status=$$?; echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory compare; status=$$?; echo "compare took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
