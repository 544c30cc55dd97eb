# Datasheet generator case, limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "prbs_errors"
about = "PRBS7 symbol errors"
figure = "lane.symbol_errors"
max = 0
unit = "symbols"

[[spec]]
name = "eye_slow"
about = "Smallest eye"
figure = "lane.eye_min_mv"
min = 50
unit = "mV"
corners = ["ss"]

[[spec]]
name = "offset_trimmed"
about = "Offset after trim"
figure = "offset.residual_mv"
max = 15
unit = "mV"
samples = 3

[[spec]]
name = "timing_margin"
about = "Timing margin"
figure = "model.timing_margin_ui"
min = 0.3
unit = "UI"
stretch = true

[[spec]]
name = "flow_setup_slack"
about = "Setup slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
