include = "tests/cases/optimise/base.limits.toml"

[[bench]]
name = "op"
cell = "lna"

[[spec]]
name = "headroom"
figure = "op.headroom_mv"
min = 0
cell = "lna"
at = {temp = [0, 85]}

[[spec]]
name = "spread"
figure = "op.spread_pct"
min = -10
max = 10
stretch = true
cell = "lna"
at = {temp = [27]}
