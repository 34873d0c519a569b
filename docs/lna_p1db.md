# LNA compression point and RF settling (bench p1db)

The p1db bench drives the cell lna (ports RFIN RFOUT VDD VSS) from a 50 ohm source at
f0 = 20.6 GHz whose level steps upward in a transient, and reads the 1 dB compression point from
the fundamental at the output. In a second transient it steps the level once, at the compression
point, and reads how long the output takes to settle (DR-15). The frequency and the port
impedance come from row s21_f0 of signoff/lna.limits.toml. The bench is
blocks/lna/benches/p1db.sp.j2, its circuit and control sections are macros in
blocks/lna/templates/p1db_bench.jinja, and the measurement lines are the engine's macros in
haven_sizer/templates/rf_transient.jinja. The check deck blocks/lna/hand/p1db_check.sp.j2 runs the
same macros at two levels.

## Runs named on this page

| run | what it is |
|---|---|
| p1db-corners | `signoff sim signoff/lna.toml p1db --schematic -j 1 --at temp=0,27,85` on a copy of the working tree on 2026-12-24, with the [[bench]] and the p1db_settle row below added to the copy's signoff/lna.toml: every locked corner at 0, 27 and 85 C |
| p1db-step | the bench of p1db-corners at typ, 27 C in plain ngspice, once as built (48 points a period) and once with 96 points a period |
| p1db-check | the check deck p1db_check on the same copy at typ, 27 C, once with the default solver (Sparse) and once with KLU |
| p1db-base | an exploratory run of the bench's settling transient at worst, 27 C on the same copy, with v(xdut.base) saved as well; the deck was not kept |
| p1db-tests | `python -m pytest -q tests/test_p1db_bench.py` on 2026-12-24: 36 passed in 83 s |
| spiral-full | `make signoff` (`signoff run signoff/lna.toml -j 2`) on 2026-12-24 in a private copy of the working tree with the spiral model (docs/lna_spirals.md), held to two cores; its p1db bench at every locked corner at 0, 27 and 85 C |
| p1db-check-spiral | the check deck p1db_check of tests/test_p1db_bench.py on spiral-full's build at typ, 27 C, with the default solver and with KLU, at -40 and -20 dBm |

The LNA in p1db-corners, p1db-step, p1db-check and p1db-base is the schematic of
blocks/lna/templates/lna.spice.j2 as it stood in the copy on 2026-12-24, with ideal inductors,
Cin 0.25 pF, Ld 1.056 nH (Q 10) and C2 27.3 fF. In spiral-full and p1db-check-spiral its
inductors are the spiral model, Lg 0.716 nH and Ld 0.818 nH at Q of about 25, which raises the
gain by about 3 dB (docs/lna_spirals.md). The levels, the class-A bounds and the DR-15 and
step-size sections below were worked on the first of these.

## Sweep

The source is a sine whose amplitude (a PWL level times `sin`, in a B source) steps through 16
levels of 103 periods each, which is 5.000 ns at 20.6 GHz. Every step falls on a zero of the sine.
The level is the available power of the source, Vs² / (8 x 50 ohm) for an open-circuit amplitude
Vs. The load is 50 ohm, the supply `{vdd}`, and the deck saves only v(rfout) and i(VDD).

In each level the fundamental of v(rfout) is a DFT over the last 41 whole periods (1.99 ns). The
first 3 ns of the level let the input match ring down and the bias move to its new point. The
integrals against cos and sin are trapezoids over the simulator's own points, and they are read on a
uniform grid of 48 points a period, so each window is an exact range of samples. The transient's
time step is held to that grid's step. The gain of a level is 20 log10(2 vout / Vs), which is the
transducer gain and equals S21 for a linear cell.

