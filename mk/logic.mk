IVERILOG ?= iverilog

build/palm_control.vvp: rtl/palm_control.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s palm_control -o $@ $<
