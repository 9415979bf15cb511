# yucsize build
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 /usr/local/bin/python3.12 /usr/bin/python3.12))
VENV := .venv
PY := $(VENV)/bin/python
RECORD := design/uwb_lna/sizing.yaml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache

.PHONY: all env sweep size views layout extract check-guard-ring test clean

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
sweep: env
	$(PY) -m yucsize.gmid

# Size the block
size: env
	$(PY) -m yucsize.size

# Write schematics and netlists
views: env
	$(PY) -m yucsize.views --record $(RECORD)

# Draw the layouts
layout: env
	$(PY) -m yucsize.layout.lna_core --record $(RECORD) --out build/gds/lna_core.gds

# Extract cells with inductors
extract: env
	@echo "extract: no cell holds inductors yet, so there is nothing for klayout-pex to extract"

check-guard-ring: env
	$(PY) -m yucsize.guard_ring build/gds/lna_core.gds

test: env
	$(PY) -m pytest -q
	signoff run signoff/uwb_lna.toml

clean:
	rm -rf build
