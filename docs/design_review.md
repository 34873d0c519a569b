# Design review: cases that held

These are the cases of the second review of the plan that a simulation of this project showed to
hold. The decks in blocks/lna/studies/ hold ideal elements with the case's own numbers. They are
studies, not benches of a signed-off cell.

## Runs named on this page

| run | what it is |
|---|---|
| studies | `make studies` on 2026-12-24: every deck in blocks/lna/studies/, plain ngspice, AC at 20.6 GHz |
| signoff-bias | `signoff run signoff/lna.toml`, bench bias on the extracted lna_bias at every locked corner (docs/lna_bias.md) |
| ripple-check | tests/test_ripple_check.py (docs/lna_bias.md) |

## Case 1: a closed guard ring is a shorted turn round a spiral

Run studies (blocks/lna/studies/ring_shorted_turn.sp). Lg is 0.45 nH with Q 15, and the ring is
0.3 nH and 20 ohm with k = 0.4 to the spiral.

| figure | ring closed | ring cut |
|---|---|---|
| Q of Lg | 6.63 | 15.0 |
| series L | 0.393 nH | 0.450 nH |
| series R | 7.68 ohm | 3.88 ohm |

The ring takes more than half of the spiral's Q. No spiral is drawn yet. The rule stands in the
pending rows unbuilt:rule_spiral_shield and unbuilt:lna_layout: every guard ring and its shield tie
are broken by one gap through every conducting layer, and the own spiral rule rejects any closed
conducting loop round a spiral.

## Case 2: supply rejection of the gain was tested only at DC

Run signoff-bias, row bias_ripple (AC from VDD to Q1's collector current, 1 MHz to 5 GHz, as an
S21 change for +-60 mV of ripple, limit 0.5 dB).

The first lna_bias read 0.69 to 0.84 dB over the corners on its extracted netlist (signoff run of
2026-12-23, before the fix), peaking near 0.5 GHz, while its DC change met 2% at many corners, so
the case held. The rail reached node X (QR's collector) through MPO's capacitances: 0.2 V per volt
of ripple at 0.5 GHz in an exploratory AC run of the schematic at typ, which was not kept.

The fix is in the circuit. A 5 pF cap_cmim from X to VSS (CX) was added, the base low-pass RF CF
went from 0.5 ns to 1 ns (still settling in 5 ns, row bias_settle), and the VCAS decoupling cap
was enlarged. The row is binding and reads 0.38 dB at the worst point on extraction (signoff-bias).
The AC figure is checked against a transient in ripple-check.

## Case 3: the extracted netlist has no wiring inductance

Run studies (blocks/lna/studies/wiring_inductance.sp): the small-signal input at the first hand
sizes of 2026-12-23 (gm 91.6 mS, Ct 85.6 fF, rbx 14.6 ohm, Ls 27.7 pH, Lg 0.670 nH at Q 15) with
50 pH added in the emitter path and 50 pH in the base path.

| figure | as sized | with 2 x 50 pH |
|---|---|---|
| Zin at 20.6 GHz | 50.0 - j0.8 ohm | 103.5 + j12.1 ohm |
| highest S11, 19 to 22 GHz | -16.8 dB | -8.4 dB |

With Ls at 28 pH, 50 pH of wire more than doubles the real part. The LNA now carries a three-turn
Ls of 0.156 nH (docs/lna_spiral_probe.md), against which 50 pH is a third rather than twice. This
study was not run again at the new point. No extraction of our own exists
yet. The rule stands in the pending row unbuilt:extraction: the partial inductance of the RF and
ground-return wires, from the drawn layout, goes into the extracted view.
