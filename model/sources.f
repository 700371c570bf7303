model/adc9_params.sv
model/adc9_sha.sv
model/adc9_mdac.sv
model/adc9_comp.sv
model/adc9_bias.sv
model/adc9_analog.sv
model/adc9_model.sv
rtl/adc_seq.sv
