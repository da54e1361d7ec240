MODEL_BUILD_DIR := build/model

.PHONY: model

model: $(MODEL_BUILD_DIR)/tarcab_buffer.osdi

$(MODEL_BUILD_DIR)/tarcab_buffer.osdi: model/tarcab_buffer.va
	mkdir -p $(@D)
	openvaf $< -o $@
