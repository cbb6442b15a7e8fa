# VERILOG-A MODEL
MODEL_DIR  := build/model
MODEL_OSDI := $(MODEL_DIR)/lowbiq.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lowbiq.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@
