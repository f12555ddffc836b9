IVERILOG ?= iverilog
BUILD := build

.PHONY: all rtl clean

all: rtl

rtl: $(BUILD)/rtl/gs_phases.vvp

$(BUILD)/rtl/gs_phases.vvp: rtl/gs_phases.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -s gs_phases_cosim -o $@ $<

clean:
	rm -rf $(BUILD)/rtl