| figure | what it is |
|---|---|
| pin_NN_dbm, gain_NN_db | each level's available input power and gain |
| ip1db_dbm | the input power where the gain has fallen 1 dB below the first level's gain, linear between the first level that reaches the drop and the one before it |
| ip1db_dbm_bound | 0 when ip1db_dbm is read from a crossing, 1 when no level reached the drop |
| idd_first_ma, idd_last_ma | the supply current averaged over the first and the last level's window |
| idd_drift_pct | 100 (idd_last - idd_first) / idd_first (DR-8) |

When no level reaches the drop, ip1db_dbm is the top level's power and ip1db_dbm_bound is 1. The
true point then lies above the figure, so the figure is a lower bound and never an invented
crossing. The top level (-5 dBm) lies above the ip1db row's limit of -10 dBm, so such a sweep still
meets the row only if the cell is truly better than the limit. A gain that is missing or not
finite stops the deck.

### Levels

The first level, -40 dBm, is the small-signal reference. At typ, 27 C its gain is 11.690 dB against
11.688 dB from `.ac` (p1db-check), and 14.740 dB against 14.737 dB on the spiral model
(p1db-check-spiral). The other 15 levels run from -26 to -5 dBm in steps of 1.5 dB,
placed round two class-A bounds of the 1 dB point, both worked from the sizing by hand:

- Current bound. The drain sees Ld's parallel loss (Q ω L = 1367 ohm) and the load through C2
  (50 (1 + Q²) = 1652 ohm, Q = 1/(ω C2 50 ohm) = 5.66), together R_D = 748 ohm. With a collector
  swing of the full 1.5 mA, the load takes ½ Ic² R_D² / 1652 ohm = -4.2 dBm. With 11.7 dB of gain
  that is an input of -15.9 dBm.
- Voltage bound. The drain can swing from its 1.13 V down to Q1's collector at 0.50 V (op bench,
  typ, 27 C), 0.63 V, which puts -9.2 dBm into the load and needs an input of -20.9 dBm.

The sweep reaches from about 5 dB below the lower bound to about 10 dB above the upper one. The
bounds are rough, so they only place the range. At typ, 27 C the bench reads -18.5 dBm, between
the two (p1db-corners), and at every corner the crossing has at least three levels below it.

## Settling at the compression step (DR-15)

The step is the sweep's own step over which ip1db_dbm was read (levels k-1 to k, with k the first
level compressed by 1 dB), or the top step when no level was. The second transient starts
from the operating point at level k-1, holds it for 20 ns (412 periods, so the bias has come to
rest), steps to level k and holds that for 50 ns.

The bench reads the fundamental of v(rfout) over each last period, a one-period DFT that slides one
sample (1/48 period) at a time. settle_ns is the time after the step at which it comes to stay
within 2% of its own change, on either side of the band. The change is the amplitude over the last
period of the run less that over the period before the step. A step that moves the amplitude by
less than 5% can't be read (the band would be under 0.1% of the amplitude, near the DFT's own
error) and stops the deck.

| figure | what it is |
|---|---|
| settle_from_dbm, settle_to_dbm | the step taken |
| settle_ns | the settling time, row p1db_settle (at most 5 ns, the length of a level) |
| window_error_db | the fundamental over the sweep's window, 5 ns after the step, against that over the last 41 periods of the run, 50 ns after it (DR-8) |

## Results on the spiral model (spiral-full)

