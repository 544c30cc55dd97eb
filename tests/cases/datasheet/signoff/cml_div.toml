include = "signoff/cml_div.limits.toml"
