# ==============================================================================
# cdac.mk   capacitor array schematic generation
# ==============================================================================

cells/cdac/cdac.sch: scripts/cdac_schematic.py
	$(PYTHON) scripts/cdac_schematic.py $@
