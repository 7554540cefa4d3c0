# kuballast build

PYTHON ?= python3.13
VENV := .venv
PY := $(VENV)/bin/python
ROW_CELLS := kuio_pre_nand2 kuio_pre_nor2
BLOCKS := kuio_drv_npbal
DRIVER_FIGURES := doc/cells/kuio_drv_npbal_figures.csv
SIGNOFF_LOG := build/signoff.out
BANK_CORE := build/bank_core
BANK_CORE_RESULTS := $(BANK_CORE)/results/ihp-sg13g2/kuio_bank_core/base

# print a stage's elapsed time after its commands
define timed
	@start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1) took $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all cells extract nwell_lvs own_extract ballast padcap standins spec characterize verilog placements views datasheets bank_core sta probe electromigration tb tb_routed test signoff check clean

all: verilog

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(call timed,row cells,rm -rf build/rowcells build/gds build/lef && $(PY) -m kuballast.rowcells.generate $(ROW_CELLS))
	$(call timed,blocks,$(PY) -m kuballast.blocks.driver && $(PY) -m kuballast.blocks.join)

# write the netlists that signoff simulates, for the characteriser; the NWell-ballasted
# driver is left out, because Magic joins its drains to PAD through the bridge wells
extract: cells
	$(call timed,extraction,rm -rf build/extracted && signoff extract signoff/kuio.toml $(ROW_CELLS))

# compare each ballasted driver with its CDL in the kit's LVS runset with the NWell bridge step,
# and write the own netlist that its extracted entry names
nwell_lvs: cells
	$(call timed,NWell bridge LVS,rm -rf build/lvs build/own && $(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.nwell_lvs run $(block) --own &&) true)

# add to each own netlist the wiring capacitance that Magic finds on a copy of the layout
# without the bridge wells, and the island diodes
own_extract: nwell_lvs
	$(call timed,own extraction,rm -rf build/extract && $(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.own_extract $(block) &&) true)

# measure each finger's ballast from the layout at every corner, against the spread row
ballast: $(VENV)/installed $(BLOCK_GDS)
	$(call timed,ballast check,$(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.ballast build/gds/$(block).gds --row ballast_spread_$(subst kuio_drv_,,$(block)) &&) true)

# compare the driver's PAD capacitance in each corner's Liberty just built with a hand sum over its own netlist
padcap: $(VENV)/installed
	$(call timed,PAD capacitance hand sum,$(PY) -m kuballast.padcap --liberty 'build/lib/kuio_{corner}.lib')

# characterise the row cells on signoff's extraction and the drivers on their own netlists
characterize: extract own_extract
	$(call timed,characterisation,rm -rf build/characterize build/lib && \
		$(PY) -m kuballast.characterize $(ROW_CELLS) $(BLOCKS))

verilog: characterize
	$(call timed,verilog,rm -rf build/verilog && $(PY) -m kuballast.views.verilog build/lib/kuio_tt.lib build/verilog \
		$(foreach cell,$(ROW_CELLS) $(BLOCKS),cells/$(cell).cdl))

# choose new placements for the row cells, or only for CELLS, and keep them in cells/
CELLS ?= $(ROW_CELLS)

placements: $(VENV)/installed
	@unknown="$(filter-out $(ROW_CELLS),$(CELLS))"; if [ -n "$$unknown" ] || [ -z "$(strip $(CELLS))" ]; then \
		echo "error: CELLS='$(CELLS)' must name row cells of this library: $(ROW_CELLS)" >&2; exit 2; fi
	$(PY) -m kuballast.rowcells.generate --place $(CELLS)

# copy freshly built views and bench figures over the committed ones, and write the datasheets from them
views: all
	$(PY) -m kuballast.specrun $(BLOCKS)
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/spec/values.csv $(DRIVER_FIGURES)
	$(PY) -m kuballast.datasheet $(BLOCKS) --waves 'build/spec/toggle_{variant}/{corner}/toggle_best.txt'
	$(MAKE) --no-print-directory datasheets

