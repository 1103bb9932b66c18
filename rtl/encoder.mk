ENCODER_COSIM_SOURCES := rtl/lace_encoder.sv benches/encoder/lace_encoder_cosim.v

.PHONY: encoder
encoder: build/lace_encoder_cosim

build/lace_encoder_cosim: $(ENCODER_COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s lace_encoder_cosim -o $@ $(ENCODER_COSIM_SOURCES)
