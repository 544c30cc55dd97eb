[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "divider_toggle"
about = "Output over input period"
figure = "divider.ratio"
min = 1.99
max = 2.01