| corner | temp | gain, first level | ip1db_dbm | step, dBm | settle_ns | window_error_db | idd first / last | idd_drift_pct |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 15.10 dB | -21.96 | -23 to -21.5 | 0.31 | 0.0005 | 1.93 / 2.57 mA | 33.1 |
| typ | 27 | 14.74 dB | -21.77 | -23 to -21.5 | 0.31 | 0.0006 | 1.97 / 2.61 mA | 32.8 |
| typ | 85 | 13.93 dB | -21.43 | -21.5 to -20 | 0.43 | 0.0009 | 2.06 / 2.71 mA | 31.5 |
| worst | 0 | 13.51 dB | -19.62 | -20 to -18.5 | 0.61 | 0.0036 | 1.59 / 2.38 mA | 50.2 |
| worst | 27 | 13.08 dB | -19.35 | -20 to -18.5 | 0.65 | 0.0038 | 1.61 / 2.41 mA | 49.4 |
| worst | 85 | 12.12 dB | -18.74 | -20 to -18.5 | 0.70 | 0.0039 | 1.69 / 2.48 mA | 46.9 |
| best | 0 | 16.05 dB | -23.29 | -24.5 to -23 | 0.39 | 0.0006 | 2.40 / 2.78 mA | 15.5 |
| best | 27 | 15.75 dB | -23.21 | -24.5 to -23 | 0.39 | 0.0006 | 2.45 / 2.81 mA | 14.8 |
| best | 85 | 15.08 dB | -23.12 | -24.5 to -23 | 0.36 | 0.0007 | 2.57 / 2.91 mA | 13.3 |
| slow_lowr | 0 | 16.06 dB | -21.58 | -23 to -21.5 | 0.43 | 0.0012 | 2.40 / 2.57 mA | 7.4 |
| slow_lowr | 27 | 15.75 dB | -21.46 | -21.5 to -20 | 0.31 | -0.0003 | 2.44 / 2.60 mA | 6.2 |
| slow_lowr | 85 | 15.07 dB | -21.31 | -21.5 to -20 | 0.31 | 0.0008 | 2.57 / 2.69 mA | 4.4 |
| fast_highr | 0 | 13.30 dB | -20.93 | -21.5 to -20 | 0.55 | 0.0026 | 1.60 / 2.69 mA | 67.6 |
| fast_highr | 27 | 12.89 dB | -20.72 | -21.5 to -20 | 0.58 | 0.0029 | 1.63 / 2.72 mA | 66.8 |
| fast_highr | 85 | 12.01 dB | -20.35 | -21.5 to -20 | 0.58 | 0.0028 | 1.70 / 2.79 mA | 64.0 |

Every run crossed 1 dB (ip1db_dbm_bound 0).

- Row ip1db (stretch, at least -10 dBm) is missed at every point, by 8.7 to 13.3 dB, 2.7 to
  3.2 dB further than with ideal inductors (below), which is about the gain the spirals' Q added:
  the output's compression point moved little.
- Row p1db_settle (at most 5 ns) is met, with 0.70 ns at most (worst, 85 C).
- At best, 0 to 85 C the crossing lies in the step from -24.5 to -23 dBm, so two levels of the
  sweep (-26 and -24.5 dBm) stand between the reference and the step.

## Results before the spiral model (p1db-corners)

| corner | temp | gain, first level | ip1db_dbm | step, dBm | settle_ns | window_error_db | idd first / last | idd_drift_pct |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 12.03 dB | -18.73 | -20 to -18.5 | 0.22 | 0.0011 | 1.91 / 2.74 mA | 43.4 |
| typ | 27 | 11.69 dB | -18.53 | -20 to -18.5 | 0.22 | 0.0012 | 1.94 / 2.76 mA | 41.8 |
| typ | 85 | 10.96 dB | -18.28 | -18.5 to -17 | 0.20 | 0.0016 | 2.04 / 2.83 mA | 38.7 |
| worst | 0 | 10.67 dB | -16.77 | -17 to -15.5 | 1.38 | 0.0064 | 1.57 / 2.40 mA | 53.0 |
| worst | 27 | 10.28 dB | -16.55 | -17 to -15.5 | 1.52 | 0.0068 | 1.60 / 2.42 mA | 51.4 |
| worst | 85 | 9.40 dB | -16.02 | -17 to -15.5 | 1.48 | 0.0066 | 1.68 / 2.48 mA | 47.6 |
| best | 0 | 12.98 dB | -20.25 | -21.5 to -20 | 0.29 | 0.0008 | 2.37 / 3.15 mA | 33.3 |
| best | 27 | 12.69 dB | -20.15 | -21.5 to -20 | 0.29 | 0.0008 | 2.41 / 3.17 mA | 31.5 |
| best | 85 | 12.07 dB | -20.04 | -21.5 to -20 | 0.26 | 0.0007 | 2.53 / 3.23 mA | 27.5 |
| slow_lowr | 0 | 13.02 dB | -18.74 | -20 to -18.5 | 0.31 | 0.0013 | 2.36 / 2.97 mA | 25.7 |
| slow_lowr | 27 | 12.72 dB | -18.59 | -20 to -18.5 | 0.31 | 0.0013 | 2.41 / 2.97 mA | 23.5 |
| slow_lowr | 85 | 12.07 dB | -18.40 | -18.5 to -17 | 0.26 | 0.0013 | 2.54 / 3.03 mA | 19.4 |
| fast_highr | 0 | 10.56 dB | -18.09 | -18.5 to -17 | 0.79 | 0.0046 | 1.59 / 2.67 mA | 68.3 |
| fast_highr | 27 | 10.18 dB | -17.93 | -18.5 to -17 | 0.95 | 0.0049 | 1.61 / 2.69 mA | 66.7 |
| fast_highr | 85 | 9.37 dB | -17.61 | -18.5 to -17 | 0.97 | 0.0048 | 1.69 / 2.74 mA | 62.6 |

