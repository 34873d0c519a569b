# LNA active core: first sizes and the transit frequency it needs

Where each first number of blocks/lna/sizing.yaml comes from. The full hand equations of the
match, noise and resonance are the next build step (haven_sizer/equations.py); this page holds
only what the core needed.

## Runs named on this page

| run | what it is |
|---|---|
| q1-op-typ | `make hand-core`: build/hand/q1_op.sp (from blocks/lna/hand/q1_op.sp.j2, the deck blocks/lna/design.py reads too), plain ngspice on the kit's models, typ (hbt_typ, mos_tt), 27 C, VDD = VCAS = 1.2 V, Q1's collector current servoed to the design value |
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
| Q1 gm | 91.6 mS (Ic/VT would give 116 mS; the cause of the difference was not looked into) |
| Q1 beta | 690 |
| Q1 C_pi (cbe + cbep), C_mu (cbc + cbcp) | 34.5 fF, 5.98 fF |
| M2 gm, VGS, Vth | 19.8 mS, 0.771 V, 0.492 V |
| ft of Q1 alone, collector held at 0.429 V | 259.6 GHz |
| ft of Q1 in the cascode (collector current) | 161.0 GHz |
| ft through the cascode (drain current) | 156.2 GHz |
| impedance at Q1's collector at 20.6 GHz | 42.4 ohm |

Hand check of Q1's own ft from the same operating point: gm / (2 pi (C_pi + C_mu))
= 91.6 mS / (2 pi x 40.5 fF) = 360 GHz, 1.39 times the simulated 259.6 GHz. The hand figure
counts only the capacitances that ngspice prints and is within a factor of 2.

Q1 loses 38% of its ft when its collector sits on the cascode's 42 ohm instead of a fixed
voltage, while M2 passes 97% of Q1's collector current to the drain. At VCE 0.43 V Q1 is close to
quasi-saturation, so the collector swing feeds back through its base-collector charge. This is a
first reading of the numbers, not an analysis; the next build step sizes VCE and M2 with the
equations.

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
