# ==============================================================================
# model.mk    Real-number converter model build
# ==============================================================================

MODEL_VVP     := build/model/converter.vvp
MODEL_SOURCES := $(shell grep -v "^\#" model/sources.f)

.PHONY: model

model: $(MODEL_VVP)

$(MODEL_VVP): model/sources.f $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s converter_tb -o $@ -f model/sources.f
