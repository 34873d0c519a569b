# LNA: hand sizes of the input match

The input of the LNA is an inductively degenerated cascode: RFIN, Cin, Lg, the base of Q1
(npn13G2), Cex across Q1's base and emitter terminals, Ls from the emitter to ground and M2 as
cascode. The hand step (`make hand`, `haven-sizer lna hand`, blocks/lna/design.py) fixes Ls first,
takes a first guess of Cex and Lg from the hand equations and then corrects both on the kit's
device, so that Zin = 50 ohm + j0 at f0 = 20.6 GHz. It does this at every candidate operating
point and reports S11, NF and NFmin of each. Choosing the operating point is not part of this
step.

f0 and the 50 ohm port come from row s21_f0 of signoff/lna.limits.toml. Ls, Cin and the Q of
each spiral come from blocks/lna/sizing.yaml, so a change there flows through. Cex is a square
cap_cmim whose side is on the 0.01 um grid.

## Runs named on this page

| run | what it is |
|---|---|
| hand-1224 | `make hand` on 2026-12-24 in the working tree of that day (Ls 0.150 nH, Lg and Ls Q 15, Ld Q 10, Cin a cap_cmim of 12.85 um, 249.7 fF); 16 s wall time with the bias step |
| hand-1224b | `make hand` on 2026-12-24 after the spiral probe (Ls 0.156 nH at Q 4.9, docs/lna_spiral_probe.md; Lg Q 15, Ld Q 10, Cin 249.7 fF) |
| hand-tests-1224 | `python -m pytest -q tests/test_design.py tests/test_hand_device.py` on 2026-12-24, same tree: 69 passed in 19.5 s (tests/test_design.py alone 3.5 s), run folders kept and read afterwards |
| make-test-1224 | `make test` on 2026-12-24 (the checks of the equations, at the end of this page) |

## How the step sizes each candidate

1. **Q1's data.** q1_op (blocks/lna/hand/q1_op.sp.j2) at the candidate's Ic and Nx, typ, 27 C,
   VDD = VCAS = 1.2 V, gives gm, C_pi and 1/gx.
2. **Hand start.** Equation 4 with Ls fixed: Ct = gm Ls / (Rs - rb - rLg - rLs) and
   Lg = 1/(w0² Ct) + 1/(w0² Cin) - Ls, where rLg and rLs are the spirals' series loss at f0. A
   fixed point on rLg settles it (20 passes at most). Cex = Ct - C_pi.
3. **AC correction.** The deck zin_device drives 1 A into RFIN of the network below at f0 and
   reads the impedance into Q1's base (Zb) and across Cin. Lg then cancels the reactance of both,
   and Re(Zin) = Re(Zb) + rLg + Re(ZCin) is compared with 50 ohm. Cex is searched on its grid
   by secant steps and then bisection, starting from the hand Cex. The search stops within
   0.05 ohm or between two neighbouring grid sides. It has 12 runs of the deck, and when they
   run out the step fails naming the candidate.
4. **Check and noise.** zin_device runs once more at the found Cex and Lg (Zin after the
   correction), and sp_device gives S11, NF, NFmin, SOpt and Rn at f0. The step fails if any
   candidate's S11 is above -15 dB, and it names the candidate with the least NF - NFmin.

The three decks share one circuit (blocks/lna/hand/hand_device.jinja):

| element | in the decks |
|---|---|
| Cin, Cex | cap_cmim of the kit (cornerCAP.lib, typ) |
| Lg, Ls | the sizing's inductor subcircuits: L with the series R of its Q at f0 |
| Q1 | npn13G2 with the candidate's Nx, hbt_typ |
| M2 | the sizing's sg13_lv_nmos, mos_tt, drain and gate on ideal 1.2 V |
| Q1's current | held by the servo of q1_op through a 1 H choke into the base |

| deck | source and load | reads |
|---|---|---|
| zin_device | 1 A AC current into RFIN | Zb, ZCin, Zin |
| sp_device | port 1 (50 ohm) on RFIN; port 2 (50 ohm) takes a noiseless copy of the drain current | S11, NF, NFmin, SOpt, Rn |
| noise_device (tests only) | VSRC and RSRC at 290 K on RFIN, optionally with an ideal reactance; .noise at the copy of the drain current | NF |

