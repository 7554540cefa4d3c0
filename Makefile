# kuballast build

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
ROW_CELLS := kuio_pre_nand2 kuio_pre_nor2
SIGNOFF_LOG := build/signoff.out

# print a stage's elapsed time after its commands
define timed
	@start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1) took $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all cells placements views test signoff check clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(call timed,row cells,rm -rf build/rowcells build/gds build/lef && $(PY) -m kuballast.rowcells.generate $(ROW_CELLS))

# let lclayout place the row cells anew and keep the placements in cells/
placements: $(VENV)/installed
	$(PY) -m kuballast.rowcells.generate --place $(ROW_CELLS)

# copy freshly built views over the committed ones
views: cells
	cp build/lef/*.lef lef/

test: $(VENV)/installed
	$(call timed,unit tests,$(PY) -m pytest -q)

# pass only on a last line of SIGNOFF PASS or SIGNOFF OPEN
signoff:
	$(call timed,signoff run,signoff run signoff/kuio.toml > $(SIGNOFF_LOG) 2>&1; cat $(SIGNOFF_LOG); \
		tail -n 1 $(SIGNOFF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)')

check: test cells
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
