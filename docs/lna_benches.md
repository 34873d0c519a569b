# LNA sp and noise benches

The sp and noise benches measure the cell lna (ports RFIN RFOUT VDD VSS) between 50 ohm ports at
f0 = 20.6 GHz. Every frequency, band and port impedance comes from the rows of
signoff/lna.limits.toml through `spec`. The measurement lines are macros in
haven_sizer/templates/rf.jinja, so the benches, the check deck blocks/lna/hand/k_grid_check.sp.j2,
the proofs in haven_sizer/sparams.py and `make touchstone` all run the same lines.

## Runs named on this page

| run | what it is |
|---|---|
| rf-pytest | `python -m pytest -q tests/test_sp_bench.py tests/test_noise_bench.py tests/test_sparams.py tests/test_corners.py` on 2026-12-24: 95 passed, none skipped |
| rf-figures | the decks of rf-pytest run once more on 2026-12-24 with every figure printed, at typ and 27 C |
| signoff-sim-rf | `signoff sim signoff/lna.toml sp noise --schematic -j 1 --samples 0` on a copy of the working tree on 2026-12-24: every locked corner at 0, 27 and 85 C |
| touchstone-1224 | `make touchstone` on the same copy |
| vss-ground-tests | `python -m pytest -q tests/test_ground.py` on 2026-12-25, commit cfd03fe, held to two cores, with every figure printed once more from the same calls: the cells and benches rendered from the committed sizing, no layout budget |

The LNA in these runs is the schematic of blocks/lna/templates/lna.spice.j2 as it stood in the
working tree on 2026-12-24, with ideal inductors. Its figures will move as the design does.

## sp bench

The cell sits between two ngspice ports (`V1 rfin 0 dc 0 ac 1 portnum 1 z0 50`, and V2 on RFOUT),
with VDD from `{vdd}`. A port holds its node at 0 V through 50 ohm, so the cell must block DC at
both ports (the schematic does, with XCIN and XC2).

The sweep is `sp lin 591` from 1 to 60 GHz, a point every 100 MHz with both ends included. A log
sweep of 20 points a decade stops at 56.2 GHz and steps 12% (DR-17).

| figure | what it reads |
|---|---|
| s21_f0_db | dB(S21) at 20.6 GHz, which is a grid point |
| s11_band_db, s12_band_db, s22_band_db | highest dB value from 19 to 22 GHz, both edges included |
| k_min | lowest Rollet K, (1 - \|S11\|² - \|S22\|² + \|Δ\|²) / (2 \|S12 S21\|), over the whole sweep |
| delta_max | highest \|Δ\| = \|S11 S22 - S12 S21\| over the whole sweep |

Each meas result carries its own name (`s11_band_db_found`), and ngspice prints that line too. Only
the echo lines carry the figure names. A two-port with S12 = 0 makes K divide by zero, and the run
fails rather than reading as stable.

## Noise bench

VSRC drives RFIN through RSRC (50 ohm). RFOUT is loaded by RLOAD (50 ohm, `noisy=0`). One `noise`
point at 20.6 GHz is run with a summary argument of 1, which keeps each device's part of the output
noise in the plot. The noise factor is the total output noise over the part that RSRC makes:

    F = onoise² / onoise_rsrc²,   nf_f0_db = 10 log10 F

The bench also prints source_k, the noise temperature of RSRC read back through the gain from VSRC
(onoise_rsrc² inoise² / (onoise² 4 k Rs)). It gates nothing, but every run shows whether the source
sat at 290 K.

### Source at 290 K

ngspice gives a resistor the circuit temperature in `.noise`, so a plain RSRC sits at the corner's
temperature (DR-4). The bench runs an op, reads the circuit temperature from RSRC (`@rsrc[temp]`;
RSRC has no temp or dtemp of its own), and then alters RSRC's dtemp to 290 K less that. Source
temperature in K, read by source_k of the noise bench on the resistor-only case (run rf-figures):

