# ==============================================================================
#  Makefile    Drawing, testing and sign-off of the oddrail library
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := hv_inv_x1 hv_tap hv_fill1 hv_nand2_x1 hv_xor2_x1 sabl_and2_x1 sabl_xor2_x1
EXTRA_CELLS := sabl_or2_x1 sabl_oa21_x1 sabl_xor3_x1 sabl_ao21_x1
REBUILT := build/rebuilt/views
EXTRA   := build/extra
BLOCK   := build/block
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt
TECH_LEF     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
JOBS    ?= $(shell nproc)
CORNERS ?= typ slow
LIB_VIEWS ?= views

.PHONY: setup cells extra views lib libcheck kitref energycheck energydoc block pictures test mutants signoff clean

# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------

setup:
	bash scripts/setup.sh

# GDS goes to build/gds; the views are written beside it for the rebuilt
# check.  One Magic a cell, as many at a time as there are cores; every
# cell is tried, and the log of each one that fails is printed.
cells: setup
	rm -rf $(REBUILT) build/cells
	mkdir -p build/cells
	@for cell in $(CELLS); do test -f cells/$$cell.tcl || \
		{ echo "make cells: CELLS names $$cell, but there is no recipe cells/$$cell.tcl"; exit 1; }; done
	printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I{} sh -c \
		'OD_CELLS={} OD_VIEWS=$(REBUILT) $(MAGIC) oddrail.tcl </dev/null \
		> build/cells/{}.log 2>&1 || echo {} >> build/cells/failed'
	@sed -n '/od: synth/p' build/cells/*.log
	@if [ -s build/cells/failed ]; then for cell in $$(cat build/cells/failed); do \
		echo "make cells: $$cell failed:"; tail -n 20 build/cells/$$cell.log; done; exit 1; fi
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done

# Further functions of the synthesis study, one Magic a cell; a cell that
# can't be drawn is listed in build/extra/misses with its reason and the
# rest go on.  A name without a recipe stops the target before drawing.
extra: setup
	@for cell in $(EXTRA_CELLS); do test -f cells/$$cell.tcl || \
		{ echo "make extra: EXTRA_CELLS names $$cell, but there is no recipe cells/$$cell.tcl"; exit 1; }; done
	rm -rf $(EXTRA)
	mkdir -p $(EXTRA)/logs
	printf '%s\n' $(EXTRA_CELLS) | xargs -P $(JOBS) -I{} sh -c \
		'OD_CELLS={} OD_VIEWS=$(EXTRA)/views OD_BUILD=$(EXTRA) $(MAGIC) oddrail.tcl </dev/null \
		> $(EXTRA)/logs/{}.log 2>&1 || echo {} >> $(EXTRA)/misses'
	@sed -n '/od: synth/p' $(EXTRA)/logs/*.log
	@if [ -s $(EXTRA)/misses ]; then for cell in $$(cat $(EXTRA)/misses); do \
		echo "make extra: not drawn: $$cell: $$(grep -h '^oddrail.tcl: ' $(EXTRA)/logs/$$cell.log | tail -n 1 | cut -c 14-)"; done; fi

# Renew the committed views from a fresh drawing and characterisation; the
# new views are copied beside the old ones before they take their place
views: cells
	$(MAKE) lib LIB_VIEWS=$(REBUILT)
	rm -rf views.new
	cp -r $(REBUILT) views.new
	rm -rf views
	mv views.new views

# ------------------------------------------------------------------------------
#  Liberty
# ------------------------------------------------------------------------------

# The block and the Liberty take the GDS that make cells last wrote, and
# draw the cells only where none is there
CELL_GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)

$(CELL_GDS) &:
	$(MAKE) cells

# signoff extract writes the netlists that the characteriser simulates;
# the Liberty goes to $(LIB_VIEWS)/lib and the specify blocks of the
# models in $(LIB_VIEWS)/verilog follow its typical tables
lib: setup $(CELL_GDS)
	/usr/bin/time -f 'make lib: %e s wall, %U s user and %S s system CPU' sh -c '\
		signoff extract signoff/oddrail.toml $(CELLS) && \
		tclsh char/char.tcl -cells "$(CELLS)" -corners "$(CORNERS)" -jobs $(JOBS) -views $(LIB_VIEWS)'

# Second simulations of the committed typical Liberty: a deck of its own
# of hv_inv_x1 (delays, energy and the load's C V^2) and one late-input arc
# of sabl_and2_x1, which signoff does not simulate
libcheck: setup
	python3 bench/char_check/check.py
	python3 bench/char_check/sabl_late.py

# ------------------------------------------------------------------------------
#  Energy study
# ------------------------------------------------------------------------------

# The energy bench on the kit's NAND and XOR at 1.2 V, driven by the kit's
# inverter; signoff extract writes their netlists
kitref: setup
	signoff extract signoff/oddrail.toml sg13g2_nand2_1 sg13g2_xor2_1 sg13g2_inv_1
	python3 bench/energy/kit.py

# One-point checks of the energy bench on the extracted sabl_and2_x1
energycheck: setup $(CELL_GDS)
	signoff extract signoff/oddrail.toml sabl_and2_x1
	python3 bench/energy/check.py --netlist build/extracted/sabl_and2_x1.spice

# Tables and plot of the datasheet from the last signoff run and kitref;
# RUN names that run in the text.  The plot runs under the system Python,
# where the set-up installs matplotlib.
energydoc: setup
	@test -n "$(RUN)" || { echo "make energydoc: RUN must name the signoff run, e.g. RUN='signoff run of commit abc1234'"; exit 1; }
	python3 bench/energy/table.py --signoff build/signoff/oddrail/spec --kit build/energy/kit \
		--run "$(RUN)" --out doc/energy.rst
	/usr/bin/python3 bench/energy/plot.py --out doc/energy.png \
		build/signoff/oddrail/spec/energy_*/*/command.log build/energy/kit/*/*/figures.txt

