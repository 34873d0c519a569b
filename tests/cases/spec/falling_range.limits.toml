# Test case: a supply range written from the high voltage to the low one.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "supply_s21"
about = "largest change of S21 at 20.6 GHz while VDD moves from 1.26 to 1.14 V"
figure = "supply.s21_delta_db"
max = 0.5
