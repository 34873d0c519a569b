# LNA active core: first sizes and the transit frequency it needs

Where each first number of blocks/lna/sizing.yaml comes from. The full hand equations of the
match, noise and resonance are the next build step (haven_sizer/equations.py); this page holds
only what the core needed.

The figures on this page were made at the first design point, Q1 at 3 mA with Nx 4. The LNA now
runs Q1 at 1.5 mA (docs/lna_operating_point.md), so `make hand-core` on today's sizing prints other
values: at 1.5 mA, typ, 27 C the core bench's ft reads 115.9 GHz and the unity crossing of |h21|
85.4 GHz (run core-ft-1500, below), a ratio of 0.737 against 0.747 at 3 mA.

## Runs named on this page

| run | what it is |
|---|---|
| q1-op-typ | `make hand-core`: build/hand/q1_op.sp (from blocks/lna/hand/q1_op.sp.j2, the deck blocks/lna/design.py reads too), plain ngspice on the kit's models, typ (hbt_typ, mos_tt), 27 C, VDD = VCAS = 1.2 V, Q1's collector current servoed to the design value. Its unity crossings and cascode transfer were added on 2026-12-24 and come from the same deck run that day |
| core-ft-1500 | `make hand-core netlists` and build/hand/core_ft_check.sp run through haven_sizer.ngspice on 2026-12-24 at the 1.5 mA sizing |
| core-ft-check | `pytest tests/test_core_ft.py` on 2026-12-24: build/hand/core_ft_check.sp (from blocks/lna/hand/core_ft_check.sp.j2), rendered and run in pytest's temporary folder; the core bench's own circuit (the macros of blocks/lna/templates/core_bench.jinja) on lna_core's schematic, typ (hbt_typ, mos_tt), 27 C, VDD = VCAS = 1.2 V |
| q1-gm-typ | `make hand-core` and `pytest tests/test_core_ft.py` on 2026-12-24: build/hand/q1_gm.sp (from blocks/lna/hand/q1_gm.sp.j2), Q1 under M2 as in q1-op-typ and a second Q1 whose collector is held at the same VCE, both servoed to 3 mA, typ, 27 C; one model effect at a time switched off with altermod |
| signoff-core | `signoff run signoff/lna.toml`: the core bench (blocks/lna/benches/core.sp.j2) on the extracted lna_core at the five locked corners and 0, 27, 85 C |
| first-look | the exploratory decks of the kit notes ("Kit and tool notes", section "A first look at the devices"); not project results |
| m2-width-worst | `make hand-core`: build/hand/m2_width.sp (from blocks/lna/hand/m2_width.sp.j2), Q1 (Nx 4, 3 mA) under M2 of three widths, the worst corner's devices (hbt wcs, mos ss), 85 C, VDD = VCAS = 1.14 V |

## Design point

| quantity | value | source |
|---|---|---|
| Q1 collector current ic_q1_ma | 3.0 mA | first-look: NFmin 0.90 to 1.03 dB from 1.3 to 3.8 mA (Nx 2 and 4), 2.0 dB at 4.8 mA where Q1 saturates under the cascode; 3 mA sits inside the flat part and leaves 7 mA of the 10 mA idd limit for the bias network |
| Q1 emitters Nx | 4 (0.07 x 0.90 um each) | first-look (Nx 4 in the flat part); 0.75 mA per emitter. The kit's model scales with Nx only, so Nx is the size (design review DR-2) |
| M2 length | 0.13 um | the kit's least, for the least gate capacitance on Q1's collector |
| M2 width, fingers | 48 um, 24 fingers of 2.0 um | m2-width-worst, below |

### M2 width: the cascode's VGS takes Q1's VCE

With the cascode gate at the rail, Q1's VCE is VDD minus M2's VGS. m2-width-worst:

| M2 width | Q1 VCE | ft through the cascode |
|---|---|---|
| 24 um | 0.220 V | 65.7 GHz |
| 48 um | 0.340 V | 106.0 GHz |
| 96 um | 0.427 V | 121.8 GHz |

48 um takes most of the gain in ft for half the gate capacitance of 96 um. signoff-core on the
extracted layout gives 101.9 GHz at the worst corner, 85 C (106.0 GHz on the schematic in
m2-width-worst). A 96 um M2 was tried with the bias network and did not lower the change of
Q1's current with VDD (docs/lna_bias.md).

## Q1 and M2 at the design point (q1-op-typ)

