include = "signoff/ota.limits.toml"
[[fault]
name = "cc_third"