Every run crossed 1 dB (ip1db_dbm_bound 0). One run of the bench takes about 70 s on this machine
(70.6 s at typ, 27 C in p1db-step), and p1db-corners took 17 min 33 s for its 15 runs on one core.

- Row ip1db (stretch, at least -10 dBm) is missed at every point, by 6 to 10 dB. The 1 dB point
  lies between the two class-A bounds above, so it is set by Q1's 1.5 mA and by the drain's swing
  between the rail and Q1's collector, into R_D = 748 ohm. Moving it to -10 dBm needs several
  times the output power of either bound.
- Row p1db_settle (at most 5 ns) is met, with 1.52 ns at most (worst, 27 C).
- idd_drift_pct is the rise of the average supply current from the first level to the top level,
  mostly Q1's current rising as its base-emitter junction rectifies the drive. It is not a
  settling error. Its top-level value is the least accurate figure of the bench (see below).

## DR-8: 5 ns levels

DR-8 asked that the fundamental read in a 5 ns level equal that of a settled level within 0.1 dB.
window_error_db answers it at every corner point, at the step that sets ip1db_dbm. It is 0.0068 dB
at most (worst, 27 C in p1db-corners), and 0.0039 dB at most on the spiral model (worst, 85 C in
spiral-full). tests/test_p1db_bench.py holds it within 0.1 dB on the LNA
at typ, 27 C. KLU and the default solver gave the same gains to every printed digit (11.6902 and
10.6850 dB at -40 and -18.5 dBm, p1db-check; 14.7395 and 13.0870 dB at -40 and -20 dBm on the
spiral model, p1db-check-spiral). The test holds them within 0.01 dB.

## The settling run's operating point

The bench runs two transients: the stepped sweep, then the one step that settle_ns reads. Since
commit 3f8d284 a `reset` comes before the second, so its operating point is found from the
nodesets, as the sweep's is, rather than from the sweep's last state. With the layout budget's
common ground lead and coupling in place (docs/lna_budget.md) the second transient found no
operating point at typ 0 C from that state ("Transient op failed, timestep too small"), and the
batch runner counted the point as failed. On the same budget with the ground lead at 0, settle_ns
at typ 0 C read 3.44 ns without the reset and 0.39 ns with it, so the starting state reached the
figure; the cause was not traced further. The tables above were made before the change; the
rows of the schematic are run again on every CI run.

## DR-15: settling with Cin and Lg in place

The p1db bench holds the whole LNA, Cin and Lg included, so its settling figure sees RB with Cin.
In p1db-base (worst, 27 C, the step from -17 to -15.5 dBm) the period-averaged DC of Q1's base fell
by 1.39 mV and settled to 2% of that change in 7.3 ns, decaying with a time constant of about
2.3 ns. That is slower than RB Cin alone (3.12 kohm times 0.250 pF, 0.78 ns, from the kit's
models at typ), so the low-pass RF CF (584 ohm and 2.06 pF, 1.2 ns) and CX (5.06 pF) at X take part as well. The
output's fundamental carries only a small part of that tail, 4% of its change 0.5 ns after the
step and 0.4% after 5 ns, so it settles within 2% in 1.5 ns.

