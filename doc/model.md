# Behavioural model

The model is a loop in ngspice whose analog parts are continuous Verilog-A (`model/*.va`, compiled by OpenVAF) and whose detector, comparators, sampler and divider are XSPICE (`model/dll_model.sp`). Every number in it comes from short transistor runs at the corner, made by `titratedtaps/fit.py`, and the fit is a plain dict that `titratedtaps/model_deck.py` turns into `.model` cards.

## Line

Each of the six stages has two states. The timing state ramps towards the logic level of its input and sets when the output switches. The output swing is a state of its own that approaches the rail through a tanh of width 0.6 of the supply. A short period leaves the swing short of the rail, so the next stage switches early. This gives the period term (the line is faster at 4 GHz than at 2 GHz at the same code and control) and the duty drift that makes a long line lose its edges.

The delay at the lock period (five cell delays a period) is

D5(code, v) = a(code) · shape_c3(v) + b(code) + Σ c(code, k) · K(20 v/vdd − k), k = 5, 6, 14, 15

where shape_c3 is a Catmull-Rom curve through 21 knots for each c3 half and K is its kernel. The corrections c put each measured code's delay exactly on its transistor points at 25, 30, 70 and 75% of vdd, so the gain at both window edges is the measured one. The stage parameter is D5/5 over `delay_scale`, the stage delay that the cell mirror gives at the lock period for unit parameter.

The one-cell deck sets the shape of D5, but the whole line at 4 GHz runs faster and with less gain than five of its cells. Every code's D5 is therefore moved to k · D5 + g · a(code), which scales a, b and the corrections, from two points of the whole line (`measured.line`). The points are taken on the code whose 4 GHz lock point lies nearest mid window, at the controls where the unscaled fit gives 1.05 T and 0.97 T, and k and g put the model's delay at 4 GHz (D5 moved by the period sensitivity below) on the whole line's rising ph0 to ph5 delay at both. A point whose rising delays spread by more than 1 ps is run once more on its own with a 4.5 ns settle (`measured.line.run_again`). At ff the first point of code 9 rings with a period of about 1.25 ns after the start and still spread by 2.3 ps after 2.75 ns, and the second run settles it within 0.12 ps. A point that is still unsettled gives no scale, and the fit keeps k = 1 and g = 0 with `measured.line.settled` false.

The same run takes a third point midway in `vctl` between the two. The whole line's gain does not fall with `vctl` exactly as the one-cell shape does, and at ss the scaled fit ran 1.8 ps slow at 4 GHz at the transistor loop's lock point (44.3% of vdd, between points at 36.7 and 54.2%), so the model loop locked 1.7% of vdd higher and covered the decay with more gain over a shorter span of `vctl`. A bump of h · a(code) is therefore added to every code's D5, with h from the middle point and a shape that is a biweight on each side of it, (1 − t²)², zero at and beyond the outer points. Both outer points, the window edges and their gains keep their values, and the gain stays continuous. h is −0.50% of a at ss (middle point 45.5%, 0.7 ps at 4 GHz), +0.15% at tt (51.8%) and +0.22% at ff (52.2%) (`delay.bump`, `measured.line.bump`). A middle point more than 5% off the scaled fit stops the fit.

The Verilog-A line and the cell mirror that places `delay_scale` do not give the same lock delay. The model line's came out 0.95% short of the formula's at tt, 1.43% short at ss and 1.99% long at ff, where the swing skew is largest, and 0.6% at tt was enough to move the first band that reaches a period at the window's lower edge. The fit therefore runs the model line itself on the whole-line code at mid supply, at the formula's lock period, and moves `delay_scale` until the line's lock delay is within 0.02% of the formula's (`measured.calibration`, two or three runs of 14 cycles). After that, the model line at tt gives the formula's delay within 0.02% from code 3 up at 25, 50 and 75% of vdd with a 0.25 ps step, and within 0.4% at the loop runs' 1.25 ps step. Code 0, the shortest, stays 0.2 to 0.4% fast.

The bias lag is a first-order lag from `vctl` to the line whose time constant follows `vctl` through 11 knots.

The loop sees the delay gain at a fixed reference period, not the slope of D5 along the lock curve. A line that gets faster also runs at more cell delays a period and slows down again, so

Kdl = dD5/dv · (1 − dD5/dT)

