# ==============================================================================
# rules.mk  Drawn layout of the pole section
# ==============================================================================

PYTHON_EXE ?= $(PYTHON)
LAYOUT_GDS := build/gds/cpole.gds
LAYOUT_PNG := doc/cpole_layout.png

# The script takes seconds, so the layout is always drawn afresh.
.PHONY: layout layout-png
layout:
	$(PYTHON) layout/cpole.py --out $(LAYOUT_GDS)

# The picture in doc/ is committed; redraw it after a layout change.
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)