| figure | value |
|---|---|
| Q1 VCE | 0.429 V |
| Q1 gm | 91.6 mS, the model's intrinsic gm (Ic/VT gives 116 mS, see "Q1's gm against Ic/VT") |
| Q1 beta | 690 |
| Q1 C_pi (cbe + cbep), C_mu (cbc + cbcp) | 34.5 fF, 5.98 fF |
| M2 gm, VGS, Vth | 19.8 mS, 0.771 V, 0.492 V |
| ft of Q1 alone, collector held at 0.429 V | 259.6 GHz |
| ft of Q1 in the cascode (collector current) | 161.0 GHz |
| ft through the cascode (drain current) | 156.2 GHz |
| impedance at Q1's collector at 20.6 GHz | 42.4 ohm |

Hand check of Q1's own ft from the same operating point: gm / (2 pi (C_pi + C_mu))
= 91.6 mS / (2 pi x 40.5 fF) = 360 GHz, 1.39 times the simulated 259.6 GHz. The hand figure
counts only the capacitances that ngspice prints and is within a factor of 2. Note that the two
sums follow q1_op's labels, while in the kit's VBIC cbep (4.50 fF) lies between the extrinsic base
and the collector and cbcp (3.97 fF) between the collector and the substrate (q1-op-typ), so
C_pi above holds some base-collector capacitance and C_mu some collector-substrate capacitance.
The second simulation of the core's ft is in "The core's ft by a second method".

Q1 loses 38% of its ft when its collector sits on the cascode's 42 ohm instead of a fixed
voltage, while M2 passes 97% of Q1's collector current to the drain. At VCE 0.43 V Q1 is close to
quasi-saturation, so the collector swing feeds back through its base-collector charge. This is a
first reading of the numbers, not an analysis; the next build step sizes VCE and M2 with the
equations.

## Q1's gm against Ic/VT

The gm that q1_op prints is the model's intrinsic one, the slope of VBIC's transport current
against the internal base-emitter voltage. At 3 mA it is 91.6 mS, where Ic/VT at 27 C gives
116.0 mS. Run q1-gm-typ takes the difference apart on the kit's npn13G2 (hbt_typ, Nx 4) at the
same collector current, switching one model effect off at a time with altermod:

| step | gm | factor | from |
|---|---|---|---|
| Ic/VT at 27 C | 116.0 mS | | hand |
| NF = 1.018 | 113.9 mS | 0.982 | hand |
| device at 31.2 C instead of 27 C (self-heating) | 112.3 mS | 0.986 | hand, with the heating of q1-gm-typ |
| normalized base charge without the knee (IKF raised to 1 kA) | 111.7 mS | 0.994 | q1-gm-typ |
| high injection at the kit's IKF = 9 mA | 91.6 mS | 0.820 | q1-gm-typ |

- High injection is the main cause. The kit scales IKF with Nx (2.25 mA per emitter), so 3 mA is
  a third of the knee. VBIC divides the transport current by the normalized base charge
  qb = (q1 + sqrt(q1^2 + 4 q2)) / 2 with q2 = qb Ic / IKF, which gives qb - q1 = Ic / IKF = 0.333.
  The intrinsic base conductance is qb / RBI, and it falls from 68.7 mS to 53.5 mS when the knee
  is removed, so qb / q1 = 1.285, q1 = 1.17 and qb = 1.50. The knee then scales gm by
  1 - (qb - q1) / (2 qb - q1) = 0.819, which gives 91.4 mS against the simulated 91.6 mS.
- Q1 dissipates 1.29 mW and the model's thermal resistance (3.26 K/mW at Nx 4) puts it 4.20 K
  above the ambient. With the thermal resistance set near zero, gm is 93.0 mS.
- The emitter and base resistances are not in the model's gm. They act at the terminals. The
  kit's model card gives RE = 7.13 ohm, RBX = 6.93 ohm and RBI = 22 ohm at Nx 4.

The slope dIc/dVBE at Q1's terminals, with the collector held at 0.429 V (q1-gm-typ):

| how | dIc/dVBE |
|---|---|
| AC at 1 GHz, thermal node still | 55.4 mS |
| hand, gm / (1 + gm RE) | 55.4 mS |
| DC, Ic moved by 2% either side | 59.1 mS |
| transient, 100 kHz sine on the base | 59.1 mS |
| AC at 1 MHz | 52.1 mS |

