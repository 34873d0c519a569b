# Test case: [spec] written as one table instead of a list of [[spec]] rows.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[spec]
name = "s21_f0"
about = "forward gain S21 at 20.6 GHz, 50 ohm ports"