| setting on RSRC | 0 C | 27 C | 85 C |
|---|---|---|---|
| none | 273.15 | not run | 358.15 |
| dtemp from the op (the bench) | 290.0 | 290.0 | 290.0 |
| `dtemp=-10.15` | 263.0 | 290.0 | 348.0 |
| `temp=-10.15` | 290.0 | 290.0 | 290.0 |
| `temp=-10.15` with `.options tnom=50` | not run | not run | 313.0 |
| `temp=16.85` | not run | 317.0 | not run |

An instance temp is read in `.noise` as an offset from TNOM, whatever the circuit temperature. So
`temp=-10.15` holds 290 K only while TNOM is 27 C. The dtemp step depends on the circuit
temperature alone, so the bench uses it. In signoff-sim-rf, source_k read 290 at all 15 points.

### Resistor-only check

A series 50 ohm between the ports (tests/cases/rf/series_50.spice) goes through the noise bench as
signoff runs it. The hand value is F = 1 + (R/Rs)(T/290), and the limit is 0.05 dB (run
rf-figures).

| temperature | hand | bench |
|---|---|---|
| 0 C | 2.8823 dB | 2.88226 dB |
| 27 C | 3.0856 dB | 3.08564 dB |
| 85 C | 3.4928 dB | 3.49278 dB |

With the dtemp step taken out, the bench reads 3.0103 dB at both 0 and 85 C, 0.13 dB and 0.48 dB
from the hand values, and the test catches it.

## Ground net (DR-26)

Every cell names its ground VSS, and each bench ties the cell's VSS pin to its own node 0
(`XDUT rfin rfout vdd 0 lna`). ngspice reads a net named gnd, in any case, as node 0 inside every
subcircuit. A cell whose ground was called GND would therefore short whatever the level above puts
between that pin and its own ground, and no figure would show it. The name is guarded twice:

- The renderer stops at any element or .subckt line that names a net gnd, in `make netlists` and
  in the batch runner alike. The error names the file, the cell and the line. A name that merely
  holds the letters (GNDA, VSS_GND) passes.
- A places file whose ground is gnd fails to load, so the splice of the layout budget cannot put
  its node capacitances on node 0 unseen.

The effect on the LNA, each case run a second time on a copy of the cells with VSS renamed GND
(run vss-ground-tests):

| case | corner | figure | without the element | with it | on the GND copy, with it |
|---|---|---|---|---|---|
| 100 ohm from VSS to the bench ground (1 mohm without) | typ, 27 C | Idd | 2.063 mA | 1.937 mA | 2.063 mA |
| | | Q1's VCE | 0.493 V | 0.324 V | 0.493 V |
| | | current in the resistor | | 1.937 mA | 0 |
| 40 pH from VSS to the bench ground | slow_lowr, 0 C | k_min | 5.856 | 1.192 | 5.856 |
| | | S11 over the band | -12.81 dB | -6.93 dB | -12.81 dB |
| | | S21 at f0 | 16.44 dB | 13.90 dB | 16.44 dB |

On the GND copy every printed digit is the same with and without the element. The 40 pH case
stands for a common ground lead, which the layout budget does not hold yet.

## Proofs

### S-parameters from two AC runs

haven_sizer.sparams re-derives S from two plain `ac` runs, port 1 driven through 50 ohm with port 2
terminated in 50 ohm and then the reverse, each port with a 0 V sense. The waves
a = (V + Z0 I) / 2√Z0 and b = (V - Z0 I) / 2√Z0 of both runs give S = B A⁻¹ as an skrf.Network,
whatever the terminations hold. This is held against ngspice's `sp` at typ, 27 C, with a limit of
0.1 dB and 2 degrees on each of the four parameters (run rf-figures):

| two-port | 1 GHz | 20.6 GHz | 60 GHz |
|---|---|---|---|
| stand-in (tests/cases/rf/lna_standin.spice) | 5.7e-13 dB, 9.3e-12 deg | 1.4e-12 dB, 4.9e-11 deg | 1.6e-12 dB, 2.4e-11 deg |
| lna schematic | 2.6e-8 dB, 7.9e-9 deg | 5.5e-8 dB, 2.6e-7 deg | 3.6e-8 dB, 9.3e-8 deg |

Both analyses solve the same linear circuit, so agreement to rounding is expected. What the proof
catches is a port read the wrong way round, a wrong port impedance or a wrong sense, and the
synthetic cases in tests/test_sparams.py show each of those (unequal S12 and S21, ports swapped).

