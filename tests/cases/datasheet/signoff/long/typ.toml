include = "signoff/runreso.limits.toml"
name = "runreso-typ"

[[bench]]
name = "typ"
deck = "bench/typ.spice"
