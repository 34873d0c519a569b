include = "tests/cases/optimise/base.limits.toml"

[[spec]]
name = "headroom"
figure = "op headroom"
min = 0.3
cell = "lna"
at = {temp = [27]}