The sp bench's figures against skrf on the AC network, typ and 27 C (run rf-figures):

| figure | stand-in, bench | stand-in, skrf | lna, bench | lna, skrf |
|---|---|---|---|---|
| s21_f0_db | 9.37092 | 9.37092 | 11.9722 | 11.9722 |
| s11_band_db | -15.4349 | -15.4349 | -14.751 | -14.7510 |
| s12_band_db | -38.1318 | -38.1318 | -40.5837 | -40.5837 |
| s22_band_db | -10.2293 | -10.2293 | -3.06467 | -3.06467 |
| k_min | 2.86877 | 2.86877 (44.0 GHz) | 12.3508 | 12.3508 (25.3 GHz) |
| delta_max | 0.390706 | 0.390706 (50.7 GHz) | 0.966734 | 0.966734 (1 GHz) |

### Hand values of the macros

Two-port stand-ins of shunt input and output, a transconductance and a feedback branch
(tests/cases/rf/two_port.spice.j2) put every worst point on an edge, once at the high edges and
60 GHz and once at the low edges and 1 GHz. Each figure is held against skrf on the element values,
within 0.002 dB or 1e-4 relative. One grid step past each band edge the parameter is at least
0.004 dB higher, so an edge dropped or a step past it shows (run rf-pytest).

### K between grid points

k_min on the bench's grid is held against a 10 MHz grid in one deck (k_grid_check), at typ and
27 C. The bench's figure may sit at most 0.01 above the fine grid's (run rf-figures):

| two-port | 100 MHz grid | 10 MHz grid |
|---|---|---|
| stand-in | 2.86877 | 2.86875 |
| lna schematic | 12.3508 | 12.3508 |

The dip stand-in has a series RLC of 300 ohm and Q = 20 at 58 GHz as its feedback, a
non-inverting transconductance of 0.2 S and 50 ohm shunts. On a 10 MHz grid skrf finds K below 1
from 56.96 to 59.06 GHz and least 0.6066 at 58.0 GHz. The bench reads k_min = 0.606557, and so does
the 10 MHz grid of k_grid_check. The same deck swept at 20 points a decade reads 1.53187, because
its last point is 56.2 GHz (run rf-figures).

## Corners

haven_sizer.corners turns a locked corner into its .lib lines, then `.temp` and `.param vdd`. A
key that is absent reads typ. An unknown corner, key or value fails and names the corner.

| key | library | values |
|---|---|---|
| process | cornerMOSlv.lib | tt, ss, ff, sf, fs as mos_tt ... mos_fs |
| res | cornerRES.lib | typ, wcs, bcs as res_typ, res_wcs, res_bcs |
| cap | cornerCAP.lib | cap_typ, cap_wcs, cap_bcs |
| hbt | cornerHBT.lib | hbt_typ, hbt_wcs, hbt_bcs |

tests/test_corners.py finds every section in the kit's libraries. It also shows that the worst and
best corners move an sg13_lv_nmos current and an rppd current in opposite directions from typ.
Note that signoff also loads cornerMOShv.lib, cornerDIO.lib and the bondpad library. A cell with
high-voltage MOS or diodes needs those added here.

## Touchstone files

`make touchstone` runs the sp circuit on the schematic (every netlist in build/netlists) at each
locked corner, at its own temperature and rail, one run folder each under build/touchstone/. skrf
writes build/touchstone/lna_CORNER.s2p (real and imaginary, 50 ohm). A corner's old file is removed
before its run, and a failed run fails the target.

S21 at 20.6 GHz from the files (touchstone-1224) against the sp bench at the same corner and
temperature (signoff-sim-rf):

| corner | temperature | file | bench |
|---|---|---|---|
| typ | 27 C | 11.9722 dB | 11.972 dB |
| worst | 85 C | 9.8645 dB | 9.8645 dB |
| best | 0 C | 13.0604 dB | 13.06 dB |
| slow_lowr | 27 C | 12.6947 dB | 12.695 dB |
| fast_highr | 27 C | 10.7365 dB | 10.736 dB |