# place and route the core block with the committed row-cell views and the GDS just built
ROW_GDS := $(foreach cell,$(ROW_CELLS),build/gds/$(cell).gds)

$(ROW_GDS) &:
	$(MAKE) --no-print-directory cells

BLOCK_GDS := $(foreach block,$(BLOCKS),build/gds/$(block).gds)

$(BLOCK_GDS) &:
	$(MAKE) --no-print-directory cells

bank_core: $(ROW_GDS)
	$(call timed,bank core flow,flow/bank_core/run.sh $(BANK_CORE))

# time the routed core block at every corner of the specification, with its SPEF;
# the synchronisers' first flops take rx asynchronously, so their D inputs stay untimed
BANK_CORE_UNTIMED := 4

sta: $(VENV)/installed
	$(call timed,static timing,$(PY) -m kuballast.sta --design kuio_bank_core \
		--netlist $(BANK_CORE_RESULTS)/6_final.v --spef $(BANK_CORE_RESULTS)/6_final.spef \
		--sdc $(BANK_CORE_RESULTS)/6_final.sdc --liberty 'lib/kuio_{corner}.lib' --work build/sta/bank_core \
		--untimed $(BANK_CORE_UNTIMED))

# simulate the driver's CDL and its drawn island diodes beside the kit's IOPadOut16mA:
# PAD current at tt and toggle rate at ss
probe: $(VENV)/installed $(BLOCK_GDS)
	$(call timed,driver probe,$(PY) -m kuballast.blocks.probe)

# hold every driver's output path to its rated current at the kit's current densities,
# across the lines and cut arrays that its generator declares
electromigration: $(VENV)/installed $(BLOCK_GDS)
	$(call timed,conductor check,$(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.electromigration build/gds/$(block).gds build/gds/$(block).lines.json &&) true)

# stand in for signoff's logic and arcs checks of the NWell-ballasted drivers: walk every legal
# move and re-simulate each Liberty arc at one grid point on the own netlist, at every corner
standins: $(VENV)/installed
	$(call timed,logic stand-in,$(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.standins logic $(block) --liberty 'build/lib/kuio_{corner}.lib' &&) true)
	$(call timed,arcs stand-in,$(foreach block,$(BLOCKS),\
		$(PY) -m kuballast.standins arcs $(block) --liberty 'build/lib/kuio_{corner}.lib' &&) true)

# run every bench of the NWell-ballasted drivers at every corner on their own netlists, against
# the specification's rows, and hold the committed figures that the datasheets read to the run
spec: $(VENV)/installed
	$(call timed,bench decks,$(PY) -m kuballast.benches write --check)
	$(call timed,spec runner,$(PY) -m kuballast.specrun $(BLOCKS) --committed $(DRIVER_FIGURES))

# run the core block's testbench on its RTL, then on the routed netlist
tb:
	$(call timed,rtl testbench,tb/run_bank_core.sh build/tb/rtl rtl/kuio_bank_core.v)

tb_routed:
	$(call timed,routed netlist testbench,tb/run_bank_core.sh build/tb/routed $(BANK_CORE_RESULTS)/6_final.v)

datasheets: $(VENV)/installed
	$(PY) -m kuballast.datasheet $(ROW_CELLS) $(BLOCKS)

test: $(VENV)/installed
	$(call timed,unit tests,$(PY) -m pytest -v)

# pass only on a last line of SIGNOFF PASS or SIGNOFF OPEN
signoff:
	$(call timed,signoff run,signoff run signoff/kuio.toml > $(SIGNOFF_LOG) 2>&1; cat $(SIGNOFF_LOG); \
		tail -n 1 $(SIGNOFF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)')

check: all
	$(MAKE) --no-print-directory electromigration
	$(MAKE) --no-print-directory ballast
	$(MAKE) --no-print-directory padcap
	$(MAKE) --no-print-directory standins
	$(MAKE) --no-print-directory spec
	$(MAKE) --no-print-directory bank_core
	$(MAKE) --no-print-directory sta
	$(MAKE) --no-print-directory probe
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory tb
	$(MAKE) --no-print-directory tb_routed
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
