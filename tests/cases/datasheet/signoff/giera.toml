include = "signoff/giera.limits.toml"

[[spec]]
name = "offset_raw_sigma"
about = "Raw offset sigma"
figure = "offset.raw_mv"
max = 30
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "dac_span_low"
about = "DAC reach"
figure = "dac.span_mv"
min = 280
unit = "mV"

[[cell]]
name = "cml_div"
layout = "build/layout/cml_div.gds"