# ------------------------------------------------------------------------------
#  Routed block
# ------------------------------------------------------------------------------

# OpenROAD places and routes the committed LEF views; the merge puts the
# freshly written cell GDS under the routed DEF
block: $(CELL_GDS)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	cd $(BLOCK) && BLOCK_ROOT=$(CURDIR) BLOCK_OUT=$(CURDIR)/$(BLOCK) JOBS=$(JOBS) \
		openroad -no_init -exit $(CURDIR)/block/block.tcl > openroad.log 2>&1 || \
		{ tail -n 40 openroad.log; echo "make block: OpenROAD failed, see $(BLOCK)/openroad.log"; exit 1; }
	@grep -E '^(access|block):' $(BLOCK)/openroad.log
	$(PYTHON_EXE) block/merge.py --def $(BLOCK)/6_final.def --tech $(KLAYOUT_TECH) \
		--top oddrail_block --out $(BLOCK)/6_final.gds --lef $(TECH_LEF) \
		$(foreach lef,$(wildcard views/lef/*.lef),--lef $(lef)) \
		$(foreach cell,$(CELLS),--gds build/gds/$(cell).gds)
	cd $(BLOCK) && BLOCK_OUT=$(CURDIR)/$(BLOCK) openroad -no_init -exit $(CURDIR)/block/pairs.tcl > rcx.log 2>&1 || \
		{ tail -n 20 rcx.log; echo "make block: OpenRCX failed, see $(BLOCK)/rcx.log"; exit 1; }
	python3 block/pairs.py --netlist block/oddrail_block.v --spef $(BLOCK)/6_final.spef > $(BLOCK)/pairs.txt
	@cat $(BLOCK)/pairs.txt
	python3 block/pairs_estimate.py --netlist block/oddrail_block.v --def $(BLOCK)/6_final.def \
		--spef $(BLOCK)/6_final.spef --lef $(TECH_LEF) --misses block/estimate.misses > $(BLOCK)/pairs_estimate.txt || \
		{ cat $(BLOCK)/pairs_estimate.txt; echo "make block: LEF estimate of the pair ground caps failed"; exit 1; }
	@cat $(BLOCK)/pairs_estimate.txt

# ------------------------------------------------------------------------------
#  Pictures
# ------------------------------------------------------------------------------

LAYER_PROPS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Cell pictures with the kit's layer colours and a scale bar
pictures: cells
	$(PYTHON_EXE) scripts/pictures.py --lyp $(LAYER_PROPS) --out build/pictures \
		$(foreach cell,$(CELLS),build/gds/$(cell).gds)

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

# JOBS bounds the Magic processes that the suites start
test: setup
	python3 -m unittest discover -s tests -p 'balance_test.py'
	python3 -m unittest discover -s tests -p '*pairs_test.py'
	python3 -m unittest discover -s bench/energy -p '*_test.py'
	python3 -m unittest discover -s bench/char_check -p '*_test.py'
	python3 -m unittest discover -s bench/logic -p '*_test.py'
	python3 -m unittest discover -s scripts -p 'timing_table_test.py'
	$(MAGIC) bench/balance/wire_check.tcl </dev/null
	JOBS=$(JOBS) $(MAGIC) tests/all.tcl </dev/null

# Each mutant of tests/mutants is planted in a copy, where make test must fail
mutants: setup
	bash tests/mutants/run.sh

signoff: block
	signoff run signoff/oddrail.toml

clean:
	rm -rf build
