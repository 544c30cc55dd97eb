include = "signoff/cml_div.limits.toml"

[library]
cells = ["cml_div"]
layout = "build/layout/{cell}.gds"
