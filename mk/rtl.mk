RTL_BUILD_DIR := build/rtl
RTL_CAL_SOURCES := rtl/tarcab_cal_cosim.sv rtl/tarcab_cal.sv

.PHONY: rtl rtl-lint

rtl: $(RTL_BUILD_DIR)/tarcab_cal.vvp

$(RTL_BUILD_DIR)/tarcab_cal.vvp: $(RTL_CAL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tarcab_cal_cosim -o $@ $(RTL_CAL_SOURCES)

rtl-lint: rtl/tarcab_cal.sv
	mkdir -p $(RTL_BUILD_DIR)
	yosys -q -l $(RTL_BUILD_DIR)/tarcab_cal_lint.log \
	  -p 'read_slang rtl/tarcab_cal.sv; synth -top tarcab_cal; check -assert; select -assert-none t:$$_DLATCH*; stat'
