# weirboost calibration logic for ngspice d_cosim

IVERILOG ?= iverilog
RTL_SOURCES := rtl/trim_sar.sv rtl/trim_sar_cosim.sv

.PHONY: rtl rtl-test

rtl: build/rtl/trim_sar.vvp

# compile the Icarus model that d_cosim loads
build/rtl/trim_sar.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s trim_sar_cosim $(RTL_SOURCES)

# run the reset test, then the bench around the comparator model
rtl-test: build/rtl/trim_sar_reset.vvp build/rtl/trim_sar_bench.vvp
	vvp -n build/rtl/trim_sar_reset.vvp
	vvp -n build/rtl/trim_sar_bench.vvp

build/rtl/trim_sar_reset.vvp: rtl/trim_sar.sv tests/logic/trim_sar_reset_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s trim_sar_reset_tb $^

build/rtl/trim_sar_bench.vvp: rtl/trim_sar.sv model/weirboost_model.sv tests/logic/trim_sar_bench.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s trim_sar_bench $^
