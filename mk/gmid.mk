# GM/ID TABLES

PYTHON ?= python3
GMID_DIR ?= build/gmid

.PHONY: gmid
gmid:
	$(PYTHON) -m tarcab.gmid --dir $(GMID_DIR) run
