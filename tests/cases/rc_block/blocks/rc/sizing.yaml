# A first-order RC low-pass for the engine's own tests: sized by the engine with no engine file
# edited for it
kit: ihp-sg13g2
block: rc
chosen_by: "hand: about 200 MHz, twice the row's corner frequency"
design:
  fc_mhz: 200.0
devices:
  r1: {model: rppd, w_um: 1.0, l_um: 6.0}
  c1: {model: cap_cmim, w_um: 14.0, l_um: 14.0}
