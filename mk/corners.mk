# CROSSINGS AND POWER-UP
# Outside CI: each writes a record in doc/ with the commit it ran on.

CROSSING_CORNERS := ss_cold_high,ff_hot_low,ff_hot_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_passives_fast,ff_cold_passives_slow
CROSSING_BENCHES := openloop loop step idle disabled system

POWER_UP_CASES := vdda_first vddd_first iref_late en_from_start
POWER_UP_TITLES := vdda_first,vddd_first,iref_late,en_from_start
POWER_UP_AT_vdda_first := --at vddd_at=3u
POWER_UP_AT_vddd_first := --at vdda_at=3u
POWER_UP_AT_iref_late := --at iref_at=4u
POWER_UP_AT_en_from_start := --at en_at=1n

# signoff sim exits 1 when a row is missed, which the records list; any other
# status (a crash, a bad configuration) still stops the target
MISSES_RECORDED := || test $$? -eq 1

.PHONY: crossings power-up power-up-commit $(addprefix power-up-,$(POWER_UP_CASES))

crossings: rtl layout
	mkdir -p build/crossings
	echo "$(RUN_COMMIT)" > build/crossings.commit
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j 4 --out build/crossings $(MISSES_RECORDED)
	$(PYTHON) -m tarcab.report build/crossings/spec/values.csv --corners $(CROSSING_CORNERS) \
	  --command "make crossings" --commit build/crossings.commit --head doc/crossings.head --out doc/crossings.rst

# make -j 4 power-up runs the cases side by side
power-up: power-up-commit $(addprefix power-up-,$(POWER_UP_CASES))
	$(PYTHON) -m tarcab.report $(foreach case,$(POWER_UP_CASES),build/power_up/$(case)/spec/values.csv) \
	  --titles $(POWER_UP_TITLES) --corners tt \
	  --command "make power-up" --commit build/power_up.commit --head doc/power_up.head --out doc/power_up.rst

power-up-commit:
	mkdir -p build
	echo "$(RUN_COMMIT)" > build/power_up.commit

# the steps move to 33 us so that a calibration that waited still ends before them
$(addprefix power-up-,$(POWER_UP_CASES)): power-up-%: rtl layout
	signoff sim signoff/tarcab.toml system --corner tt --samples 0 -j 1 --at step_at=33u \
	  $(POWER_UP_AT_$*) --out build/power_up/$* $(MISSES_RECORDED)