An exploratory run on the earlier sizing (Cin 1.36 pF, before Cin was cut to 0.25 pF) stepped from
-17 to -15.5 dBm after only 5 ns at the lower level and read 7.3 ns for the output and about 19 ns
for the base, with a time constant near 5 ns. It used neither the bench's 20 ns hold nor its
deck, so it only shows that this row depends on Cin.

## Checks of the figures (p1db-tests)

| figure or macro | checked against |
|---|---|
| the DFT (fundamental, window mean) | a sum of a DC level and three harmonics of known amplitude, over windows of 1, 3 and 41 periods: within 2e-4 of the amplitude and 20 uV of the mean |
| gain_NN_db, ip1db_dbm | a stand-in cell (50 ohm input, a tanh stage of voltage gain 4 behind 50 ohm) worked by hand: every level within 0.003 dB, the crossing within 0.01 dB of the same interpolation by hand, and within 0.1 dB of the stand-in's true point. A factor of 2 in power would move it by 3 dB |
| the first level's gain | S21 from `.ac` on the LNA at typ, 27 C, within 0.05 dB |
| ip1db_dbm_bound | a linear stand-in, which reports the top level and 1 |
| compression interpolation | given gains compressed by 1.001 dB and by 0.999 dB at the top level, exactly 1 dB at a level, two crossings with the deeper dip first and then second, and gain expansion before the drop. Powers that repeat or fall, a missing gain, a gain that is not finite and a gain count other than the powers' each fail |
| settle_ns | sines whose amplitude steps along a first-order response (tau 1 ns) and second-order responses (zeta 0.25 and 0.35, which end on opposite edges of the band), up and down, against the same reading by hand on 960 points a period. Steps of 4.9% and 5.1% of the amplitude fail and read. A memoryless stand-in settles within its one-period window, and a stand-in whose gain follows the input power through a 2 ns low-pass reads its hand value |
| window_error_db | the stand-in with the 2 ns low-pass (0.03 dB by hand) |
| idd_first_ma, idd_last_ma, idd_drift_pct | a stand-in supply current of i0 + k vin², with k of either sign |
| the LNA at typ, 27 C | the whole bench (60 s), with the crossing, the step chosen and ip1db_dbm redone from its printed gains |

A missing cell, a garbled cell, a missing vector and a window past the end of the run each stop
the deck.

## Numerical accuracy (p1db-step)

With 96 points a period instead of 48, ip1db_dbm moved from -18.534 to -18.531 dBm, settle_ns from
0.217 to 0.213 ns and window_error_db from 0.0012 to 0.0021 dB. The levels near the crossing moved
by 0.02 dB at most. The deeply compressed levels, from -11 dBm up, moved by 0.06 to 0.08 dB, and
idd_last_ma by 2.4% (2.757 to 2.691 mA, idd_drift_pct 41.8% to 38.4%). These did not settle with a
finer step in an exploratory run on the earlier sizing either (the top level's current fell by
2.6% from 48 to 96 points a period and by 1.9% more at 192, with either integration method). The
top levels' gains and idd_drift_pct must therefore be taken as good to about 0.1 dB and 5 points.
The bench stays at 48 points a period, because the row figures do not need more and 96 points
take 119 s a run.

## Notes

- KLU can't place a nodeset on the bias network's node QM (it has no matrix entry of its own) and
  stops with "out of memory". The check deck therefore leaves that one nodeset out for both
  solvers.
- A `.nodeset` whose value is an expression (`{vdd-0.02}`) on a net that does not exist stops
  ngspice with a syntax error, where a plain number only warns. The stand-in cell of the tests
  holds those two nets for that reason.
