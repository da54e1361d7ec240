PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# the commit that a run outside CI was made at, for its record in doc/
RUN_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches rtl model signoff mk tarcab layout || echo ' with local changes')

include mk/rtl.mk
include mk/model.mk
include mk/gmid.mk
include mk/layout.mk
include mk/corners.mk
include mk/mismatch.mk
include mk/sweep.mk

.PHONY: all sizing probe test smoke signoff clean

all: rtl rtl-lint model gmid sizing layout probe

# the analog top with its feedback wire opened to the loop bench's injections
probe: build/spice/tarcab_analog_probe.spice

build/spice/tarcab_analog_probe.spice: spice/tarcab_analog.spice tarcab/loop.py
	$(PYTHON) -m tarcab.loop probe $< $@

sizing: gmid
	$(PYTHON) -m tarcab.sizing --gmid $(GMID_DIR)

test: rtl
	$(PYTHON) -m pytest -q
	$(MAKE) smoke

# the FSM smoke deck must run from the project root, where its d_cosim path points
smoke: rtl
	ngspice -b tests/cases/cal_cosim_smoke.sp > build/rtl/cal_cosim_smoke.log 2>&1 || { tail -20 build/rtl/cal_cosim_smoke.log; exit 1; }
	grep -E "cal_cycles|trim_code|PASS" build/rtl/cal_cosim_smoke.log

signoff: all
	signoff run signoff/tarcab.toml

clean:
	rm -rf build
