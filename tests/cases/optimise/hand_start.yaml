# Tunables of the hand step at 1.5 mA and Nx 4 (docs/lna_operating_point.md, run op-study: Cex
# 100.2 fF, Lg 0.606 nH, d 34.2 um at w 5 um, s 2 um and three turns) on the committed sizing's
# Ld, C2, Cin and MPO.
inductors.lg.d_um: 34.2
inductors.ld.d_um: 46.13
devices.cex.w_um: 8.12
devices.c2.w_um: 4.21
devices.cin.w_um: 12.85
devices.q1.nx: 4
devices.mpo.ng: 45
