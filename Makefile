# cusp-glitch: `make test` is what CI runs; `make char` is the characterisation run (not built yet).
VENV ?= .venv
PY := $(VENV)/bin/python

$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'

.PHONY: test char
test: $(PY)
	$(PY) -m pytest -q tests
	@echo "== signoff/pending: what is not built or not met yet"
	@cat signoff/pending

char: $(PY)
	@echo "cusp char is not built yet: see signoff/pending (cusp:char:*)" >&2
	@exit 2
