# Test case: a specification whose row names two frequencies, for tests/test_spec.py.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz and at 21 GHz, 50 ohm ports"
figure = "sp.s21_f0_db"
min = 8
