# ==============================================================================
#  Makefile    Drawing, testing and sign-off of the oddrail library
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := hv_inv_x1 hv_tap
REBUILT := build/rebuilt/views

.PHONY: setup cells views test signoff clean

# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------

setup:
	bash scripts/setup.sh

# GDS goes to build/gds; the views are written beside it for the rebuilt check
cells: setup
	rm -rf $(REBUILT)
	OD_CELLS="$(CELLS)" OD_VIEWS=$(REBUILT) $(MAGIC) oddrail.tcl </dev/null
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done

# Renew the committed views from a fresh drawing
views: cells
	rm -rf views
	cp -r $(REBUILT) views

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

test: setup
	$(MAGIC) tests/all.tcl </dev/null

signoff: cells
	signoff run signoff/oddrail.toml

clean:
	rm -rf build
