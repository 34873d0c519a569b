# LNA: first hand sizes

Run hand-typ: `make hand` (`haven-sizer lna hand`, blocks/lna/design.py) on 2026-12-23. It reads f0
= 20.6 GHz and the 50 ohm ports from row s21_f0 of signoff/lna.limits.toml, takes Q1's data from
one .op of the kit's models (build/hand/q1_op.sp: Q1 under its cascode at 3 mA, typ, 27 C,
VDD = VCAS = 1.2 V) and writes build/hand/lna.yaml. The equations are haven_sizer/equations.py
("A power-efficient single-stage 20.6 GHz cascode microwave amplifier in 130-nm CMOS", sections
3.2 and 3.3, equations 3 to 15, rebuilt from the words where the copy lost the symbols; each
function's docstring says how).

| quantity | value | unit |
|---|---|---|
| Q1 emitters Nx | 4 |  |
| Q1 collector current | 3 | mA |
| Q1 gm | 91.6 | mS |
| Q1 C_pi (cbe + cbep) | 34.55 | fF |
| Q1 rbx | 14.56 | ohm |
| Q1 VCE | 0.4287 | V |
| Cex (PCSNIM) | 51 | fF |
| Ls | 0.0277 | nH |
| Ls, largest for any Cex | 0.152 | nH |
| Lg | 0.6701 | nH |
| Zin real, imaginary | 50, 0 | ohm |
| input Q | 0.9031 |  |
| drain node C (whole) | 29.49 | fF |
| M2 Cgd alone | 20.22 | fF |
| Ld (whole drain C) | 2.024 | nH |
| Ld (Cgd alone, equation 3) | 2.952 | nH |
| drain resistance (tank || output) | 1205 | ohm |
| wye C1, L1, C2 | 6.412, 2.366, 22.49 | fF, nH, fF |
| Cin | 1.545 | pF |
| NF, hand | 2.025 | dB |
| GT, hand | 26.15 | dB |

Assumed until the spiral model exists: Q = 15 for Lg and Ls, Q = 10 for Ld. Cin is sized for a
reactance of a tenth of 50 ohm at f0.

## Where Ls lands, and why

Ls = 0.0277 nH, well below the 0.15 to 0.25 nH
that the plan expects from PCSNIM ("haven-sizer: architecture", section 2). Two things set it:

1. From equation 4, Re(Zin) = rb + gm Ls / Ct and Ls + Lg = 1 / (omega0^2 Ct). With Lg >= 0,
   Ls^2 <= (Rs - rb) / (omega0^2 gm): for gm = 91.6 mS and rb = 14.6 ohm the largest Ls that
   any Cex allows is 0.152 nH, reached only with Lg = 0.
   A high-gm HBT at 3 mA cannot reach 0.2 nH by Cex alone; only less current (a smaller gm)
   raises that bound.
2. Cex is chosen for the least noise factor of the bipolar stage (haven_sizer.equations,
   noise_factor_bipolar) with Lg's and Ls's loss counted. More Cex shortens Lg, so less loss,
   but refers more of the collector's shot noise to the input (through omega Ct / gm). The
   least falls at Cex = 51 fF, where Ls is small.

## What the hand figures leave out

- GT is Gm^2 Rd Rs with Gm = gm / (2 omega0 Ct Rs): it leaves out C_mu's feedback, the cascode's
  loss (Q1's ft falls from 260 to 161 GHz under the cascode, docs/lna_core_hand.md) and the
  spirals' loss in the output. It is an upper bound, not a prediction of S21.
- The hand NF has no correlation between the input noise voltage and current and no noise of M2;
  its second simulation checks the algebra of that model, not the model against the kit's device.
- Ld resonates the drain node's whole capacitance (29.49 fF, from the AC point of the
  same deck: M2's Cgd and drain junction and the cascode's output). The paper's equation 3 counts
  M2's Cgd alone (20.22 fF), which would make Ld 2.952 nH. The spiral's own capacitance and the
  wiring are not in it yet.
- The wye's drain-side Q of 1 gives a C1 of a few fF against a 1.2 kohm drain resistance: a value
  this small is not practical as a cap_cmim; the optimiser and the layout will move it.

## Checks of these equations (pytest)

Run make-test-1224: `make test` on 2026-12-24. Each second simulation is an ngspice deck of ideal
elements in tests/cases/ngspice/.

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
