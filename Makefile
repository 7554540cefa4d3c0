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

.PHONY: all cells extract characterize verilog placements views datasheets test signoff check clean

all: verilog

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(call timed,row cells,rm -rf build/rowcells build/gds build/lef && $(PY) -m kuballast.rowcells.generate $(ROW_CELLS))

# write the netlists that signoff simulates, for the characteriser
extract: cells
	$(call timed,extraction,rm -rf build/extracted && signoff extract signoff/kuio.toml)

characterize: extract
	$(call timed,characterisation,rm -rf build/characterize build/lib && $(PY) -m kuballast.characterize $(ROW_CELLS))

verilog: characterize
	$(call timed,verilog,rm -rf build/verilog && $(PY) -m kuballast.views.verilog build/lib/kuio_tt.lib build/verilog \
		$(foreach cell,$(ROW_CELLS),cells/$(cell).cdl))

# let lclayout place the row cells anew and keep the placements in cells/
placements: $(VENV)/installed
	$(PY) -m kuballast.rowcells.generate --place $(ROW_CELLS)

# copy freshly built views over the committed ones, and write the datasheets from them
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(MAKE) --no-print-directory datasheets

datasheets: $(VENV)/installed
	$(PY) -m kuballast.datasheet $(ROW_CELLS)

test: $(VENV)/installed
	$(call timed,unit tests,$(PY) -m pytest -q)

# pass only on a last line of SIGNOFF PASS or SIGNOFF OPEN
signoff:
	$(call timed,signoff run,signoff run signoff/kuio.toml > $(SIGNOFF_LOG) 2>&1; cat $(SIGNOFF_LOG); \
		tail -n 1 $(SIGNOFF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)')

check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
