# Specification of the engine's RC test block
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "fc"
about = "corner frequency of the low-pass, -3 dB"
unit = "MHz"
figure = "fc.fc_mhz"
min = 85
max = 115
cell = "rc"
at = {temp = [27, 85]}
