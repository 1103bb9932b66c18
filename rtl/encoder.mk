ENCODER_COSIM_SOURCES := rtl/lace_encoder.sv benches/encoder/lace_encoder_cosim.v
VLNGGEN ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/vlnggen)

.PHONY: encoder
encoder: build/lace_encoder_cosim.so

# vlnggen builds in the current folder and stops if it finds an old inputs.h there
build/lace_encoder_cosim.so: $(ENCODER_COSIM_SOURCES)
	@rm -rf build/encoder_cosim && mkdir -p build/encoder_cosim
	cd build/encoder_cosim && ngspice -b $(VLNGGEN) -- --top-module lace_encoder_cosim -Wno-fatal \
		$(addprefix ../../,$(ENCODER_COSIM_SOURCES)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s build/encoder_cosim/lace_encoder_cosim.so || { tail -20 build/encoder_cosim/vlnggen.log; exit 1; }
	cp build/encoder_cosim/lace_encoder_cosim.so $@