where dD5/dT is the mirror line's period sensitivity at its lock period (`model_deck.period_sensitivity`, 0.29 for the tt fit). `model_deck.delay_gain` and `loop_gain` return this gain. For code 4 at 37.4% of vdd at tt the fit scaled to the whole line gives 1.16 ps per % of vdd, against the whole line's 1.15 ps per % between 37.4% and 45% at 4 GHz.

## Pump and detector

The detector compares `ref` with `fb`, which is `ph5` as the detector sees it. The fit's own model runs tie the two together, the model runner joins them through a source, and the `model` and `agree` benches step that source's level to move `ph5`'s threshold crossing by 0.7 ps either way, the model's counterpart of the capacitor that the transistor bench switches onto `ph5`. A step of every cell's speed, which the `model` bench used before, also moves the edges that follow through the cells' memory of the edge before, which the model line carries about twice as strongly as the transistor line (`doc/failures.md`, Small-step bandwidth).

The pump's up and down sources follow tables against `vctl` scaled by 4 + `icp` units. Each switch follows its detector pulse through a first-order lag and a tanh turn-on, so a pulse near the reset overlap carries more charge per picosecond of error than a long one, as the transistor detector and pump do. The up source's gain is a third state that follows a target set by `vctl`: near the supply the replica can't balance and the target rises, and once `vctl` has come down the gain returns with a fitted time constant. The DC up table is stored over that target, so the DC current near the supply is the measured one.

The loop in lock sees errors under 1 ps, where the transistor pump's charge per picosecond is higher than at 3 ps and can differ between up (`ph5` late) and dn (`ph5` early). The two switches therefore have their own lags and their own turn-on levels. A lag sets a switch's near-lock slope, and its level moves the switch's charge at zero error with little effect on the slope. The fit first takes both switches alike at level 0.5, with the lag at which their mean near-lock slope over the 20 ps slope is the measured one, and keeps the charge that this lag passes at zero error. Each switch then takes the lag of its own near-lock slope, with the level (0.3 to 0.7) that passes that same charge, and one current per unit meets the slope at 20 ps. Both switches thus pass equal charge at zero error, so the model has no offset, and the transistor pump's own offset is not modelled.

A lag raises the near-lock slope and the slope at 20 ps together, so the switch with the larger near-lock slope also has the larger slope at 20 ps. At ff, where dn's near-lock slope is 16% above up's, the model's slopes at 20 ps are 1.28 and 1.39 of Icp against 1.34 for both signs on transistors. The 3 ps slope is not fitted, and the model's comes within 2.5% of the transistor's.

| charge slope over Icp | tt | ss | ff |
|---|---|---|---|
| near lock, up / dn, transistors | 1.419 / 1.462 | 1.347 / 1.337 | 1.604 / 1.863 |
| near lock, up / dn, model | 1.417 / 1.462 | 1.345 / 1.336 | 1.601 / 1.863 |
| 3 ps, transistors / model | 1.368 / 1.362 | 1.293 / 1.261 | 1.624 / 1.632 |
| 20 ps, transistors / model | 1.111 / 1.111 | 1.018 / 1.018 | 1.339 / 1.339 |
| switch lag, up / dn | 11.2 / 11.8 ps | 12.7 / 12.5 ps | 7.4 / 9.7 ps |
| turn-on level, up / dn | 0.504 / 0.491 | 0.497 / 0.500 | 0.532 / 0.466 |

Icp is 13 units of 3 µA (`icp` 9), and the figures come from scratch fits of each corner and the model runs of `fit.check_pump`. The model's charge at zero error was under 0.001 ps of Icp.

The detector-and-pump run steps through 0, 0, +1, +1, −1, −1, +1, +1, 0, 0 ps of error after its four warm cycles, one cycle an error, and then through the ±3 and ±20 ps cycles. Only a cycle that follows one at its own error is measured, because a cycle carries about 1% of the previous cycle's error into its charge, and the measured cycles of each error are centred on the same cycle, so a linear drift of the pump's offset cancels. The near-lock slopes are up = (Q(+1 ps) − Q(0)) / 1 ps and dn = (Q(0) − Q(−1 ps)) / 1 ps (`measured.pump.near`). We take them at 1 ps, because readings at 0.5 and 0.7 ps scattered by up to 6% (tt) and the offset's drift weighs less on the larger charge. The offset is still settling from the start-up during the block, and against holds of four cycles at each error the schedule's dn slope reads 0.4% (ff), 1.4% (tt) and 2.7% (ss) high, and its up slope within 0.2%. The ten cycles add 12 to 20 s of CPU to the run (tt, ss and ff, on a loaded machine).

