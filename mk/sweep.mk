# SRE FACTOR AND TAIL SWEEP
# Outside CI: make m-sweep writes doc/m_sweep.rst and doc/figures/slew_vs_m.png.

SWEEP_DIR := build/sweep
SWEEP_FACTOR_POINTS := design m0 m2 m3 m5 m8
SWEEP_TAIL_POINTS := i10 i20 i30
SWEEP_RECORD = $(PYTHON) -m tarcab.sweep record --runs $(SWEEP_DIR)/runs \
  --factors $(SWEEP_FACTOR_POINTS) --tails $(SWEEP_TAIL_POINTS) --commit $(SWEEP_DIR)/commit \
  --head doc/m_sweep.head --out doc/m_sweep.rst --figure doc/figures/slew_vs_m.png

.PHONY: m-sweep m-sweep-runs m-sweep-record

m-sweep: m-sweep-runs
	$(SWEEP_RECORD)

m-sweep-record:
	$(SWEEP_RECORD)

# Each point's exit status is kept for the record, so a failed point is listed
# there and the record target fails. The tail points change the drawn core, so
# they run its schematic.
m-sweep-runs: layout
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR)/runs
	echo "$(RUN_COMMIT)" > $(SWEEP_DIR)/commit
	$(PYTHON) -m tarcab.sweep variants --out $(SWEEP_DIR)/variants $(SWEEP_FACTOR_POINTS) $(SWEEP_TAIL_POINTS)
	for point in $(SWEEP_FACTOR_POINTS); do \
	  signoff sim mk/sweep.toml step idle -D variant=$$point --corner tt,ss_cold --samples 0 -j 2 \
	    --out $(SWEEP_DIR)/runs/$$point > $(SWEEP_DIR)/runs/$$point.log 2>&1; \
	  echo $$? > $(SWEEP_DIR)/runs/$$point.status; \
	done
	for point in $(SWEEP_TAIL_POINTS); do \
	  signoff sim mk/sweep.toml step idle -D variant=$$point --corner tt --schematic --samples 0 -j 2 \
	    --out $(SWEEP_DIR)/runs/$$point > $(SWEEP_DIR)/runs/$$point.log 2>&1; \
	  echo $$? > $(SWEEP_DIR)/runs/$$point.status; \
	done

# DATASHEET FIGURES
# Each run covers the signoff corners, and the plots pick the worst of them.
# The layout picture is rendered again, so that it matches the commit that its
# caption names. The trim run takes about half an hour on two cores. The
# figures target runs every figure in turn, so that no more than two cores
# are busy.

FIGURES_DIR := build/figures
FIGURE_CORNERS := tt,ss_hot,ss_cold,ff_cold
FIGURE_VCM := 0.95
FIGURE_SAMPLES := 30

# the run of one bench for a figure: $(1) bench, $(2) further options
define figure_run
mkdir -p $(FIGURES_DIR) doc/figures
echo "$(RUN_COMMIT)" > $(FIGURES_DIR)/$(1).commit
signoff sim signoff/tarcab.toml $(1) --corner $(FIGURE_CORNERS) $(2) -j 2 \
  --out $(FIGURES_DIR)/$(1) > $(FIGURES_DIR)/$(1).log 2>&1
endef

define FIGURE_STEP
$(call figure_run,step,--samples 0)
$(PYTHON) -m tarcab.plots step $(FIGURES_DIR)/step --commit $(FIGURES_DIR)/step.commit --out doc/figures/step.png
endef

define FIGURE_LOOP
$(call figure_run,loop,--at vcm=$(FIGURE_VCM) --samples 0)
$(PYTHON) -m tarcab.plots loop $(FIGURES_DIR)/loop --vcm $(FIGURE_VCM) --commit $(FIGURES_DIR)/loop.commit \
  --out doc/figures/loop.png
endef

define FIGURE_OFFSET
$(call figure_run,trim,--samples $(FIGURE_SAMPLES))
$(PYTHON) -m tarcab.plots offset $(FIGURES_DIR)/trim --samples $(FIGURE_SAMPLES) \
  --commit $(FIGURES_DIR)/trim.commit --out doc/figures/offset.png
endef

define FIGURE_LAYOUT
mkdir -p $(FIGURES_DIR) doc/figures
echo "$(RUN_COMMIT)" > $(FIGURES_DIR)/layout.commit
$(PYTHON) -m tarcab.plots layout layout_core.png --commit $(FIGURES_DIR)/layout.commit \
  --out doc/figures/layout_core.rst
endef

.PHONY: figures figure-step figure-loop figure-offset figure-layout

figures: layout-png model rtl
	$(FIGURE_STEP)
	$(FIGURE_LOOP)
	$(FIGURE_OFFSET)
	$(FIGURE_LAYOUT)

figure-step: layout
	$(FIGURE_STEP)

figure-loop: layout
	$(FIGURE_LOOP)

figure-offset: layout model rtl
	$(FIGURE_OFFSET)

figure-layout: layout-png
	$(FIGURE_LAYOUT)
