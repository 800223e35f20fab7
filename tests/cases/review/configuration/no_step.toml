# review case, configuration without a step bench
include = "signoff/gaincell6.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
