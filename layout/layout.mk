# Drawn cells, written by the gdstk script

.PHONY: layout layout-plot

# The script runs in about a second, so it runs every time. A planted fault then
# never meets a GDS that looks newer than the patched script.
layout:
	$(PYTHON) layout/kahu_core.py

# picture of the drawn cells for the README, outside CI
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot_cells.py doc/layout.png
