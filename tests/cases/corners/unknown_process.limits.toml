kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "odd"
process = "nokit"
vdd = 1.2
temp = 27

[[spec]]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 8