Note that ngspice's sp analysis refers its noise figures to the circuit's own temperature
(27 C here), not to 290 K. A resistive pad of available loss 3 reads NF = 4.771 dB from sp at
both 16.85 C and 27 C (hand-tests-1224). The step therefore converts with
F(290 K) = 1 + (F - 1) T / 290, which raises NF and NFmin by 0.06 to 0.08 dB at these points,
and it scales Rn by the same T / 290.

## Candidates (hand-1224b)

"Zin before" is the device's Zin at the hand sizes, before the AC correction. "Zin after" is
read at the corrected Cex and Lg. NF and NFmin are referred to 290 K.

| Ic (mA) | Nx | Ls (nH) | Cex hand (fF) | Lg hand (nH) | Zin before (ohm) | Cex (fF) | Cex side (um) | Lg (nH) | Zin after (ohm) | S11 (dB) | NF (dB) | NFmin (dB) | NF - NFmin (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 0.156 | 362.3 | 0.242 | 15.1 - j2.8 | 72.5 | 6.90 | 0.818 | 50.0 + j0.0 | -68.0 | 3.40 | 3.34 | 0.061 |
| 1 | 4 | 0.156 | 189.3 | 0.366 | 26.4 - j4.3 | 77.4 | 7.13 | 0.691 | 50.0 + j0.0 | -92.5 | 3.02 | 2.98 | 0.041 |
| 1.5 | 2 | 0.156 | 431.9 | 0.216 | 15.4 - j3.1 | 87.6 | 7.59 | 0.726 | 50.0 + j0.0 | -71.7 | 3.68 | 3.53 | 0.158 |
| 1.5 | 4 | 0.156 | 264.1 | 0.289 | 25.1 - j5.4 | 100.2 | 8.12 | 0.606 | 50.0 + j0.0 | -95.3 | 3.27 | 3.14 | 0.123 |
| 1.5 | 6 | 0.156 | 224.4 | 0.315 | 29.3 - j5.6 | 98.5 | 8.05 | 0.561 | 50.0 + j0.0 | -72.6 | 2.95 | 2.87 | 0.072 |
| 2 | 4 | 0.156 | 331.3 | 0.249 | 24.2 - j5.8 | 119.7 | 8.88 | 0.556 | 50.0 + j0.0 | -83.4 | 3.61 | 3.36 | 0.249 |
| 3 | 4 | 0.156 | 449.2 | 0.206 | 22.9 - j6.0 | 150.4 | 9.96 | 0.501 | 50.0 + j0.0 | -76.0 | 4.23 | 3.74 | 0.498 |
| 3 | 6 | 0.156 | 410.8 | 0.215 | 26.8 - j7.4 | 161.7 | 10.33 | 0.464 | 50.0 + j0.0 | -69.6 | 3.90 | 3.47 | 0.431 |

- NF - NFmin is least at 1 mA, Nx 4 (0.041 dB). It grows with the current, to 0.50 dB at
  3 mA, Nx 4.
- The lowest NF is at 1.5 mA, Nx 6 (2.95 dB). At a fixed current more emitters lower both NF and
  NFmin.
- Against hand-1224 (Ls at Q 15) every NF is 0.4 to 0.7 dB higher: the three-turn spiral's
  series resistance of about 4 ohm sits in the input loop.
- These are the device and input network alone, at typ and 27 C. The whole LNA at every corner
  is in "LNA operating point" (docs/lna_operating_point.md), which starts from these sizes.

## Design point (hand-1224b)

The sizing's own point (1.5 mA, Nx 4) is one of the candidates. Its row and the figures that
follow from it go into build/hand/lna.yaml. The committed sizing holds Cex 66.0 fF and Lg
0.744 nH instead, from the search on the whole LNA over the corners (docs/lna_operating_point.md).

| quantity | value | unit |
|---|---|---|
| Q1 gm | 49.98 | mS |
| Q1 C_pi (cbe + cbep) | 25.22 | fF |
| Q1 1/gx (RBI/qb) | 16.43 | ohm |
| Q1 VCE | 0.5085 | V |
| Cex (cap_cmim side) | 8.12 | um |
| Cex | 100.2 | fF |
| Ls | 0.156 | nH |
| Lg | 0.6059 | nH |
| Cin | 249.7 | fF |
| Zin (device) | 50.00 + j0.00 | ohm |
| S11 (device) | -95.3 | dB |
| NF, NFmin (device) | 3.266, 3.143 | dB |
| NF, hand (noise_factor_bipolar at the device's Cex and Lg) | 3.058 | dB |
| input Q | 0.616 | |
| drain node C (whole), M2 Cgd alone | 29.16, 20.08 | fF |
| Ld (whole drain C), Ld (Cgd alone, equation 3) | 2.047, 2.972 | nH |
| drain resistance (tank \|\| output) | 1352 | ohm |
| wye C1, L1, C2 | 5.713 fF, 2.522 nH, 21.21 fF | |
| GT, hand | 18.07 | dB |

## Why the equations alone missed

At every candidate the hand start, put on the device, gives a real part of 14.5 to 29.1 ohm
instead of 50 ohm. The hand Cex is 2.2 to 4.5 times the one the device needs, and the hand Lg is
a third to two thirds of the device's. The causes are those of design review DR-12 and of the
probe of q1_op's figures:

- **rb on the wrong side of Cex.** Equation 4 puts rb in series ahead of the whole Ct, so the
  16.43 ohm of 1/gx at 1.5 mA, Nx 4 adds in full to Re(Zin). In the kit's device Cex lies across
  the outer base and emitter terminals, where it carries most of the input current past the base
  and emitter resistances.
- **C_pi holds a base-collector part.** q1_cpi_f is cbe + cbep, and cbep (4.01 fF of 25.22 fF at
  1.5 mA, Nx 4, and 4.50 fF of 34.55 fF at 3 mA, Nx 4) sits between the extrinsic base and the
  collector.
- **rb is not RBX.** q1_rbx_ohm is 1/gx, the intrinsic RBI/qb. The model card's RBX and RE lie
  outside it ("LNA active core: first sizes and the transit frequency it needs", section "Q1's
  gm against Ic/VT"), and RE degenerates the intrinsic gm at the terminals.

The step does not split the miss among these causes. It measures the device instead and keeps
the equations as the start of the search.

The equations also bound Ls: with Lg >= 0 and no Cin in the loop, Ls^2 <= (Rs - rb) / (w0² gm),
which is 0.152 nH at 3 mA, Nx 4 (gm 91.6 mS, 1/gx 14.56 ohm) and 0.200 nH at 1.5 mA, Nx 4. With
the spirals' loss counted and no Cin in the loop, 0.150 nH has no match at 3 mA, Nx 4
(hand-tests-1224). With the sizing's Cin in the loop the hand start finds one. On the device, Ls =
0.150 nH matches at 3 mA, Nx 4 with Cex 136.0 fF and Lg 0.487 nH (S11 -72.9 dB in hand-1224), so
the bound holds only for the hand model.

## What these figures leave out

- The drain sits on an ideal rail, so Ld, the output network, the bias network (RB into the base
  and its noise) and the layout are not in S11 or NF. NF is that of Cin, Lg, Cex, Ls, Q1 and M2.
- The spirals are L with an assumed Q, as in blocks/lna/templates/spirals.jinja.
- GT is Gm² Rd Rs with Gm = gm / (2 w0 Ct Rs) and Ct = C_pi + Cex. It leaves out C_mu's feedback,
  the cascode's loss and the spirals' loss in the output, so it is an upper bound, not a
  prediction of S21.
- Ld resonates the drain node's whole capacitance from q1_op's AC point. The spiral's own
  capacitance and the wiring are not in it yet.
- The wye's drain-side Q of 1 gives a C1 of a few fF against a 1.35 kohm drain resistance. A
  value this small is not practical as a cap_cmim, so the optimiser and the layout will move it.

## Checks (pytest)

The checks of the hand step, hand-tests-1224:

| check | test | result |
|---|---|---|
| S11 at most -15 dB at each of the eight candidates, from sp_device | tests/test_hand_device.py | pass, -68.0 to -90.9 dB |
| device Zin within 0.5 ohm of 50 ohm and 0.05 ohm of j0, Q1's current held within 0.1% | tests/test_hand_device.py | pass at every candidate |
| Lg off by 25% at 1.5 mA, Nx 4 reads above -15 dB, and the S11 check fails on it | tests/test_hand_device.py | pass: -14.45 dB (x 1.25), -14.23 dB (x 0.75) |
| Lg off by 20% at the same point still reads at most -15 dB | tests/test_hand_device.py | pass: -16.31 dB (x 1.2), -16.13 dB (x 0.8) |
| zin_device against Z = 50 (1 + S11) / (1 - S11) from sp_device, same network with Lg x 1.25, within 0.01 ohm | tests/test_hand_device.py | pass: 51.3036 + j19.5104 ohm from AC, 51.3035 + j19.5104 ohm from S11 |
| NF of sp_device (referred to 290 K) against .noise with RSRC at 290 K, within 0.002 dB | tests/test_hand_device.py | pass: 2.7609 dB from sp, 2.7609 dB from .noise |
| NFmin of sp_device against .noise from a source at Zopt = 32.44 + j8.42 ohm (from SOpt), within 0.002 dB | tests/test_hand_device.py | pass: 2.5899 dB from sp, 2.5898 dB from .noise |
| Rn of sp_device against (F50 - Fmin) Gs / \|Ys - Yopt\|² from the two .noise runs, within 0.5% | tests/test_hand_device.py | pass: 10.80 ohm both |
| hand start: Zin = 50 + j0 by a written-out equation 4 with the losses and Cin, fails when its passes run out, when the losses take the port and when Lg < 0 | tests/test_design.py | pass |
| Cex search: root from below, above and at the start, on the grid, the better of two grid neighbours, fails naming the point when its passes run out, below the least side, on a jump or a NaN | tests/test_design.py | pass |
| S11 check: the greatest of unequal values in both orders, -15.0 dB passes and -14.99 dB fails, missing or garbled rows fail | tests/test_design.py | pass |
| least NF - NFmin: the least of unequal values in both orders, missing or garbled rows and NF below NFmin fail | tests/test_design.py | pass |
| NF from the circuit's temperature to 290 K, by hand (2.0 dB at 300.15 K gives 2.0558 dB) | tests/test_design.py | pass |
| sp refers NF to the circuit's temperature: a pad of loss 3 between 50 ohm ports reads 4.771 dB at 16.85 C and at 27 C, and 4.871 dB after the conversion at 27 C | tests/test_hand_device.py | pass |
| equation 4 alone has no match for Ls = 0.150 nH at 3 mA (gm 91.6 mS, 1/gx 14.56 ohm) with Q 15 spirals, and has one with Cin 249.7 fF in the loop | tests/test_design.py | pass |

The checks of the equations themselves, make-test-1224. Each second simulation is an ngspice
deck of ideal elements in tests/cases/ngspice.

| check | test | result |
|---|---|---|
| 1 nH at 20.6 GHz needs 59.7 fF, and back | tests/test_equations.py | pass |
| FOM of the published cascode, 2.91 | tests/test_equations.py | pass |
| 4kTR of 50 ohm at 290 K, 2qI of 1 mA | tests/test_equations.py | pass |
| resistor-only F: 2.88, 3.09, 3.49 dB at 0, 27, 85 C | tests/test_equations.py | pass |
| ideal LC in ngspice peaks at f0 within 0.5% | tests/test_second_sim.py | pass |
| the match's Ls and Lg give 50 ohm and 0 ohm in an ngspice AC run, within 2% | tests/test_second_sim.py | pass |
| bipolar noise factor against ngspice .noise of its two input generators as elements, at 290 K, within 1e-4 | tests/test_second_sim.py | pass: 1.59017 from .noise, 1.590169 by hand (gm 91.6 mS, beta 690, rb 14.6 ohm, Ct 85.6 fF, r_loss 5.8 ohm) |
| transducer gain and input Q against an ideal stage (Rs, rb, Lg, Ct, gm, Ls, the drain tank's Rp, the wye into 50 ohm), within 1% | tests/test_second_sim.py | pass: 26.147 dB and Q 0.9026 from ngspice, 26.147 dB and 0.9026 by hand (Rp 1205 ohm) |
| planted fault f_not_omega caught by make test-equations | signoff run signoff/lna.toml --only faults | pass (caught) |

The base shot-noise term is 0.41% of F at that point, so the .noise check must hold far tighter
than that to see the term doubled.
