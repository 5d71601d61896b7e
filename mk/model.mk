# VERILOG-A MODEL
OPENVAF ?= openvaf

.PHONY: model

model: build/model/cinola_core.osdi

build/model/cinola_core.osdi: model/cinola_core.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@