## Fitted parameters

| parameter | fit key | transistor deck |
|---|---|---|
| delay shape of each c3 half | `delay.shape0`, `delay.shape1` | DC sweep of `line_bias` into copies of the starving legs |
| a, b and corrections of every code | `delay.a`, `delay.b`, `delay.corrections` | one-cell deck of the `line` bench, one run: codes 0, 3 and 7 at 25, 30, 70 and 75%, codes 1 and 15 at 25 and 75%, each near five cell delays a period; the band model gives the other codes |
| whole-line scale k, offset g and bump | `measured.line.scale`, `measured.line.offset`, `delay.bump` | the `line` bench's whole-line deck (line, phase buffers and loads) at 4 GHz, one run: 2.75 ns from the operating point to the first point, then 0.8 ns to the middle point and 0.8 ns to the last, and a point that has not settled once more after 4.5 ns |
| swing share and skew | `swing` | the same run, one point at 4 GHz with the line near 1.25 T and the same point near its lock period; the share from the ratio of their rising delays, the skew from the 4 GHz point's rising and falling delays |
| delay scale | `swing.delay_scale` | the cell mirror's lock delay, then runs of the model line at the whole-line code and mid supply |
| edge-loss length | `swing.edge_loss` | the cell mirror of six stages at 4 GHz with the fitted swing, the shortest length from which it loses edges at five lengths in a row, 0.02 T apart |
| bias lag against `vctl` | `bias.tau` | a 1.5 ns ramp of `vctl` into `line_bias` loaded by seven cells, against the DC sweep |
| pump tables | `pump.up`, `pump.dn` | DC sweep of two pumps, `icp` 9 |
| switch lags and levels, pump unit | `pump.up_switch_tau`, `pump.dn_switch_tau`, `pump.up_switch_level`, `pump.dn_switch_level`, `pump.unit` | one detector and pump at mid window, 4 GHz, `icp` 9, errors of 0, ±1, ±3 and ±20 ps in mirrored order |
| recovery target and times | `pump.recovery` | the pump on the loop capacitor from the preset, `dn` pulses driving `vctl` down and `up` pulses between them |
| reset overlap | `pfd.reset_overlap`, `pfd.measured_overlap` | the same detector run, pulse width at zero error after four warm cycles; the model's overlap is narrowed in 5% steps where the switch mirror can't reach the measured slope ratio at the measured width (ss: 11.7 ps against 14.3 ps) |
| sampler setup, hold, clock to q | `sampler` | the kit's Liberty tables through the stock flow's platform folder |

The transistor points behind the window gain, the pump slopes and the 4 GHz point are kept under `measured`, with the fit's CPU time in `cpu_s`.

The window run takes the codes in the order 0, 1, 3, 7, 15 and every point of a code before the next, so that a code step only ever closes switches. A band or c3 switch that opens leaves a floating node that settles over 10 to 20 periods, and on the one-cell deck at ff it made code 0 at 25% read 1.5 ps fast three periods after a step from code 8. The 4 GHz point is taken on one of these codes, with `vctl` up to 95% of vdd, because at ff none of them reaches 1.25 T inside the window (code 15 at 95% gives 1.09 T there).

## Checks

`fit.model_checks` runs the model alone and returns three figures in percent, each the worst case:

- `slope_error_pct`: the model line's gain over 25 to 30% and 70 to 75% of vdd against the transistor points times k, for codes 0, 3 and 7, each point at its own lock period and read over three cycles with a 0.25 ps step;
- `pump_charge_error_pct`: the model detector and pump's near-lock slope of each sign and its slopes at ±3 and ±20 ps against the transistor ones, from the same schedule. A model whose charge at zero error exceeds a tenth of that of 1 ps of error fails the check;
- `edge_loss_error_pct`: the length at which the model line loses its edges at 4 GHz against `swing.edge_loss`. A coarse run steps the line from 1 T in steps of 0.05 T, moving code and `vctl` so that each length is reached with `vctl` nearest mid supply, and a fine run from one coarse step below its loss to one above places the loss within 0.01 T. Both run with a 0.5 ps step.

