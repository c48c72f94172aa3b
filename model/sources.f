# ==============================================================================
# sources.f    Source files of the converter model
# ==============================================================================
model/text.sv
model/parameters.sv
model/subadc.sv
model/stage.sv
model/flash.sv
rtl/correction.sv
model/converter.sv
model/converter_tb.sv
