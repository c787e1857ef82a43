# ==============================================================================
# rules.mk  Drawn layout of the pole section
# ==============================================================================

LAYOUT_GDS := build/gds/cpole.gds

# The script takes seconds, so the layout is always drawn afresh.
.PHONY: layout
layout:
	$(PYTHON) layout/cpole.py --out $(LAYOUT_GDS)