A code step in the edge-loss runs is made at the length before it, in two holds of four cycles. Whichever of `vctl` and the code makes the line shorter moves first, so that the line never runs longer than that length. A code step taken at once, with `vctl` following through the bias lag, ran the line past its loss for a few cycles (tt, code 11 to 12 at 1.9 T), and it kept losing edges for five more.

## Limits

- The whole-line scale comes from one code at 4 GHz. Other codes and frequencies keep the one-cell shape, with their gain times k. k is 1.07 at tt (code 5), 1.22 at ss (code 2) and 0.82 at ff (code 9, after its first point was run again).
- The cell mirror, with the swing width fixed at 0.6, follows the one-cell deck's delay against period from six to four cell delays a period within 1.2% at tt. Its duty gain rises more slowly than the transistor line's, so the fitted edge-loss length (1.98 T at tt, 1.90 T at ss and 1.76 T at ff) comes out well above the 1.2 to 1.3 T at which the transistor line loses its edges. The model line loses its edges within 2.0% (tt), 2.6% (ss) and 2.3% (ff) of the fitted length (`model` bench).
- Near its loss the mirror drops edges only now and then, and from a cold start at ss it dropped edges at 1.72 T and kept them again from 1.74 to 1.84 T. The model line, lengthened step by step, keeps them there.
- In the `agree` bench the model loop's decay is 12.7% (tt), 17.5% (ss) and 16.0% (ff) faster than the transistor loop's, and on small phase steps 14 to 34% faster (CI run of 121dcce). On the small steps most of the gap is the line, whose fitted delay gain near the window's low edge is 5 to 24% steeper than the transistor line's where the transistors lock (`doc/failures.md`, Small-step bandwidth). Along the decay the model line's delay gain still falls more steeply with `vctl` than the transistor line's near the preset (ss: 1.78 ps/% from 57.0 to 54.3% of vdd, against 1.55 ps/%, and 1.25 against 1.19 ps/% near lock), and the model loop locks 0.6 to 1.2% of vdd above the transistor loop (ss: 45.2% against 44.3%), because the whole-line deck, read between its points, runs about 0.6 ps slower there than the loop's line. Without the bump the figures were 9.3% (tt), 21.9% (ss) and 10.4% (ff). At tt the bump is +0.15% of a, and it steepens the gain between the middle and upper points (1.80 ps/% from 52.9 to 52.0%, against 1.32 ps/% on transistors), so the tt figure rose.
- The recovery deck shows the up source's gain building up over about 2 ns as `vctl` comes down from the supply and then returning. The fitted target and times follow it within the figure recorded under `measured.pump.recovery_error_pct`, leaving out pulses with `vctl` above 85% of vdd. That figure is 9.3% at tt, 28.7% at ss and 17.2% at ff, so the recovery is only roughly right away from tt.
- `loop_gain` counts the pump's DC unit current. Near zero error the detector and pump deliver more charge per ps than that (1.50, 1.66 and 1.45 times at tt, ss and ff with `icp` 9), and the model does too, so the model loop settles faster than `loop_gain` alone predicts.

## Saved fit and pump table

`tests/cases/model_fit_tt.json` is a tt fit written by `fit_corner` and kept as a test input and as the typical fit behind the pump table. It was generated, from the project's root with the `SIGNOFF_*` variables of a tt run set, by

```
python3 -c 'import json, sys; from titratedtaps.bench import Conditions; from titratedtaps import fit; found = fit.fit_corner(Conditions.from_environment(), sys.argv[1], 1); open("tests/cases/model_fit_tt.json", "w").write(json.dumps(found, indent=1) + "\n")' RUN_FOLDER
```

`python3 titratedtaps/pump_table.py tests/cases/model_fit_tt.json` prints the `PUMP_RESET` line of `dll_control_pkg`. For each band it takes the control points inside the window whose lock period lies between 2.0 and 4.0 GHz (the whole window for a band that serves none), and picks the `icp` whose worst loop gain per cycle over them is nearest 0.125 on a log scale, with the mean of the transistor pump's near-lock slopes of the two signs (`measured.pump.near`) rather than its DC unit current. That gain gives f_ref/BW of 47 by the first-order relation. At 0.105 the `model` bench put ff's slowest band at f_ref/72.5, and the transistor loop's small steps read 20 to 30% slower than the model's (`agree`), so the target centres the corners.
