# Test case: a band written from the high frequency to the low one.
kind = "analog"
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "s11_band"
about = "input reflection S11, highest value from 22 to 19 GHz"
figure = "sp.s11_band_db"
max = -10
[[spec]]
name = "s11_narrow"
about = "input reflection S11, highest value from 19 to 19.001 GHz"
figure = "sp.s11_band_db"
max = -10
[[spec]]
name = "s11_flat"
about = "input reflection S11, highest value from 19 to 19 GHz"
figure = "sp.s11_band_db"
max = -10
