kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "odd"
process = "tt"
vdd = 1.2
temp = 27
hbt = 3

[[spec]]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 8
