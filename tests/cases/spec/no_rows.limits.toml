# Test case: corners but an empty list of rows.
kind = "analog"
spec = []
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
