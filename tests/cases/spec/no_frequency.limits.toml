# Test case: a specification whose row names no frequency, for tests/test_spec.py.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "s21_f0"
about = "forward gain S21, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 8
