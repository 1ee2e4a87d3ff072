VENV ?= .venv
PY := $(VENV)/bin/python
CUSP := $(VENV)/bin/cusp
NETLIST_CELLS := dfxtp_4 dfrtp_1 sdfxtp_2 edfxtp_1 dlxtn_1 dlclkp_2

$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'

.PHONY: test char netlists check-netlists report-extraction
test: $(PY)
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory check-netlists
	@echo "== signoff/pending: what is not built or not met yet"
	@cat signoff/pending

# the committed extracted netlists, regenerated
netlists: $(PY)
	$(CUSP) extract $(NETLIST_CELLS) -o lib/netlists

# extract afresh into a scratch folder; any difference from lib/netlists fails
check-netlists: $(PY)
	@d=$$(mktemp -d) && $(CUSP) extract $(NETLIST_CELLS) -o $$d >/dev/null && \
	  if diff -r lib/netlists $$d; then echo "lib/netlists: the six cells extract afresh to the committed files"; rm -rf $$d; \
	  else echo "lib/netlists differs from a fresh extraction (above); run make netlists and commit" >&2; rm -rf $$d; exit 1; fi

# CLK->Q of dfxtp_4 and dfrtp_1, plain and extracted, against the shipped tt tables
report-extraction: $(PY)
	$(PY) -m cusp.report.extraction --corner tt_025C_1v80 -o reports/extraction-tt.md

char: $(PY)
	@echo "cusp char is not built yet: see signoff/pending (cusp:char:*)" >&2
	@exit 2
