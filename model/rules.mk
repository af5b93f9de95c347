# verilog-a model of the macro, compiled for ngspice's osdi
.PHONY: model

model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@
