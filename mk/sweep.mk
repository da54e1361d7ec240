# SRE FACTOR AND TAIL SWEEP
# Outside CI: make m-sweep writes doc/m_sweep.rst and doc/figures/slew_vs_m.png.

SWEEP_DIR := build/sweep
SWEEP_JOBS ?= 2
SWEEP_FACTOR_POINTS := design m0 m2 m3 m5 m8
SWEEP_TAIL_POINTS := i10 i20 i30
SWEEP_RECORD = $(PYTHON) -m tarcab.sweep record --runs $(SWEEP_DIR)/runs \
  --factors $(SWEEP_FACTOR_POINTS) --tails $(SWEEP_TAIL_POINTS) --commit $(SWEEP_DIR)/commit \
  --head doc/m_sweep.head --out doc/m_sweep.rst --figure doc/figures/slew_vs_m.png \
  && $(PYTHON) -m tarcab.plots slew $(SWEEP_DIR)/runs --factors $(SWEEP_FACTOR_POINTS) \
  --commit $(SWEEP_DIR)/commit --out doc/figures/slew_vs_m.png

# the points of one sweep: $(1) folder, $(2) benches, $(3) points, $(4) --table FILE or nothing
# Each point's exit status is kept for the record, so a failed point is listed
# there and the record target fails. Its corners, its class and whether it
# runs the core's schematic come from tarcab.sweep options.
define sweep_runs
rm -rf $(1)
mkdir -p $(1)/runs
echo "$(RUN_COMMIT)" > $(1)/commit
$(PYTHON) -m tarcab.sweep variants $(4) --out $(1)/variants $(3)
for point in $(3); do \
  options=$$($(PYTHON) -m tarcab.sweep options $(4) $$point) || exit 1; \
  signoff sim mk/sweep.toml $(2) -D variant=$$point -D folder=$(1)/variants $$options --samples 0 -j $(SWEEP_JOBS) \
    --out $(1)/runs/$$point > $(1)/runs/$$point.log 2>&1; \
  echo $$? > $(1)/runs/$$point.status; \
done
endef

.PHONY: m-sweep m-sweep-runs m-sweep-record

m-sweep: m-sweep-runs
	$(SWEEP_RECORD)

m-sweep-record:
	$(SWEEP_RECORD)

m-sweep-runs: layout
	$(call sweep_runs,$(SWEEP_DIR),step idle,$(SWEEP_FACTOR_POINTS) $(SWEEP_TAIL_POINTS),)

# LOAD-CLASS SWEEP
# Outside CI: make load-sweep writes doc/load_sweep.rst and
# doc/figures/load_sweep.png from the points of mk/load_points.toml, each a
# class with its scaled widths. SWEEP_JOBS sets the signoff sim jobs of a point.

LOAD_SWEEP_DIR := build/load_sweep
LOAD_TABLE := mk/load_points.toml
LOAD_POINTS = $$($(PYTHON) -m tarcab.sweep points $(LOAD_TABLE))
LOAD_RECORD = $(PYTHON) -m tarcab.sweep load-record --runs $(LOAD_SWEEP_DIR)/runs --table $(LOAD_TABLE) \
  --commit $(LOAD_SWEEP_DIR)/commit --head doc/load_sweep.head --out doc/load_sweep.rst \
  && $(PYTHON) -m tarcab.plots load $(LOAD_SWEEP_DIR)/runs --table $(LOAD_TABLE) \
  --commit $(LOAD_SWEEP_DIR)/commit --out doc/figures/load_sweep.png

.PHONY: load-sweep load-sweep-runs load-sweep-record

load-sweep: load-sweep-runs
	$(LOAD_RECORD)

load-sweep-record:
	$(LOAD_RECORD)

load-sweep-runs: layout
	$(call sweep_runs,$(LOAD_SWEEP_DIR),step idle loop,$(LOAD_POINTS),--table $(LOAD_TABLE))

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
