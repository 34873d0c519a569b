# Test case: two [[spec]] rows of one name; the reader must refuse it, not keep the last.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 8
[[spec]]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 4
