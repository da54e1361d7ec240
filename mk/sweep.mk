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
# The step and loop runs cover the signoff corners, and the plots pick the
# worst of them. The layout picture is rendered again so that it matches the
# commit its caption names.

FIGURES_DIR := build/figures
FIGURE_CORNERS := tt,ss_hot,ss_cold,ff_cold
FIGURE_VCM := 0.95

.PHONY: figures

figures: layout-png
	rm -rf $(FIGURES_DIR)
	mkdir -p $(FIGURES_DIR) doc/figures
	echo "$(RUN_COMMIT)" > $(FIGURES_DIR)/commit
	signoff sim signoff/tarcab.toml step --corner $(FIGURE_CORNERS) --samples 0 -j 2 \
	  --out $(FIGURES_DIR)/step > $(FIGURES_DIR)/step.log 2>&1
	signoff sim signoff/tarcab.toml loop --corner $(FIGURE_CORNERS) --at vcm=$(FIGURE_VCM) --samples 0 -j 2 \
	  --out $(FIGURES_DIR)/loop > $(FIGURES_DIR)/loop.log 2>&1
	$(PYTHON) -m tarcab.plots step $(FIGURES_DIR)/step --commit $(FIGURES_DIR)/commit --out doc/figures/step.png
	$(PYTHON) -m tarcab.plots loop $(FIGURES_DIR)/loop --vcm $(FIGURE_VCM) --commit $(FIGURES_DIR)/commit \
	  --out doc/figures/loop.png
	$(PYTHON) -m tarcab.plots layout layout_core.png --commit $(FIGURES_DIR)/commit --out doc/figures/layout_core.rst