RE degenerates the 91.6 mS to 55.4 mS at RF. At DC the device heats with its own current, which
raises the slope to 59.1 mS, and a transient at 100 kHz agrees with it. The AC analysis at 1 MHz,
where the thermal node should follow as it does at DC, moves the slope the other way instead.
We did not find why. The thermal time constant is near 5 ns, so figures at f0 are not affected,
but an AC analysis of Q1's current below about 100 MHz should be checked against a transient.

## The core's ft by a second method

The core bench reads ft = f0 |h21(f0)|, the single-pole extrapolation behind row core_ft. Run
core-ft-check runs the bench's own circuit (lna_core, the servo, the rails and the AC base current
come from the same macros as the bench) and prints the bench's figure with the bench's own
lines. It then sweeps |h21| from 10 GHz to 1 THz in linear steps of 1 GHz and reads the
frequency where |h21| falls through 1, interpolated linearly between the two grid points around
it. The first and the last crossing on the grid must be the same.

| figure (typ, 27 C) | value |
|---|---|
| the bench's ft, f0 \|h21(f0)\| | 156.2 GHz |
| f \|h21\| read from the sweep at f0 | 156.3 GHz |
| f \|h21\| read from the sweep at f0 / 2 | 158.2 GHz |
| frequency where \|h21\| falls through 1 | 116.7 GHz |
| crossing over the bench's figure | 0.747 |

The two methods were to agree within 5%. They are 25% apart, so their test in
tests/test_core_ft.py is kept and marked as an expected failure (miss core_ft_unity). The
extrapolation holds up to f0, where f |h21| is still flat (158.2 GHz at f0 / 2). Above f0 two
effects bend |h21| of the drain:

- M2's source node, Q1's collector, is a pole. The drain carries 0.970 of Q1's collector current
  at f0 and 0.555 at 6 f0 (q1-op-typ), and a single pole fits both points at 83 GHz (82.9 and
  82.4 GHz). Q1's collector current alone crosses 1 at 251.8 GHz. Through the cascode, the drain
  current crosses at 116.7 GHz.
- Q1's own |h21| falls slower than 1/f above f0, which pulls the other way. Q1 alone, its
  collector held, crosses 1 at 329.4 GHz against 259.6 GHz extrapolated, and Q1 under the cascode
  at 251.8 GHz against 161.0 GHz (q1-op-typ). Part of the base-collector capacitance sits at the
  extrinsic base (cbep and CBCO), so at high frequency some base current passes straight to the
  collector. A scratch run with CJEP and CBCO set to zero brought the two figures of Q1 alone
  within 1% of each other. That run was not kept, so its other figures are not quoted.

The same test file holds both methods on an ideal transconductor with a current into C_pi. With
one pole they agree with gm / (2 pi C_pi) = 160 GHz within 0.5%. With a second pole at 83 GHz they
give 155.3 GHz and 101.4 GHz, as the hand formulas do, so the disagreement on the core is what a
pole near 83 GHz does and not an error of either measurement.

For the gain at f0 the figure that counts is |h21(f0)|, which the bench reads, so row core_ft
keeps the extrapolation. The check still catches a bench that reads at another frequency or
scales its figure: the bench must hold the check's lines verbatim, and f |h21| from the sweep at
f0 must be within 1% of the bench's figure.

## Transit frequency the gain needs

The inductively degenerated input, matched to Rs = 50 ohm at f0, has an effective
transconductance from the source voltage Gm = omega_T / (2 omega_0 Rs). With the drain tank's
parallel resistance Rp and the output matched to 50 ohm without loss, the transducer gain is

    GT = Gm^2 Rp Rs = (fT / f0)^2 Rp / (4 Rs)

For Ld = 0.32 nH (first-look) with Q = 10, Rp = Q omega_0 Ld = 10 x 2 pi x 20.6 GHz x 0.32 nH
= 414 ohm, so GT = 2.07 (fT / f0)^2.

| case | GT | fT / f0 | fT |
|---|---|---|---|
| S21 = 8 dB, lossless passives (the spec row s21_f0) | 8 dB = 6.31 | 1.75 | 36 GHz |
| plus 2 dB for the spirals' and the output network's loss, and 2 dB for corners | 12 dB = 15.8 | 2.77 | 57 GHz |

The own row core_ft (signoff/lna.toml) holds the core's ft at 57 GHz or more at every corner
and temperature on the extracted netlist. signoff-core: 101.9 GHz at the worst corner, 85 C;
195.5 GHz at the most.
