kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "worst"
process = "ss"
vdd = 1.14
temp = 85

[[spec]]
name = "gain"
about = "gain at 20.6 GHz"
figure = "sp.s21_f0_db"
min = 8
cell = "lna"
at = {temp = [0, 27, 85]}

[[spec]]
name = "current"
about = "supply current"
figure = "op.idd_ma"
max = 10
cell = "lna"
at = {temp = [27]}

[[spec]]
name = "mc_gain"
about = "gain in mismatch samples"
figure = "sp.s21_f0_db"
min = 8
cell = "lna"
samples = 40
