# Two commands on a fresh machine: `make build` and `make test`.
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: build test venv

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PY) || $(PY312) -m venv $(VENV)
	$(PY) -m pip install -q uv
	$(VENV)/bin/uv pip install -q --python $(PY) -e '.[test]'
	$(VENV)/bin/uv pip install -q --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

build: venv
	$(VENV)/bin/irtick build

test: venv
	mkdir -p build
	/usr/bin/time -f '%U %S %e' -o build/.build-cost $(VENV)/bin/irtick build
	IRTICK_REFERENCE=1 $(PY) -m pytest -n $(JOBS) --dist loadgroup -q -rA tests
