include = "signoff/rc.limits.toml"

[[bench]]
name = "fc"
deck = "build/benches/fc.sp"
cell = "rc"
