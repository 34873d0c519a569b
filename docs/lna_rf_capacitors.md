# LNA capacitors that carry RF current

XCDL, the 2 pF MIM at Ld's cold end, closes the drain tank, and CG, the 1 pF MIM at M2's gate,
holds the cascode's gate at AC ground. Both were the kit's cap_cmim, a near-ideal model: the
MIM's area and edge capacitance behind 55 mohm. The kit's RF model cap_rfcmim adds the plate's
and the feeds' inductance, their skin loss, and the bottom plate's path through the oxide to the
substrate. Since the design review's finding DR-28 both are cap_rfcmim, and lna_core draws CG with
the kit's rfcmim PCell (docs/lna_core_layout.md, "The drawn loop"). Every other MIM that is not a
series capacitor of the RF path stays cap_cmim, for the reasons below. The series capacitors Cin,
Cex and C2 are left to a later issue.

## Runs named on this page

| run | what it is |
|---|---|
| mim-currents-1 | `make mim-currents` on 2026-12-25, commit 334a418: blocks/lna/studies/mim_currents.py puts a 0 V probe at every MIM's top plate in the cells rendered with blocks/lna/layout_budget.yaml, drives RFIN from 50 ohm into a 50 ohm load and reads each MIM's current at 20.6 GHz against Ld's, at the five locked corners and 0, 27 and 85 C; then again with each MIM that is not a series capacitor under the other model (a cap_rfcmim gets a 5 um feed), and S21 from the same run; 22 s on two cores |
| mim-models-1 | `make mim-models` on 2026-12-25, commit 334a418: blocks/lna/studies/mim_models.py, the rows s21_f0, s11_band, nf_f0 and k_wide through the batch runner with the layout budget, at the five locked corners and 0, 27 and 85 C, with XCDL and CG each as cap_cmim and as cap_rfcmim, each pairing in a copy of the tree; 32 s on two cores |
| budget-rows-3 | `haven-sizer lna budget --parasitics blocks/lna/layout_budget.yaml --jobs 2 --out build/budget_rows_3`, then the same with `--spiral-l sum`, on 2026-12-25, commit adb5e63: every binding row of cell lna through the batch runner at the five locked corners and 0, 27 and 85 C |
| supply-singular | the same command on 2026-12-25, commit 334a418, which stopped at slow_lowr 85 C (section "A warning of the supply bench") |
| check-steps | build/hand/p1db_check.sp and build/hand/ripple_lna_check.sp of `make netlists` on 2026-12-25, commit 334a418, in plain ngspice (one thread, the kit's .spiceinit), each as built and with its transient's step cut to a quarter (p1db_check: 192 points a period and its sample indices scaled to match; ripple_lna_check: 40 points a period as before this change against 160 as built), and p1db_check's `.ac` at 20.5, 20.6 and 20.7 GHz, also on commit 78b39e8 |
| signoff-rf | `make netlists gds extracted`, then `signoff run signoff/lna.toml -j 2` on 2026-12-25, commit f0e191d: drc 5 of 5, lvs 10 of 10, pex 5 of 5, spec 23 of 41 items, faults 6 of 6, SIGNOFF OPEN; 11 min 32 s on two cores |
| rf-tests | `make test` on 2026-12-25, commit adb5e63: 1121 passed and 4 expected failures, the three listed misses and miss:p1db_gain_ac; 5 min 24 s on two cores |

## The model

The kit's model (libs.tech/ngspice/models/capacitors_mod.lib, subcircuit cap_rfcmim) has the
terminals PLUS (top plate), MINUS (bottom plate) and bn (substrate), and takes w and l from 7 to
75 um and the feed width wfeed from 1 um to 30 um, at most w - 1.2 um. Its capacitor is the same
cmim_core as cap_cmim's, so C does not change. In series with it are Lskin in parallel with
Rskin, Lmim of lplate + lfeed - lskin, Rmim, and Lfeed to MINUS, so the feed's inductance
appears twice. The bottom plate reaches bn through Cox and Csub in parallel with Rsub. The
templates write bn as the cell's VSS (blocks/lna/templates/capacitors.jinja), and the sizing gives
wfeed (haven_sizer/kit.py holds the bounds).

| MIM | w x l | wfeed | lplate + lfeed | lfeed | Rmim | Rskin |
|---|---|---|---|---|---|---|
| XCDL | 36.5 x 36.5 um | 5 um | 19.4 pH | 6.0 pH | 0.36 ohm | 0.41 ohm |
| CG | 26 x 26 um | 20 um | 12.2 pH | 2.5 pH | 0.18 ohm | 0.34 ohm |

These are the kit's expressions at the sizing's values. XCDL's feed is as wide as Ld's 5 um
track, which it meets at Ld's cold end; the top cell has no layout yet, so this is the width the
layout is held to. CG's feed is 20 um, as wide as XRGM's GDEC end that it feeds.

## Which MIMs carry RF current (mim-currents-1)

| MIM | nodes | model | of Ld's current, typ 27 C | most, at | S21 under the other model: largest change, at |
|---|---|---|---|---|---|
| XCDL | VDL VSS | cap_rfcmim | 98.3 % | 98.6 %, fast_highr 85 C | +0.903 dB as cap_cmim, slow_lowr 0 C |
| XC2 | DRAIN RFOUT | cap_cmim | 36.9 % | 40.5 %, fast_highr 85 C | series capacitor |
| XCG | GDEC VSS | cap_rfcmim | 34.2 % | 37.1 %, fast_highr 85 C | -0.017 dB as cap_cmim, slow_lowr 0 C |
| XCIN | RFIN IN | cap_cmim | 10.2 % | 17.5 %, fast_highr 85 C | series capacitor |
| XCEX | BASE EMIT | cap_cmim | 5.59 % | 10.5 %, fast_highr 85 C | series capacitor |
| XCSUP | VDEC VSS | cap_cmim | 2.74 % | 2.77 %, typ 85 C | +0.010 dB as cap_rfcmim, slow_lowr 0 C |
| XCX (lna_bias) | X VSS | cap_cmim | 2.13 % | 2.42 %, worst 0 C | -0.007 dB as cap_rfcmim, slow_lowr 0 C |
| XCVC (lna_bias) | VCAS VSS | cap_cmim | 0.654 % | 0.925 %, best 85 C | less than 0.001 dB as cap_rfcmim |
| XCF (lna_bias) | F VSS | cap_cmim | 0.255 % | 0.349 %, fast_highr 85 C | less than 0.001 dB as cap_rfcmim |

A MIM is taken as an RF capacitor when it carries more than a tenth of Ld's current at f0 at any
point. XCDL carries nearly all of it and CG about a third, and the next shunt MIM carries under
3 %, so the line falls in a wide gap. The MIMs kept as cap_cmim, and why:

- XCSUP carries 2.7 % of Ld's current, and RSUP's 20 ohm in series with it outweighs the RF
  model's 29 pH (3.7 ohm at f0); as cap_rfcmim it moves S21 by 0.010 dB at most. Note that the
  benches hold VDD at the ports' ground by an ideal source, so XCSUP sees only the common ground
  lead's voltage. The supply's own wiring is in no budget yet.
- XCX carries 2.1 %; as cap_rfcmim it moves S21 by 0.007 dB at most.
- XCVC carries 0.65 %: RG's 165 ohm and CG stand between VCAS and M2's gate.
- XCF carries 0.26 %: RB (rhigh) isolates the base feed from Q1's base.

The three bias MIMs are drawn in lna_bias as cap_cmim and stay so. Any of them would be an RF
capacitor again if a later design put more of the RF current through it, and
tests/test_rf_capacitors.py holds the rule at typ 27 C, fast_highr 85 C and worst 0 C.

## Rows with each model (mim-models-1)

The sp and noise benches with the layout budget, worst over the five corners and 0, 27 and 85 C:

| XCDL | CG | S21 at f0: worst, at | S11 over the band: worst, at | NF at f0: worst, at | k_wide: worst, at |
|---|---|---|---|---|---|
| cap_cmim | cap_cmim | 7.613 dB, fast_highr 85 C | -9.976 dB, slow_lowr 0 C | 3.670 dB, worst 85 C | 1.330, slow_lowr 0 C |
| cap_cmim | cap_rfcmim | 7.613 dB, fast_highr 85 C | -10.038 dB, slow_lowr 0 C | 3.670 dB, worst 85 C | 1.491, slow_lowr 0 C |
| cap_rfcmim | cap_cmim | 6.903 dB, fast_highr 85 C | -9.965 dB, slow_lowr 0 C | 3.680 dB, worst 85 C | 1.320, slow_lowr 0 C |
| cap_rfcmim | cap_rfcmim | 6.902 dB, fast_highr 85 C | -10.012 dB, slow_lowr 0 C | 3.680 dB, worst 85 C | 1.480, slow_lowr 0 C |

The first row is the design before this change (budget-rows-2, docs/lna_budget.md, gives the same
figures) and the last is the design as committed.

- XCDL's RF model takes 0.71 dB off the worst S21, at fast_highr 85 C. Its plate and feeds add
  inductance in series with Ld's cold end, so the tank's centre falls below f0 (section "Check
  decks and the tank's slope"), and Rmim and Rskin load it. The review's case (DR-28) found 0.84 dB at worst 85 C and 0.81 dB at fast_highr
  85 C in its own decks; tests/test_rf_capacitors.py holds the fall at both points between 0.5 and
  1.2 dB. Ld is to be re-centred with this model in place in the design point of issue 17.
- CG's RF model leaves S21 and NF as they were and lifts k_wide from 1.33 to 1.49. Rmim and Rskin
  sit inside M2's gate loop, in series with XRGM, and damp it further. It also takes S11 over the
  band 0.06 dB lower, and with both models the sp bench with the budget meets -10 dB there by
  0.01 dB.
- NF rises by 0.01 dB with XCDL's model.

## Rows with the budget after the change (budget-rows-3)

| row | figure | limit | current-sheet L: worst, at | margin | Greenhouse-sum L: worst, at | margin |
|---|---|---|---|---|---|---|
| s21_f0 | sp.s21_f0_db | at least 8 | 6.902, fast_highr 85 C | -0.137 | 9.666, fast_highr 85 C | +0.208 |
| s11_band | sp.s11_band_db | at most -10 | -10.01, slow_lowr 0 C | +0.001 | -11.88, slow_lowr 0 C | +0.188 |
| nf_f0 | noise.nf_f0_db | at most 4.5 | 3.68, worst 85 C | +0.182 | 3.637, worst 85 C | +0.192 |
| idd | op.idd_ma | at most 10 | 2.727, slow_lowr 85 C | +0.727 | 2.727, slow_lowr 85 C | +0.727 |
| rollet_k | sp.k_min | at least 1 | 1.792, best 0 C | +0.792 | 1.697, best 0 C | +0.697 |
| rollet_delta | sp.delta_max | at most 1 | 0.9869, worst 0 C | +0.013 | 0.9871, worst 0 C | +0.013 |
| supply_s21 | supply.s21_delta_db | at most 0.5 | 0.2703, slow_lowr 85 C | +0.459 | 0.2908, slow_lowr 85 C | +0.418 |
| vce_q1 | op.vce_q1_low_v | at least 0.3 | 0.3594, slow_lowr 0 C | +0.198 | 0.3594, slow_lowr 0 C | +0.198 |
| ripple | ripple.ripple_db | at most 0.5 | 0.2455, worst 85 C | +0.509 | 0.2563, worst 85 C | +0.487 |
| p1db_settle | p1db.settle_ns | at most 5 | 2.825, worst 27 C | +0.435 | 2.073, worst 85 C | +0.585 |
| device_voltages | op.dev_margin_mv | at least 0 | 247.1, best 85 C | +2.471 | 247.1, best 85 C | +2.471 |
| k_wide | kwide.k_wide_min | at least 1 | 1.48, slow_lowr 0 C | +0.480 | 1.641, slow_lowr 0 C | +0.641 |
| s21_rmargin | sp_margin.s21_f0_db | at least 8 | 6.295, fast_highr 85 C | -0.213 | 8.707, fast_highr 85 C | +0.088 |
| s11_rmargin | sp_margin.s11_band_db | at most -10 | -10.44, best 0 C | +0.044 | -12.4, best 0 C | +0.240 |
| nf_rmargin | noise_margin.nf_f0_db | at most 4.5 | 3.982, worst 85 C | +0.115 | 3.948, worst 85 C | +0.123 |

The margin is the optimiser's, as in docs/lna_budget.md. With every spiral at its current-sheet
L two rows miss, both at fast_highr 85 C: s21_f0 by 1.10 dB and s21_rmargin by 1.71 dB, against
7.613 and 6.933 dB before the change (budget-rows-2). s11_band with the budget is now met, by
0.01 dB at slow_lowr 0 C, where it missed by 0.02 dB, and k_wide rises from 1.330 to 1.48. The
other rows move by little: nf_rmargin from 3.974 to 3.982 dB, s11_rmargin from -10.47 to -10.44
dB, p1db_settle from 2.777 to 2.825 ns. With every spiral at its Greenhouse sum every row is met,
s21_f0 at 9.666 dB (10.46 before) and s21_rmargin at 8.707 dB (9.350 before). Both S21 rows are
left to the design point of issue 17, which is to re-centre Ld with XCDL's model in place.

## Sign-off (signoff-rf)

signoff's own runs of the command benches give the batch runner's figures at the current sheet:
k_wide 1.48038 at slow_lowr 0 C, s21_rmargin 6.29512 dB at fast_highr 85 C (6 of 15 points
outside, 4 in ci-fresh-16, docs/lna_budget.md), s11_rmargin -10.4358 dB at best 0 C and nf_rmargin 3.98174 dB at
worst 85 C. Every planted fault is still caught. gate_damping_dropped now takes k_wide only to
0.838 at slow_lowr 0 C, where the copy without XRGM fell below 0 with CG as cap_cmim
(signoff/lna.toml, the fault's note). CG's own Rmim and Rskin sit in that loop too.

## A warning of the supply bench (supply-singular)

With the budget and XCDL as cap_rfcmim, the supply bench at slow_lowr 85 C prints "Warning:
singular matrix" on the nodes xdut.xbias.nd2 and xdut.xbias.pg inside a dynamic gmin stepping,
between notes of the rppd model (vmax), and the stepping then completes. The runner took a
singular matrix as recovered only when a stepping note followed it at once, so it failed the
point and the budget command stopped. A warning that falls inside a stepping already begun is
now recovered on the same terms, when the stepping reaches its completed note with no error line
and no figure between (haven_sizer/ngspice.py; tests/test_ngspice.py holds the case as printed,
and the same notes with no stepping before, after a completed one and in one that fails stay
errors). budget-rows-3 ran with that rule.

## Check decks and the tank's slope

With XCDL's model S21 at typ 27 C falls across f0, from 14.926 dB at 20.5 GHz to 14.774 dB at
20.6 GHz and 14.583 dB at 20.7 GHz, about -1.7 dB/GHz (check-steps). Before the change the same
points read 14.900, 14.891 and 14.831 dB, near the peak. A transient sees the circuit at a
slightly other frequency than `.ac`: the trapezoidal rule at 48 points a period resolves
(2 pi / 48)^2 / 12 = 0.14 % above f0, about 30 MHz. Two check decks compare a transient with
`.ac`, and on the new slope both moved:

- The p1db check's first level reads 14.718 dB against 14.775 dB from `.ac`, 0.056 dB apart
  against its 0.05 dB (docs/lna_p1db.md, "Checks of the figures"). With the step cut to a quarter
  it reads 14.765 dB, 0.010 dB apart, as the check read before the change (14.881 against
  14.891 dB), all in check-steps. The check runs the bench's own sweep at its 48 points a period,
  so the test is now an expected failure with the pending row miss:p1db_gain_ac (rf-tests). The bench's
  rows read its levels against each other, which the warp moves alike, and its stand-in tests
  still hold every level's gain to 0.003 dB.
- The ripple check's transient at 40 points a period read the AM index as 0.2018 dB against the
  ripple bench's 0.1949 dB, so the AC figure fell below it. At 160 points a period it reads
  0.1946 dB (check-steps), and the check deck now runs at that step.
