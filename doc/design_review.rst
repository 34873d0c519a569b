Design review: cases that held
==============================

Cases of the second review of the plan that a simulation of this project showed to hold. Each
names the run that showed it. The decks in blocks/lna/studies/ hold ideal elements with the
case's own numbers; they are studies, not benches of a signed-off cell.

Case 1: a closed guard ring is a shorted turn round a spiral
-------------------------------------------------------------

Run: ``make studies`` (blocks/lna/studies/ring_shorted_turn.sp), ngspice AC at 20.6 GHz.

===============================  ===========  ========
Lg 0.45 nH, Q 15, ring 0.3 nH,   ring closed  ring cut
20 ohm, k = 0.4
===============================  ===========  ========
Q of Lg                          6.63         15.0
series L                         0.393 nH     0.450 nH
series R                         7.68 ohm     3.88 ohm
===============================  ===========  ========

The ring takes more than half of the spiral's Q. No spiral is drawn yet; the rule is in the
pending descriptions of unbuilt:rule_spiral_shield and unbuilt:lna_layout: every guard ring and
its shield tie are broken by one gap through every conducting layer, and the own spiral rule
rejects any closed conducting loop round a spiral.

Case 2: supply rejection of the gain was tested only at DC
-----------------------------------------------------------

Run: ``signoff run signoff/lna.toml``, bench bias, row bias_ripple (AC from VDD to Q1's
collector current, 1 MHz to 5 GHz, as an S21 change for +-60 mV of ripple; limit 0.5 dB).

The first lna_bias read 0.69 to 0.84 dB over the corners on its extracted netlist (signoff run
of 2026-12-23, before the fix), peaking near 0.5 GHz, while its DC change met 2% at many
corners: the case held. The rail reached node X (QR's collector): 0.2 V per volt of ripple at
0.5 GHz in an exploratory AC run of the schematic at typ (not kept), through MPO's capacitances. Fixed in the circuit: a 5 pF cap_cmim from X to GND
(CX), the base low-pass RF CF taken from 0.5 ns to 1 ns (still settling in 5 ns, row
bias_settle), and a larger VCAS decoupling cap. The row is binding and reads 0.38 dB at the
worst point on extraction (docs/lna_bias.md, run signoff-bias). The AC figure is checked
against a transient with 60 mV of ripple at 200 MHz (tests/test_ripple_check.py: 0.710 and
0.712 per volt).

Case 3: the extracted netlist has no wiring inductance
-------------------------------------------------------

Run: ``make studies`` (blocks/lna/studies/wiring_inductance.sp), the small-signal input at the
first hand sizes (docs/lna_hand.md) with 50 pH added in the emitter path and 50 pH in the base
path.

=================================  ==========  ===============
                                   as sized    with 2 x 50 pH
=================================  ==========  ===============
Zin at 20.6 GHz                    50.0 - j0.8  103.5 + j12.1 ohm
highest S11, 19 to 22 GHz          -16.8 dB    -8.4 dB
=================================  ==========  ===============

With Ls at 28 pH, 50 pH of wire more than doubles the real part. No extraction of our own
exists yet; the rule is in the pending description of unbuilt:extraction: partial inductance
of the RF and ground-return wires, from the drawn layout, in the extracted view.
