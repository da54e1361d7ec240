# LAYOUT

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_BUILD_DIR := build/layout

.PHONY: layout layout-png

layout: build/gds/tarcab_core.gds

# the kit's PCells, one device at a time
$(LAYOUT_BUILD_DIR)/devices.gds: layout/pcells.py
	mkdir -p $(@D)
	rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=$@ -r layout/pcells.py
	test -s $@

build/gds/tarcab_core.gds: layout/tarcab_core.py $(LAYOUT_BUILD_DIR)/devices.gds
	mkdir -p $(@D)
	$(PYTHON) layout/tarcab_core.py --devices $(LAYOUT_BUILD_DIR)/devices.gds --out $@

layout-png: build/gds/tarcab_core.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$< -rd png=doc/layout_core.png \
	  -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd width=900 -rd height=560 -r layout/render.py
