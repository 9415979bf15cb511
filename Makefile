# yucsize build
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 /usr/local/bin/python3.12 /usr/bin/python3.12))
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache

.PHONY: all env test

all: env

# Create the environment
env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	@test -n "$(PY312)" || { echo "no Python 3.12 interpreter found; set PY312"; exit 1; }
	$(PY312) -m venv build/boot
	build/boot/bin/pip install -q uv
	build/boot/bin/uv venv --allow-existing --python $(PY312) $(VENV)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) build/boot/bin/uv pip install -q -e '.[test]'
	touch $@

test: env
	$(PY) -m pytest -q
