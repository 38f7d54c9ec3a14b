# Design failures

Each entry is a failure met while building the loop, with its cause and the fix. Figures name their run.

## Loop bring-up

The loop was first closed with every block as a behavioural stand-in (`model/standins/`), then the blocks were swapped for transistors one at a time in the `loop` bench at tt.

- **Stand-in cell parameters broke the netlist.** With the stand-in `delay_cell` and the transistor one both included, the stand-in's local `.param` turned into subcircuit parameters and ngspice failed with a parameter mismatch. The stand-in now has its values inline.
- **Static phase error with the transistor pump.** With the transistor pump and stand-in PFD, the loop settled 2.5 ps long; with the transistor PFD as well, 1.31 ps long, against the 1 ps lock tolerance. The pump delivered a net down charge of -1.1 to -1.9 ps of Icp a cycle at zero phase error (`pump_match`, every corner). See the pump entries for the cause and fix.
- **No operating point for the whole transistor loop.** Gmin and source stepping failed once the edge blocks were transistors, while the line and the pump had converged beside stand-ins. The dynamic TSPC and latch nodes have no DC solution of their own. The loop transient now starts from `uic` with `vctl` preset, and `rshunt` of 1 Tohm holds floating nodes.

- **The preset `vctl` was lost at power-up.** From `uic`, the pump and bias came up with their sources fully on and moved `vctl` by 70 to 260 mV before the first cycle, so the high case started only 6 ps from lock (`loop`, tt). The bench now holds `vctl` at its preset through a bench switch for the first nanosecond and measures the starting error after it lets go.
- **Lock points at the window edges.** With the first bias, the transistor loop at 4 GHz locked at 34.9% of the supply on code 1, 55.2% on code 2 and 74.9% on code 3 (`loop`, tt, with the 1.3 ps pump offset). Code 3 would leave the window once the offset is removed. The bias reference divider (100 k to 95 k) and the high-branch degeneration (5 k to 4 k) make the line about 2% faster, which moves the 4 GHz lock points to about 31% (code 1) and 73% (code 3) in open-loop runs of the line with its buffers at tt.
- **A static `pfd_en` armed the start-up hold at power-up (DR11).** The PFD's flip-flops reset themselves from `uic`, and that first `dn` arms the hold before any real edge. The bench raises `pfd_en` with a 20 ps edge after it lets `vctl` go.
- **A one-period `dn` pulse at enable in the high run.** With the line only 9.6 ps short, the hold released the `up` flip-flop after the next `ph0` edge had passed, and a `dn` pulse of about 260 ps dropped `vctl` from 100% to 64% (`loop`, tt, first line). The pairing stayed right and the loop locked. At a real start (code 0 at the supply) the line is 50 ps or more short.
- **The low run settles slowly.** `vctl` climbs from 0 to 25% in about 40 cycles on the fixed up current with 7 to 11 ps of error, and the tail near 30% decays over about 10 cycles. At 90 cycles the spread was 0.75 ps (`loop`, tt, first line), so the low run has 110 cycles.
- **Slow settling in the upper band.** Locked near 75% with 39 uA of pump current, the error decayed with a time constant of about 12 reference cycles, because the delay gain there is near 0.10 ps/mV. The upper band takes `icp` = 12 (57 uA).
- **The ff low run settled at the window's lower edge.** At 4 GHz and ff only code 8 is short at 0 V one code below and long at 0 V itself, and its lock point lies at the clamp's knee, about 25% of `vdd` (open-loop runs of `dll_analog` at 4 GHz: +4.5 ps at 25%, -17.5 ps at 35%). There the delay gain is near zero, and after 110 cycles the error still wandered by 3.7 ps with `vctl` between 24.6 and 25.1% (`loop`, ff, CI run). The first attempts, larger band capacitors and a slower bias, broke the tt and ss low runs or lost pulses. The search meets this case by stepping up once more when `vctl` stays below the window, so the low run at ff now makes that step 40 cycles after the first and locks on code 9 at 41.4% with 0.011 ps of spread (`loop`, ff). Each code step into a long line swallowed one or two `ph5` edges, and the loop recovered to the right count.

## Delay line

- **The line had no operating point.** Gmin and source stepping failed on the bistable cross-coupled halves and the floating plates of the code capacitors. The line decks use `rshunt` of 1 Tohm.
- **The cross-coupled pair latched the halves.** The first cut had unstacked 1-fin pairs as strong as the main legs, so tap0 had 30% duty and tap5 never toggled. The main legs became 4-fin stacks and the cross-coupling 1-fin stacks.
- **The first bias gave a bell-shaped gain.** A PMOS-follower level shift with one transconductor gave a largest-to-smallest gain ratio of about 3.7 in the window. Two staggered, degenerated transconductors with their own limiters and a floor leg give 1.33 to 1.43 (`line_char`, tt, codes 0 to 4).
- **The binary code was not monotonic.** Transmission-gate switches on the output added about 33 ps for every enabled bit, so code 3 was slower than code 4. The capacitors are now switched on their ground side by NMOS devices, with values set for effective weights of 0.2, 0.4, 0.8 and 1.6 fF.
- **The line was too slow at the slow corner and too fast at the fast one.** Code 0 at `vctl` = `vdd` was 186 ps at tt, 261 ps at ss and 384 ps at ss with doubled wire, against 200 ps, and code 15 at 25% was 417 ps at ff, against 550 ps. Wire was about half of the output node, and with equal band steps the first step's overlap capped the span near 4. Scaling every device of the old cell three times still left code 0 at 75% at 220 ps (ss, doubled wire) and its window ratio at 1.21 (open-loop runs of the whole line at 1 GHz). The cell was rebuilt around a larger inverter and transmission gate (8:6 and 5+5 fins) with lightly sized starving legs, which makes it more heavily starved: the window ratio rose to 1.35 to 1.45 at every corner, and the cell's own capacitance outweighs its wire.
- **Equal current steps could not be near-geometric.** Binary-weighted starving legs give current levels N, N - A, N - B and N - A - B, and no choice of A and B puts them in a fixed ratio. A numerical search over binary capacitor and leg weights, on an ideal model where delay goes as capacitance over current, reached a span of only 4.3 with every step below 1.11. The larger window ratio let the code be split instead: three binary capacitors for codes 0 to 7 and one switched starving leg for c3.
- **Thermometer-decoded current bands were diluted.** A cell with four starving legs decoded from c2 and c3 (20 or 9 fins at code 0) made code 4 faster than code 3 at ss and ff, because at the full current the inverter, not the legs, limits the current (a 20-fin set carried only 2.1 times the current of its 5-fin base leg, DC at ff), and at the weakest levels the edges no longer crossed at 1 GHz (open-loop runs of the whole line).
- **The step into code 8 moves with corner and wire.** The band capacitors carry the ±15% passive spread and wire does not scale with them, while the starving current's step is the same at every corner (2.25 times with legs of 2 + 4 fins at ss and ff). The lower group's span therefore ran from 1.9 (ff, wire ×1) to 2.5 (ss, wire ×1), and the step from code 7 to 8 from 0.90 to 1.18 (open-loop runs at 2 GHz). At ff the 1.18 step put code 8 at 1.25 T with `vctl` at 0 V, and the line stopped carrying its edges at 4 GHz (the low `loop` run at ff ran `vctl` to the supply, 67.8 ps from lock). The c3 leg is now 3 of 8 fins, which makes the step 1.08 at ff (1.18 with doubled wire) and leaves code 8 7 to 19% faster than code 7 at ss (`line`, CI run). The lower eight codes alone cover 2.0 to 4.0 GHz at ss, so the search never needs the upper group there.
- **A long line loses its edges at 4 GHz.** With the line longer than about 1.1 T (ff, codes 8 and up) to 1.2 T (tt), the duty cycle drifts along the line (48.5% at `ph1` to 60% at `ph5` with the line about 1.1 T long, tt, an intermediate sizing) until the edges stop, because incomplete swings on the cell outputs turn a duty error into an offset that the next cell amplifies. Stronger cross-coupling made it worse, and without it the two halves drifted apart in duty. The cell is unchanged for it. The loop's low runs enter their bands at 1.04 to 1.07 T with `vctl` at 0 V (open-loop runs of the whole line at 4 GHz), and the search must not count on reading a line longer than about 1.1 T.
- **The line is about 10% faster at 4 GHz than at 2 GHz.** Code 5 at 46.8% of `vdd` gave 278 ps at 1 and 2 GHz and 251 ps at 4 GHz, with the bias replaced by ideal sources as well (tt). The outputs do not settle between edges at 4 GHz. The first loop presets, taken from 2 GHz runs, locked 13 to 20 points lower than planned, and the loop's presets now come from 4 GHz runs.
- **Wire on the band capacitors' bottom plates.** With 1, 2, 4 and 8 fF on 1, 2, 4 and 8-fin switches the steps at ss with doubled wire grew from 1.21 to 1.24, because an open capacitor still loads the output through its bottom plate and the wire there is a fixed part of it. The capacitors are set above 1:2:4 (0.6, 1.15 and 2.25 fF).
- **The bias's branches moved with temperature.** The low and high transconductors turned on at thresholds that fall by about 150 mV from -40 to 125 °C, while the window is a fixed fraction of `vdd`, so the gain peaked at the bottom of the window at ss and at the middle at ff, and the evenness was 1.61 at ff (`line`, ff). A search over the branch sizes, judged on the delay predicted from DC sweeps of the bias and transient runs of the cell, stopped near 1.4 at every corner. The bias now compares `vctl` with taps of its own resistor ladder in two degenerated differential pairs, so its breakpoints are fixed fractions of `vdd`: 1.25 to 1.32 at every corner and wire setting (`line`).
- **A plain PMOS pair leaked below the window.** Its exponential tail carried current below 25% at ss, which predicted a delay at 0 V 7 to 14% above that at 25%. A rectifier takes the tap side's current less a copy of the `vctl` side's, so the low branch is off below its tap and turns on sharply there. The delay at 0 V is now within 2.3% of that at 25% (`line`, every corner).
- **The rectifier turned on below its tap** while the `vctl`-side device ran into triode against an lvt diode. The mirror became slvt and the pair lvt.
- **Tails of one threshold type gave the branches different ratios across corners** (evenness predicted 1.45 at ff against 1.28 at tt). The tails' threshold types and gate taps were chosen so that each pair's current follows the floor leg's from ss to ff.
- **An slvt high pair ran into triode against `vbp`** (about 0.3 V) in mid-window and stopped adding current. The high pair is rvt.
- **A low pair tapped at mid-window had no headroom for its tails** at 0.665 V. The low pair is tapped at the window's lower edge.
- **The cell's device count set the loop's run time.** A first near-geometric cut with thermometer-decoded starving legs had 104 devices a cell and ran the open-loop line 1.75 times slower than the old 62-device cell. The code is static in operation, so the band switches now take the code ports directly and only c3 is inverted, and the starving legs are single devices. The cell has 48 devices.

- **The taps' spacing alternated (DR25, DR26).** In lock at 4 GHz the worst spacing error was 2.54 ps at tt, 2.73 at ss and 3.51 at ff, against 1.0 (`loop`). Each half's pull-up was 2 to 5 ps slower than its pull-down, because the inverter's 6-fin n device holds the leg's current while a slow input falls. That difference only sets a fixed offset between the halves. The alternation is the input dummy's offset from it, carried from cell to cell with a gain of about -0.9 (tt c9, ff c9) to -1.2 (tt c4, ss c2), so it grew along the line at the short codes. Open-line runs at 4 GHz near lock (tt c4 / c9 unless noted) gave these attempts:
  - a 6p:4n transmission gate pair cut the rise-fall difference by 0.5 to 0.8 ps but moved the dummy's launch, and the spacing grew (1.68 to 2.50 ps);
  - an 8:4 inverter flipped the rise-fall difference (0.88 / 1.79 ps);
  - a second inverter blending each tap from the other half: 3:2 and 2:2 overcorrected (0.76 / 1.23 ps), 1:1 gave 0.45 / 0.89 but 1.68 ps at ss c2;
  - a second output dummy cell dropped `ph5`'s duty to 37% (tt c9);
  - every coupling device at 2 fins gave 0.16 ps at tt c4, but at tt c9 the line reached its speed limit and `ph5`'s duty swung from 43.7 to 67.6%;
  - a switched second coupling stack with 2-fin inputs slowed codes 8 to 15 by 6%, so tt c9 locked at 77.6%.
  The cell now blends each tap through a 1:1 inverter, switches in a second 1-fin coupling stack at codes 0 to 7 only, and the output dummy carries a next cell's gate load. The loop then gave 0.56 ps at tt, 0.95 at ss and 0.89 at ff, with duties of 48.48 to 50.78%, and every line row held (`loop` and `line`, every corner). At ff and 2.0 GHz the open line still alternates by 1.45 ps (code 15), and `line_gain_evenness` at ss rose from 1.31 to 1.49 against 1.5.

## Line bench

- **A cell's delay depends on the period it runs at.** Code 15 at 25% was 2% slower at eight cell delays a period than at five, and at 4.3 its edges had not settled (one-cell deck, tt, first-cut cell). Every step runs at 5.25 expected cell delays a period, as in lock, and a step that ran below five is run again.
- **Opening a band switch settles slowly.** The capacitor's bottom plate floats and pumps itself to its level over several cycles, moving the delay by up to 0.9 ps (first-cut cell, tt). A code step that opens a switch settles for four periods, and an unsettled table step runs again alone with ten.
- **The plain cell had no operating point** with `vbn` at 0 V, because its nodes float. Its staircase starts at `vdd`, and its lower half starts with an unmeasured step at `vdd`.
- **Start from the operating point at ss was not settled after six periods** (0.119 ps). The first step settles for ten.
- **ph0 lagged its source edge by more than half a period** on the fastest steps at ff (about 100 ps period). The launch edge is looked for over a whole period.
- **Interpolated periods ran short.** Codes between the staircases got 5.08 delays a period and did not settle (code 8, tt, wire ×2), and a probe read code 15 short at ss with doubled wire (301 against 311 ps). Interpolated codes take a 5% margin, and a short probe runs again at six delays a period.
- **A 5% step of `vctl` did not settle at ff with doubled wire** (code 15, 15%, 0.109 ps). Unsettled staircase steps run again alone at the same period.
- **The whole line's last measured edge was 1.5 ps late** because no edge followed it down the shared bias. Trailing edges run after the measured ones.
- **ngspice stopped with a 1e-24 s time step** at a source corner (ss, code 15 at 25%). The decks set `minbreak` to 1e-15, and the delays agree to 0.0 ps where both ran.
- **The power deck's operating point failed** at code 8 with `vctl` at 51.6% (ff, wire ×2, second bias), with every ngspice fallback, while small changes of `vctl` or of one resistor converged. The old bias failed 2 of 16 nearby points the same way. The power deck now starts from code 0 at 0 V, where every other deck starts, and jumps to its point.
- **Open: the whole-line check stops at tt with wire ×1.** ngspice ends the whole-line run at code 15 with `vctl` at 25% with a time step of 1.25e-24 s at 12.65 ns, on the `vctl` source's branch (`line_check`, tt, second bias). The same deck with `trtol` of 3 or `minbreak` of 1e-14 stopped at the same time. The five other settings of the check ran, and the one-cell deck runs that point in every CI run.
- **Bench slips.** The gains were printed with the wrong scale factor, and a window variable in the edge pairing was reused by mistake. Both were fixed, and re-measuring the saved waveforms of the six final runs changed no printed figure.

## Charge pump and PFD

- **Error amplifier polarity.** The NMOS half of the first error amplifier was inverted. Its inputs were swapped.
- **Error amplifier swing.** A plain PMOS five-transistor amplifier could not raise the trim node above its tail at the low window edge, and the replica lost balance (10% mismatch at ss). A complementary amplifier with outputs mirrored to both rails replaced it.
- **Error amplifier at the top edge.** The NMOS pair's long-channel loads sat below the pair's source at high common mode (22 mV offset at ss). The loads are slvt devices close to the rails, in the amplifier and in the dummy-node buffer.
- **The PFD set again after reset.** A short reset pulse left the arming node at 0.3 V and `dn` set again about 50 ps later. Each flip-flop's output now discharges its arming node as soon as it sets.
- **Reset overlap too long.** The first cut gave 20 ps at tt. Larger pull-downs in the reset gates, a stronger reset pull-up and separate internal and external output inverters bring it to 8.9 ps at tt and 11.2 ps at ss (`pump_match`).
- **Pulse width distortion at the pump input.** A three-stage, 2-fin input chain doubled width differences between short pulses. One fast slvt inverter a input and at most two stages to the switches replaced it.
- **No operating point at ff.** At -40 °C the operating point failed, and a dummy PMOS with every terminal on `vdd` gave a singular matrix. The dummy became a real inverter, and the pump decks set `gmin` of 1e-15 and `rshunt` of 1 Tohm.

## Buffers, divider, comparator and sampler

- **No operating point with the divider.** A TSPC toggle stage has no DC solution of its own, so the transient operating point failed. The benches start from `uic`, with `.ic` for the opposite start state.
- **No operating point with the kit flip-flops.** The sampler bench failed its operating point at tt and took 21 minutes at ss. It now starts from `uic` with 1 ps steps, in under 2 minutes.
- **`ref_p` led `ref_n` by 2.1 ps.** A low-threshold pass gate is faster than the inverter it stands in for. A regular-threshold pass gate with a 1+1-fin gate load brings the skew to at most 0.76 ps (`buffers`, ss).
- **`ref_p` lags `ref_n` by 1.16 ps at the slow-cold crossing**, against 1 ps (`buffers`, `ss_cold`). The pass-gate path is slower than the inverter path at every corner, by 0.27 ps at ff to 0.76 ps at ss. Dropping the PMOS half of the gate load on the pass gate's output centred it (0.30 to 0.38 ps at tt, ss, ff and both crossings, `buffers`), but `ph5`'s duty at ss then fell from 47.16% to 46.87%, below 47% (`loop`, ss, high run), because the line's duty at ss leans on `ref_p` lagging. The gate load was put back and the crossing's skew stays open.
- **Reference duty of 50.74% at ss.** With 18 ps input edges the receiver tripped off mid-rail. A 5:4-fin receiver gives 49.98 to 50.05%.
- **A weak cross-coupled pair on `ref_p` and `ref_n` split the two edges** by +1.0 and -1.6 ps at ss. It was removed.
- **Weak phase buffer.** A 6-fin output stage gave 43 ps rise and 49.55% duty into 10 fF at tt. The output stage has 10 fins.
- **Window thresholds leaned towards the last decision.** The hold latches loaded the two latch outputs unevenly, depending on the state they held, so the low threshold read 25.9% with `vctl` rising and 24.0% with it falling at ss (ramps of 0.2% a clock, transistors). Inverters between each latch and its hold latch bring both directions within 0.2% of 25% and 75% at tt and ss, and `window` reads 25.1 and 75.1% at every corner.
- **The divider's first output edge after a start from zero was 6.8 ps off** (`divider`, tt), and its position moves by whole input cycles between corners. The bench times crossings 1, 3 and 5 after 2.5 ns.
- **The sampler bench ran 4.5 times longer on ngspice's default solver.** It needed 11830 Newton iterations against KLU's 4538 on the kit flip-flops (`tap_sampler`, tt), with the same figures. The bench sets KLU.

## Pump offset

- **Unequal switch drive.** The up pair's main switch was driven one stage ahead of its steering switch and the down pair's one stage behind. When `dn` turned on, both down switches were briefly off, the source node collapsed from 0.16 V to 0.04 V and then recharged from `vctl`, adding down charge. Driving the four switch gates with ideal complementary pulses gave under 0.3 ps, so the switches and sources themselves were balanced. Each input now drives one inverter that feeds an inverter and a 1+1-fin pass gate in parallel, the same for up and down.
- **The complementary drive alone made it worse** (-1.5 ps at tt). At zero error the switch-gate pulses never reached the rails, so the PMOS switch stayed in saturation at low `vctl` and its source node soaked up charge. Wider switches (8 fins PMOS, 10 fins NMOS, with the replica scaled) and a longer reset overlap (3-fin reset pull-downs, 11.2 ps at tt and 14.1 ps at ss) fixed it. The bench then printed -0.27 to +0.09 ps, but that figure was taken before the pump had settled (see below).
- **A latch-based generator zeroed the figure by not firing.** It swallowed the short zero-error pulses, a dead zone. The `pump_match` bench now also prints the charge slope with `fb` 3 ps late and early, which must stay between 0.7 and 1.6 times Icp.
- **Equal switch sizes left a spread** between window edges or corners (12 fins NMOS gave +0.73 ps at ss, 6 fins -1.30 ps at tt).
- **Offset measured before the pump settled.** The first wide `dn` pulse after the enable kicks the dummy node by about 60 mV, and with 120 fF it recovered with a time constant of about 1.2 ns, inside the bench's window from 1.05 ns. The settled offset of the first pump was about -1.0 ps (tt, low edge, a 6 ns scratch run). `Cdum` is 40 fF, and the bench measures over four cycles from 3.05 ns.
- **Up charge short at every corner.** The main up switch was driven through a weak 1+1-fin pass gate and the main `dn` switch by an inverter, so `up` conducted 0.4 to 1.4 ps less than `dn`. The pass gates are 4+4 fins and `Ndi2n` 4 fins, which gives -0.30 to +0.10 ps at tt, ss and ff (`pump_match`).
- **A shorter reset overlap raised the pump gain.** With 4-fin reset pull-downs the overlap was 12.9 ps at ss, but the charge slope reached 1.85 times Icp, outside its row. The pull-downs stay at 3 fins (14.3 ps at ss, `pump_match`).
- **No operating point with stacked devices.** Once every 40 and 60 nm device was a stack of 20 nm devices, Newton produced NaN in the kit's models and gmin and source stepping failed, worst at ff with the PFDs powered. The pump benches run the PFDs from a supply that is 0 V at the operating point and then ramps up.
- **Open: the pump offset follows temperature.** It is -0.86 and -1.24 ps at the slow-cold crossing and +0.73 and +0.67 ps at the fast-hot one, against ±0.4 ps (`pump_match`, `make crossings`). No fixed sizing tried here removed it, and a drive that splits each main switch between an inverter and a pass gate made it worse. Driving the up and `dn` pairs symmetrically is the next step.


- **Open: the offset follows the pump setting.** The loop's static error at ff (-0.73 ps on the high run, code 11 with `icp` 3, and +0.59 ps on the low run, code 9 with `icp` 7) comes mostly from the pump and PFD's net charge at zero error, which is +1.01 ps at `icp` 3 and 66% of `vdd` and -0.80 ps at `icp` 7 and 42% (scratch decks of the PFD and pump alone at ff, which give the bench's own figures at `icp` 9). `pump_match` runs `icp` 9 only, while the pump table now gives 5 to 19 units at 4 GHz. A variant of the bench with a second PFD and pump pair at `icp` 3 read +0.84 and +1.69 ps at the low and high window edges at ff, +0.59 and +1.43 ps at ss and +0.60 and +1.55 ps at tt (scratch runs), so the high edge misses ±0.4 ps at `icp` 3 at every corner. That variant is not kept: it added up to 56 s of CPU a corner, and a check there should come with the drive that fixes it. The per-pulse up and dn charges move by up to 2.5 ps with the source nodes' levels, because the switch that turns off sees a different gate edge at the start of a pulse than at its end, in mirrored roles for up and dn. Drive sizes (`Ndi2n` 4 to 3, `Ndi1n` 4 to 6, `Nui1p` 4 to 6, `Nui2n` 3 to 5, `Ndi2p` 3 to 5, either pass gate 6 + 6) each shifted every point by about the same amount, which breaks the ±0.4 ps rows, and none narrowed the gap between `icp` 3 and 7. 6- and 8-fin switches gave no operating point. A 0.06 fF capacitor from `dnb` to `sn` met `spacing_nominal` at ff (0.87 ps, `loop`, ff, scratch run) but moved `pump_offset_high` to -0.54 ps at tt and -0.61 ps at ss and the pump gain at ss to 1.62, all outside their rows, because its fixed charge scales with 1/Icp and ss at `icp` 9 runs nearly the current of ff at `icp` 3. A symmetric drive of both switch pairs is the next step, with the zero-error charge taken over `icp` 3 to 15 and 25 to 75% at every corner before the loop.
- **A symmetric drive of both switch pairs, first cuts.** One more inversion on `up`, so that both pairs drive the main switch from an inverter and the steering switch from a pass gate, gave +3.06 ps at 25% and -1.11 ps at 75% (ff, `icp` 9). Both pairs then turned the steering switch off before the main switch on, and the pair that is weak at a window edge let its source node run further. Skewing the drive sizes towards make-before-break at both edges shifted the points by up to 1.5 ps but kept the slope (+2.10 and -1.87 ps). An inverter of its own for each switch gate removed most of the slope with `vctl` but left +2.5 ps of width and -93 aC of fixed charge a cycle, -1.23 ps at `icp` 3 and +0.05 ps at `icp` 7 (ff, 42%). All figures in this entry are from scratch decks of the PFD and pump alone, as above.
- **What sets the charge of a pulse.** Each pulse delivers Icp times the interval between the gate edges that turn a switch off: the steering gate at the start and the main gate at the end. Each crosses the level at which its switch stops conducting, `sp` - |Vt| for up and `sn` + Vt for down, which spans about 15 to 60% of `vdd` for up and 40 to 90% for down at ff. The two edges must have the same shape over those levels, and the inverter and pass-gate branches the same mean delay, or the charge follows `vctl` and `icp`. A 2+2-fin pass gate against a 5+5-fin branch inverter, a 2-fin pull-up on the main up driver and a 2-fin pull-down on the steering down driver met this at ff (-0.93 to +0.35 ps at `icp` 3, 7 and 9, 25 to 75%). At tt and ss the pass gate lags the inverter, and down lost charge at the high edge (+0.61 ps at tt and +1.13 ps at ss, `icp` 9, 75%).
- **A cross-coupled pair on the down branches** (1-fin slvt) held them together at ss: -0.52 to +0.46 ps at ff and -0.63 to +0.22 ps at ss over the same points. But `pump_match` then found no operating point at ff with only `dn` on, after gmin stepping, source stepping and the transient operating point (run stopped after 385 s). With lvt devices the pair gave `pump_offset_low` -0.15 ps, `pump_offset_high` +0.15 ps and +0.24 and 0.00 ps at `icp` 3 (the `pump_match` variant, ss, scratch run), but a pump gain of 1.73 against 1.58 before and 1.6 allowed, and at ff the operating point with only `up` on failed. The loop with it met `spacing_nominal` at ff (0.79 ps, locked, phase error 0.06 to 0.34 ps, duty 48.5 to 50.8%, 0.61 mW) at ss (0.85 ps, duty 48.9 to 49.6%, 0.51 mW) and at tt (0.33 ps, duty 48.8 to 50.3%, 0.58 mW, `loop`, scratch runs). The schematic keeps the old drive until the gain at ss and the bench's operating point are solved.
- **The symmetric drive's gain at ss.** Split into its halves with a zero-error pump at mid window, the charge slope at ss is 1.86 times Icp on `up` and 1.61 on `dn`, against 1.65 and 1.51 with the old drive (scratch decks of `pump_match` with one more pump). Larger drivers did not lower it: `Numn` 6 fins gave 1.74, `Numn` and `Nusp` 6 fins 1.77 and `Nui1` 6 + 6 fins 1.77, the last with a reset overlap of 13.9 ps, because the heavier input shortens the pulse. Skewing the input inverters to widen the pulse inside the pump works like a longer overlap: `Nui1` 3 + 5 and `Ndi1` 3 + 7 (p + n) gave 1.61 and `Nui1` 2 + 6 and `Ndi1` 2 + 8 gave 1.59 (ss), but they moved the zero-error charge by -0.2 and -2.5 ps at ss, and the up skew alone by +8.8 ps, so the offset rows would hang on a balance of two large terms at every corner. None of these was kept. The operating point at ff failed only in the bench variant with the extra `icp` 3 pumps. `pump_match` itself solves at ff with the symmetric drive and meets every row there.
- **Open: `pfd_release` finds no operating point at ff with the symmetric drive.** Its eight pumps start with `up` and `dn` low, and gmin stepping, source stepping and the transient operating point all fail (singular at the dummy buffer of the first pump). The old drive solves the same deck, and so does the symmetric drive without the cross-coupled pair or with that pair in rvt devices (scratch copies of the ff deck). The rvt pair keeps the gain at ss at 1.74 and brings `pump_offset_high` at ss to +0.39 ps against ±0.4 (scratch copy of `pump_match`), so it was not kept either. The loop deck starts differently: it solves the pump and the line bias alone at the held `vctl` with `up` and `dn` low and starts the whole block from that state with `uic`, and it locked at every corner with the lvt pair.

## Model fit

- **The pump-gain deck stopped at ff.** The fit's PFD and pump transient ended at ff with a time step too small under KLU, and the iteration options of `pump_match` did not help. With the default solver, as `pump_match` runs, it finishes, and the whole ff fit took 204 s of CPU (its reset overlap, 9.1 ps, is the `pump_match` figure at ff).
- **The fit was too slow for four benches.** A full fit took 163 s of CPU at tt, 228 s at ss and 204 s at ff. One window run for every measured code, in an order that only ever closes switches, one detector-and-pump run with a schedule of errors, and a pump DC sweep run down from the supply on the default solver (68 s up under KLU at ff, 5 s down) brought it to 65 to 74 s with the machine to itself. The whole-line point below adds 25 to 35 s.
- **A code measured after a switch opened read fast.** A band or c3 switch that opens leaves a floating node that settles over 10 to 20 periods, so code 0 at 25% read 1.5 ps fast three periods after a step from code 8 (one-cell deck, ff). The window run now takes the codes in the order 0, 1, 3, 7, 15.
- **The model loop had no detector input.** A rewrite of `dll_model.sp` dropped the bridge from `ref`, `ph0` and `ph5` into the detector and divider, so `vctl` never moved and there was no `clk_logic`. The fit's own checks test the parts alone and passed. The model runner's ngspice tests failed, and the bridge was put back.
- **The model's loop gain was twice the transistors'.** The first fits gave a decay time constant of 2.4 cycles against 4.3 on the transistor loop (tt, code 4). The fit took the delay gain along the lock curve, while the loop sees it at a fixed period, where a faster line also runs at more cell delays a period. The model now carries the period term and `delay_gain` returns the gain at a fixed period.
- **The one-cell deck runs slower than the whole line.** Five times one cell between its neighbours is 5 to 9% slower than the whole line with its buffers and loads at 4 GHz, so the model locked at 56% where the transistor loop locked at 41% (ss, code 2), with a 1.8 times larger delay gain there, and the `agree` bench missed by 36.6% at ss. The fit now runs the whole line at two control points near one period at 4 GHz and scales every code's delay to them. At ff the whole line at code 9 did not settle (its delay swung between 196 and 274 ps for 3 ns), so the ff fit keeps the one-cell delays unscaled.
- **The transistor PFD's start-up hold lost the first edge in the agreement run.** Released with the line 30 to 60 ps short, the first `dn` pulse ran a whole period (DR38). The `agree` bench raises `pfd_en` while the bench switch still holds `vctl`, so that pulse goes into the held node, and releases `vctl` once the detector pairs the right edges. The hold itself is still open.
- **The pump's range was too small for the long bands.** With 7 + `icp` units the least pump setting still gave f_ref/BW of 11.3 on band 14 at tt, and 8 of 22 band edges fell below f_ref/20 there, because the long bands' delay gain is about five times band 0's and 7 + `icp` units span 3.1 times (`model` bench, every corner). Halving the reference current gave the range but moved the pump's charge at zero error to +1.45 / +2.64 ps at tt (against ±0.4). The pump now gives 4 + `icp` units of the old current into 120 fF, which spans 4.75 times at the old current density. Its offset rows hold at 13 units, the current they were set at, and the table puts the bands that serve 4 GHz at 8 to 19 units.
- **A wider preset switch stopped the pump's operating point at ff.** Three or four fins in the preset stack, or two stacks of two, gave `pump_match` and the fit's pump DC deck no operating point at ff (timestep too small, singular matrix at the stack's middle node). The single two-fin stack stays, so the preset lifts 120 fF in about twice the time it lifted 60 fF.

- **The reworked start-up hold stopped the model's fit.** A reworked PFD put the first lone `dn` within 1.3 ps of T - D at every corner (`pfd_release`), but the fit's gain deck reads the reset overlap on the first pulse after `pfd_en` rises. The reworked hold synchronises `pfd_en` to `fb`, so that pulse comes at zero error with the line a whole period long, outside the hold's range, and reads 23.8 ps wide at tt. The switch mirror then reaches only 1.146 against the measured slope ratio of 1.234, and every model bench stopped. One more warm cycle gives 11.26 ps and a reach of 1.291. The old PFD stays until the fit takes that cycle.
- **The reworked PFD's gain curvature was beyond the switch mirror at ss.** With the synchronised start-up hold the fit's pump-and-detector run at ss gives a charge slope of 50.5 µA at ±3 ps of error and 39.7 µA at ±20 ps, a ratio of 1.27, where the model's switch mirror reaches only 1.23 at the measured 14.3 ps reset overlap (the same with 4 and 7 warm cycles). The fit now narrows the model's zero-error pulse in 5% steps until the mirror reaches the ratio (12.9 ps at ss) and keeps the measured overlap in its record. The `model`, `agree` and `search` benches then met their rows at ss (3.45% agreement). The recovery fit's worst pulse error at ss is 33% with it.
- **The fit's transistor runs have no settle to spare.** At tt the fit spends about 45 s of CPU in the window run (15.2 ns of the one-cell deck), 47 s in the whole-line run (6.9 ns), 11 s in the detector-and-pump run, 5 s in the recovery run and 4 s in the probe, and every one of them runs at the kit's 1 ps step. We checked the settles against the waveforms of the `model` bench's own fits. Code 0 at 25% of `vdd`, the window run's first point, still moved 0.01 ps a cycle at 2.2 ns, and at 1.5 ns it read 0.08 ps long, which is 7.5% of that code's gain between 25 and 30%. The whole line's first point at ss still drifted by 0.2 ps a cycle at 3.2 ns. The later whole-line points settle within 0.6 to 0.75 ns at tt, against their 0.8 ns. No settle was shortened.
- **The ff whole line still rings at its second and third points.** At ff the first point is run again after 4.5 ns, but the second and third points of the first run follow it 0.8 ns apart while the start-up ring is still there (238.5, 238.0 and 237.5 ps on successive rising delays of the second point), and they pass the 1 ps spread test. The ff scale and bump are taken from them.
- **Scratch fits ran on a stale netlist.** Fits run outside sign-off read a netlist copied by an earlier sign-off run, so they measured the old 7 + `icp` pump through the new 4 + `icp` constants and put the unit 1.22 times high. The pump table is generated again from a fit on the current netlist.

- **The input dummy takes part in the loop.** The PFD compares `ph5` with the next `ph0`, and the dummy's own delay moves with `vctl` between the two edges, so the error decays as the larger root of r² - (1 - 0.8G)r + 0.2G = 0 rather than as 1 - G. At G = 0.16 the two differ by 4%, and at G = 0.5 the decay is no longer first order (model runs at 4 and 2 GHz with a hand-made tt parameter set). The model keeps the dummy, so the agreement bench compares like with like, and the bandwidth must come from this relation.

- **Bandwidth runs released on the search gear read the high edges wide.** To cut the `model` bench's CPU, each band's release ran at `icp` 15 and the pump took the band's setting with the delay step, as the logic switches it on the lock edge. The model runs' CPU at tt fell from 359 to 287 s, but every high-edge band's f_ref/BW rose by 27 to 65% (band 11 from 40.1 to 64.8) while the low edges moved by 1% or less (`model`, tt, scratch runs). The fast release left a slow tail near the window's top (band 11's error crept from -0.29 to -0.17 ps over 20 cycles before the step), and the step's response rode on it. The release stays at the band's own setting.

- **The edge-loss check stepped the code past the loss.** The model bench's check lengthens the model line until it drops edges and compares that length with the fitted one. Stepping from code 11 to 12 at once, with `vctl` following through the bias lag, ran the line past its loss for a few cycles, and it went on losing edges for five more, so the check read 6.6% (tt) and 7.6% (ss) from the fitted point. Each code step is now taken at the previous length in two held stretches, whichever of `vctl` and code shortens the line moves first, and the fine run reaches one coarse step past the coarse run's loss. At a 1 ps step the check still read 3.5% at tt, because the line lost its edges at 1.85 periods in one run and kept them to 1.95 in another, so it runs at 0.5 ps. From a cold start the fitted mirror drops edges in a narrow window at 1.72 periods and keeps them from 1.74 to 1.84 (ss), which the model line lengthened step by step never does, so the fitted length is now the shortest from which the mirror loses edges at five lengths in a row. The check then reads 2.0 to 2.6% at every corner (`model`, scratch runs).
- **The model line ran 0.6% faster than its formula.** At the delay scale placed by the mirror, the Verilog-A line's lock delay was 0.57% short of the formula's at tt across codes 3 to 15, which moved the first band to reach a period at the window's lower edge and put two logic cases one band off. The fit now sets the scale from two to four short runs of the model line itself, after which line and formula agree within 0.02%. It also moved the agreement: 9.3% at tt and 22.6% at ss against 4.7% and 19.4% before (`agree`, scratch runs), because along the decay the model's delay gain falls more steeply with `vctl` than the transistors' (1.90 to 1.15 ps per 1% of `vdd` against 1.73 to 1.32 at tt), and at ss the formula is about 1% slow at the transistors' lock point, between the two whole-line points.
- **The ff whole line rang for longer than its settle.** At ff the first whole-line point of code 9 rang with a period of about 1.25 ns (272, 229 and 251 ps) and still moved by 2.3 ps after 2.75 ns, so the ff fit kept its one-cell delays and the model line ran 7% slow against the transistors at 65% of `vdd`, and the agreement read 31.4% at ff. A point that has not settled now runs once more on its own with 4.5 ns to settle (0.11 ps of spread), and ff takes its whole-line scale (0.817). The agreement at ff is 10.4% (`agree`, scratch run), at about 48 s more CPU for each ff fit.

## Logic

- **A `q1` caught in the sampler's hold window stalled the search.** With the cells sped up to the fast corner's currents, code 0 at 0 V put `ph1` about 12 ps after `ph0`, inside the flip-flop's window (setup -16.8 ps, hold 39.3 ps at tt), so `q` read `00001`. The search treated that as neither short nor long and held at code 0 (logic bench, `fast_cells` and `code15_edge`). The line now reads far too short whenever `q3` to `q5` are low.
- **The fast-corner case expected the wrong band.** The `fast_cells` case first expected the search to land on code 15 at 2.0 GHz, as the plan expected of the fast corner. With the fast corner's currents the fitted line reaches 2.0 GHz on code 14, and the `search` bench at ff landed on code 14 or 15 at 2.0 GHz depending on the fit. The case now expects the band that the fitted line reaches first at that speed, and `code15_edge` holds the landing on code 15.
- **The long bands' descents broke the search's step budget.** With the table's small `icp` on bands 10 to 15, the descent from the preset to the window's lower edge took 10 to 66 reference cycles at 2.0 GHz with fast cells, so steps took 40 to 104 cycles and lock on band 15 came at 744 cycles against the 672 of the budget (logic bench, `fast_cells`). The search now runs the pump at `icp` 15 until lock, and the steps into bands 12 to 14 still take 40 to 48 cycles, so lock comes at 632 to 640.
- **`d_source` drops its whole file silently** when its first event comes before about 0.15 ns. Every stimulus event of the model runner is at or after 0.5 ns.
- **`d_cosim` failed to load its library from a relative path** and the run went on with every output at 0. The runner passes an absolute path.

- **A lock within its bound went unread.** In the `lock_4g0` case the status poll alternated with the code register every 8 ns, so status came every 16 ns, and the 9 ns between the lock reaching the registers and the start of the drift held no status read once the search took one logic cycle more (lock at 84.9 ns against a bound of 90 ns, `logic`, tt). The case now reads status and code once the latest expected lock has reached the registers, as the stop case reads its relock.
- **The relock after a stopped reference came after its bound.** In `reference_stop` the loop relocked at 251.1 ns against a bound of 250.0 ns, so the status read at the bound saw no lock yet (`logic`, tt). The release came 68.6 reference cycles after the reference returned, against the 56 of the lock budget, because the start after the loss waited out the 4-cycle minimum preset, and the search's steps at 4 GHz took 40, 48 and 72 cycles where the budget counts 32, because band 3 is 6 ps short of one period at 25% of `vdd` and its descent slows near the window edge. The hold presets `vctl` for the whole loss, so a start after a reference loss now releases on the first `hi`, 44.6 cycles after the return, and the loop relocks at 245.1 ns (`logic`, tt).

## Noise, ripple and mismatch

- **The starved cell does not hold its spacing under mismatch.** With 15 mV/√fins of threshold offset on every device, 15 of 20 seeds could not be placed at one period at 4 GHz on code 4: in some the line's delay barely follows `vctl` or runs the wrong way, in others `ph4` and `ph5` stop switching, and the rest stay 1.6 to 2.7 ps off after two runs. The 5 seeds that placed gave a worst spacing error of 4.19 ps and a worst duty of 41.23% (`mismatch`, tt). Offsets kept in one group of blocks at a time showed the delay cells alone move the line by 32 ps on the worst seed, far above the 1.5 ps cell sigma of the budget. The single-device starving legs of 3 and 5 fins run near threshold, so their current follows the offset closely. A less starved cell with wider legs is the next step.
- **The seeds' first runs cost too much.** Every seed started from `uic`, settled for 10 cycles and could take five runs, 81 core-minutes in all. Each seed now starts from the nominal line's saved state, settles for 3 cycles and takes at most two runs, 21 core-minutes.
- **Two runs a seed could not hold the bracket.** Placing each seed at T + 1.6 ps and T - 1.6 ps, as the specification sets, with a two-level staircase and then one run holding both points missed by 0.3 to 0.8 ps, because four cycles after a 20% step of `vctl` the line had not settled, and a third run would have taken the bench to 35 to 50 core-minutes. Driving `vctl` through 100 ohm in place of 1 kohm settled no faster. The bench now keeps one ngspice session a seed open and steps `vctl`, and the code where the window runs out, from level to level until both points sit within 0.3 ps.
- **The bracket on the starved cell.** With the session bench, 15 of 20 seeds placed at both points, with a worst spacing error of 6.11 ps (seed 9, `ph4` to `ph5`) against 6 ps and a worst duty of 36.32% (seed 20, `ph5`), at 41.3 core-minutes (`mismatch`, tt, scratch run). Seeds 2, 8 and 17 stop switching at one code after another up to code 6 or 7, seed 11 runs out of its ten levels at code 8, and seed 3 stops on a gain taken from an unsettled level. The first session runs kept aiming at a level where the line had lost its edges, or at a level already measured, and cost 47 to 49 core-minutes; both now step on.
- **Four seeds lose their edges before T + 1.6 ps at every code.** A reworked placement (each stepped-up code started from 75% as the search's preset does, gains taken from levels at least 1.5 ps apart, 4 settle cycles after every step) placed seed 3 on code 6 and gave 6.05 ps on 16 seeds, but seeds 2, 8, 11 and 17 still failed on codes 4 to 9. As `vctl` falls, the high time of `ph3` to `ph5` widens, and once `ph5`'s duty passes about 60% the line's delay peaks and then falls, and its edges are lost beyond 75 to 90%. The peaks stay short of T + 1.6 ps (seed 2 best -0.56 ps on code 7, seed 8 -20.3 ps, seed 11 -7.6 ps, seed 17 -4.5 ps). The placed seeds' low duties come from the same widening. That placement took 58.5 core-minutes against 44.4, most of it on the four seeds that climb four to six codes, and the search itself would hold seed 3 on code 5, so it was not kept (`mismatch`, tt, scratch run).
- **Random jitter is over its row.** The estimate is 2.67 ps at ss against 2 ps, and 3.04 ps before the equal-edge cell (`noise`). The starving legs' thermal noise sets 2.33 ps of it, against the 0.6 ps that the budget gives the line's thermal noise.
- **Supply ripple moves every tap.** 20 mV peak at f_ref/8 on the IP's supply gives 17.0 to 20.2 ps peak to peak on `ph5` against the reference source (`ripple`, every corner), and `ph0` itself moved 5.5 ps at tt, so the reference buffer and the line both follow the supply.

- **Jitter attempts on a larger cell.** The noise bench at ss weighs the line's thermal noise almost wholly on the eight starving legs (about 90%) and the cross-coupling inputs, and the bias's almost wholly on its ladder resistors (59%), diode, floor leg and rectifier. Three attempts were run in a scratch tree on the `noise` bench at ss (code 2, 4 GHz), against 2.67 ps on the current cell:
  - Every cell device, band capacitor and switch doubled (tap inverters kept) gave 2.28 ps. The line's variance fell only to 0.68 of its old value, because the tap inverters and the wire do not scale, and the lock point fell to 30.5%.
  - The same with band capacitors ×2.5 and the bias ladder's resistors divided by 8 (ratios kept) gave 2.12 ps. The higher lock point brought no line gain, and the ladder cut took the bias from 1.13 to 0.71 ps.
  - Devices ×2.5 to 2.7 (legs 8 + 13 fins, c3 switches 26, inverter 20:15, gates 13/13 and 5/5, 3-fin coupling stacks), band capacitors and switches ×3, end load 20:15 and the ladder divided by 8 gave **1.82 ps** (line thermal 1.62, bias 0.71, buffers 0.41). The line rows held at every corner (`line`, scratch runs: range 40.0 to 59.3%, overlap 13.9% at ss, evenness 1.27 to 1.41), line power rose to 0.418 mW against 0.45 at tt, and the open line's worst spacing deviation halved. It is not in the product yet: the larger gate load moves the bias pole to 0.63 GHz at ss, about 9.7 times code 2's loop bandwidth against the plan's 10, and without the slower bias's filtering the estimate is 2.08 to 2.17 ps. Code 8 becomes faster than code 7 at every corner, and the loop presets, the pump table, the lock points of the ripple bench and the model's fit must all be taken again on it.
  - Two ideas were dropped on DC sweeps alone. Fewer diode fins in the bias (7 to 4) cost about 60 mV of `vbp` headroom and cut the window's current ratio from 1.47 to 1.39 (ss). slvt legs on the lvt diode move the leg-to-diode current ratio from 0.82 at ss to 1.25 at ff, which works against the range at both ends.

## Small-step bandwidth

- **A reported f_ref/5.7 on band 7 at ss did not come back.** A case reported the transistor loop at ss (band 7, `icp` 10, 2.08 GHz, lock at 37%) reading f_ref/5.7 for a 0.7 ps late `ph5` and f_ref/24.1 for an early one, from twice the charge per picosecond on `up` as on `dn` near lock. The same loop with 0.5 fF switched onto `ph5` (a 0.76 ps step) read f_ref/37.4 (up) and 38.1 (dn), with the same errors whether it started near lock, from the supply at `icp` 10, or from the supply at `icp` 15 switched to 10 at cycle 60. The PFD and pump alone at 37% of the supply and `icp` 10 gave charge slopes of 1.28 to 1.30 of the nominal Icp on `up` and 1.25 to 1.26 on `dn` at 0.25 to 1 ps of error, 1.28 and 1.18 at 3 ps and 0.98 and 0.94 at 20 ps, and at tt (33%, `icp` 3) 1.34 to 1.46 and 1.54 to 1.63 (scratch decks). No charge asymmetry of two to one was found, so the PFD and pump were not changed.
- **The model bench's step excited the model line's memory.** The `model` bench stepped every cell's speed by 0.5 ps of line delay. On band 7 at ss and 2.0 GHz the first error after the step was 0.508 ps and the next 0.169 ps, and it read f_ref/20.5 where the loop gain's first-order relation gives about f_ref/59. A cell's delay depends on the edge before it: an early reference edge of 0.5 ps moved the next transistor error by -0.71 ps, and a late one moved the model's by +1.26 ps, about twice as much (scratch runs). The bench now steps `ph5`'s threshold into the detector by 0.7 ps each way (the model's new port `fb`), as the transistor bench's capacitor steps `ph5`.
- **The fitted pump carried no near-lock charge of its own sign.** The fit took the pump's charge at ±3 and ±20 ps only. It now also runs 0 and ±1 ps, and each switch takes its own lag and turn-on level, so the model meets the transistor slopes within 1 ps of lock for each sign (`pump_charge_error_pct`, 0.44 to 2.44% over the corners, scratch fits).
- **The pump table put ff's slowest band near f_ref/80.** With the detector step, the table's target of 0.105 put band 13's high edge at ff at f_ref/72.5 (`model`, ff, scratch run), and the transistor loop's steps read 20 to 30% slower than the model's. The table now takes the mean near-lock slope of the two signs and a target of 0.125. With it the loop bench's ff high run (code 11, `icp` 4 in place of 3) gives 0.89 ps of spacing against 1.14 (`loop`, ff, scratch run).
- **The fit's landing band failed on transistors.** At tt and 2.0 GHz the fit puts code 10's lock point at 27.6%, but the transistor loop on code 10 drove `vctl` to 12.9% with a -14.7 ps error, so the transistors' search would go on to code 11 (33%). At ff the fit gives band 14 no lock point at 2.0 GHz, where the transistors lock at 26%. The step runs therefore take their band and reference from the transistors' own search, at each corner.
- **Steps near the window's low edge ring.** At ff on band 8 at 4.0 GHz (27%) and band 14 at 2.0 GHz (26%) the transistor loop's large-signal settling rings below 25%, and the small-signal decay is slow there. The step bench settles 48 to 52 cycles before its first step.
- **The model's decay took numerical kicks at ss.** At the default step of T/200 (1.25 ps) the `agree` bench's model decay at ss took kicks of up to 1.3 ps and read a time constant of 8.88 cycles (21.2% from the transistors' 11.27), against 9.16 and 9.17 at 0.2 and 0.1 ps (scratch replays of the ss fit). The decay run took 0.2 ps in the CI runs of 774ecbf and 023d35d, where the model's speed over the transistor loop fell from 336 to 394 (CI run of d0c8b1c) to 114 to 131, and a later CI run read 80.4 at ff and failed the row. The decay now runs at 0.5 ps with `reltol` 1e-4 and no crossing bound. Its time constant then reads 6.65, 9.30 and 9.01 cycles at tt, ss and ff against 6.67, 9.16 and 8.99 at 0.1 ps, where 0.5 ps with the default `reltol` read 9.83 at ss (scratch runs of fresh fits).
- **Open: the model is faster than the transistors on small steps.** On the same steps the model's f_ref/BW is 14.4% (tt), 27.0% (ss) and 34.1% (ff) lower than the transistor loop's (`agree`, CI run of 774ecbf; 19.1% at tt with 0.5 ps steps and 29.2% at ff with 0.35 ps steps in scratch runs). Its pump slopes meet the transistors' within 2.5%. Along the ss decay its line's delay gain is 15% steeper near the preset (1.78 against 1.55 ps/%) and 5% steeper near lock (1.25 against 1.19), and it shows 0.103 of loop gain a cycle against 0.085. The steeper line explains part of the gap near lock at most, and the rest is not found.
  We then split each step's loop gain into its pump and line parts from the transistor and model records of the CI run of 023d35d (each cycle's `vctl` move against its error for the pump, and the settled delay change over the settled `vctl` change for the line), with eight model-only runs to check them. The model's loop gain over the transistors' matches the ratio of f_ref/BW within about 5% at every point and sign, and most of the gap is in the line. The model line gives 5 to 24% more delay per mV than the transistor line at five of the six points (5% less at tt and 4 GHz), because the fitted delay gain wiggles near the window's low edge, where the transistors lock (code 7 at ss reads 0.399, 0.439 and 0.398 ps/mV at 31, 33 and 35%). On the `up` steps the model's pump also reads 12 to 24% strong. Part of that is the bench, because the shifted `fb` crossing lies outside the timed cell's step bound and is detected at the next 0.2 ps point, but a 0.05 ps step moved ss's 2 GHz figures only from 24.9 / 28.6 to 25.1 / 28.6. The repair this points to is a fit that also matches the line's small-signal gain at the lock point, and it is not built.
  A third attempt, at ss in a scratch copy, held each code's correction flat beyond its outer window knots and linear between the 30% and 70% knots, in place of letting each residual fall back to zero within two knots. Code 7's fitted gain at its transistor lock point fell from 0.436 to 0.409 ps/mV (transistor line 0.370), and the model's 2 GHz steps read f_ref/27.5 / 30.4 in place of 25.0 / 28.5 (transistors 33.1 / 33.2). The 4 GHz point on code 2 lies outside the corrections' reach and stayed at 42.9 / 49.6 against 58.5 / 58.9, so ss stayed 27% off. Its decay's time constant moved from 9.30 to 9.26 cycles (model-only runs on a fresh ss fit, with the CI run's transistor step jumps; tt and ff and the fit's own checks not run). It is not integrated. The 4 GHz excess sits in the whole-line scale and hump, which the gain fit at the lock point would also have to carry.

## Run time

- **The loop's operating point still fails as a whole.** To start the `agree` and `ripple` runs settled, a transient from the whole deck's operating point was tried (reference at 0 V): gmin stepping, source stepping and the transient operating point all failed on singular matrices in the line, window comparator, pump amplifier and sampler. Pinning every node of the blocks that do solve together (line, buffers, PFD, bias and pump) with `.ic` still failed on the comparator, PFD and sampler after 363 s of CPU (`ripple` deck, tt). The pump and the line bias alone solve in about a second, so only they start at their operating point.
- **A settled pump without a settled supply was thrown off.** With the pump's and bias's `.ic` but the supply rising from 0 V, the step coupled through the 120 fF trim capacitor, `vtrim` went to 1.09 V and the replica sat 400 mV below `vctl` for 3 ns. The supply now starts at `vdd` too.
- **Other starts were worse than plain `uic`.** `.ic` of every line node from the line's own operating point left the devices' internal nodes at 0 V, `vbp` jumped to 0.61 V and no `ph5` edge came until 1.9 ns. Switches holding `vbn` and `vbp` until 0.5 ns kicked the bias on release, and the line rang from -47 ps.
- **The line's own ring sets the holds.** The line rings for 1.5 to 3 ns after `uic` by its code. Released at 1.5 ns, the ripple run was pushed to 71.5% of `vdd` and its judged cycles still held 6.4 ps of the ring (tt). The ripple hold is 2.5 ns and the agreement hold 2 ns, where the held `dn` pulses were steady from 1.6 ns at every corner.
- **Fewer agreement cycles moved the figure.** With 25 compared cycles in place of 30 the fits at ss still met their checks, but the model's ragged tail moved its time constant from 9.04 to 8.69 cycles and the step error from 19.7 to 23.5% (`agree`, ss). The bench keeps 30.
- **A faster instance of the model's shape was no faster.** Evaluating each cell's shape table on only the four knots around `vctl`, in place of the kernel sum over all 23, gave the same model run time within the run-to-run spread (1.8 to 2.1 s for 10 ns of band 10 at tt, `.option acct` showed 78% of the time in device loads). The kernel sum stays.
- **KLU stopped `pump_match` at ff.** On KLU the bench ran 30% faster at tt with the same figures, but its operating point failed at ff (timestep too small). `pfd_release` runs on KLU, 16% faster with the same figures at every corner, and `pump_match` stays on the default solver.
- **The flow's router is not bound by area or threads.** Detailed routing took 389 s of the flow's 574 s of CPU (`flow`, CI run of c601af5). A core utilisation of 50% in place of 30% with a placement density of 0.65 gave 564 s, and one thread in place of two gave 544 s at twice the wall time (`flow`, scratch runs), so neither was kept.
- **Pulse sources doubled the sampler bench's time points.** ngspice cuts its step to a tenth after every source breakpoint, and the 48 phase sources of `tap_sampler` set 227 of them in 662 ps, so the run took 1316 time points where its 1 ps step needs 663. The phases are now behavioural sources of the same trapezoids. The run takes 673 points and 43 to 46% less CPU time, with the same sampled pattern, the supply power within 0.14% and the low output levels within 6 µV (`tap_sampler`, tt, ss, ff, `ss_cold` and `ff_hot`).
- **Behavioural clocks moved `pfd_release` at the slow-cold crossing.** The same trapezoids as its 16 clock sources took 2343 time points in place of 2820 and kept every first `dn` time within 0.02 ps at tt, ss and ff, but at `ss_cold` the three 4 GHz releases that come first moved by 0.25 to 2.05 ps (`first_dn_error_ps` went from 7.63 to 5.61 ps, both outside the row). A figure that moves by 2 ps with the placement of time points is not settled, so the bench keeps its pulse sources. It only stops at 2.3 ns, about 140 ps after its last reset at tt, which leaves every figure the same at tt, ss, ff, `ss_cold` and `ff_hot`.
- **KLU gave the window bench nothing.** The bench takes 2.1 Newton iterations a time point at its 1 ps step and spends 90% of its time in device loads, so KLU ran it in 53.7 s against 52.5 s with the same figures (`window`, tt). It stays on the default solver. `divider` takes 16 to 21% less CPU time on KLU with the same figures, and `buffers` takes half the time on KLU with a 1 ps step in place of 0.5 ps, with every edge time within 0.021 ps (tt, ss, ff, `ss_cold` and `ff_hot`).
- **The line bench has no slack that keeps its figures.** Its one-cell decks run at the 1 ps step throughout (5617 time points for 5.55 ns, `probe` deck, tt) at 2.7 Newton iterations a point, with 92% of the time in device loads. Device bypass changed nothing, and a `reltol` of 2e-3 or 5e-3, or looser `abstol` and `vntol`, saved at most 6% of the iterations. A staircase step takes two to three periods, of which its three measured edges span one, and a table step that opens a switch settles for four periods. Settled steps still differ by up to 0.06 ps of cell delay between their two edges of one direction (0.3 ps of the printed five-cell delay, clean-clone run of c601af5), so a shorter settle would move printed delays by more than 0.1 ps. The schedule stays.
- **Coarser steps in the bandwidth runs still kick.** At a 0.5 ps step, band 6's high edge at tt read f_ref/BW 21.7 with 13.7 dB of peaking, against 29.4 and 0 dB at 0.2 ps. The settled loop kept a three-cycle ripple of ±0.06 ps, and its cycle-to-cycle `vctl` moves no longer followed the error. We tried the following on the `model` bench's own decks (tt, scratch runs):
  - ngspice applies a Verilog-A step bound after a point is solved and rejects the point when the bound is below the step just taken. The crossing bound of `ph0` and `ph5`, which halves the remaining distance each step, therefore rejected most steps into a crossing (7.6% of all points at 0.5 ps, 2.7% at 0.2 ps). A bound that closes a tenth of the distance, and only before a rising crossing, brought the rejections down to 0 to 5 a run, but at 0.3 ps four of the 24 tt bands still took single-cycle errors of about 0.2 ps (band 4's low edge every 11 cycles) and read up to 10.5 dB of peaking.
  - With `reltol` 1e-4 and `vntol` 10 nV as well, those four bands were clean, but band 9's low edge read 1.7 dB of peaking at 0.3 ps, and at 0.4 ps the low edges of bands 9 to 13 read f_ref/BW 20 to 25% lower.
  - At 0.5 ps, a 0.05 to 0.2 ps bound during the pump's pulses, a 0.1 ps bound inside every cell's switching window, gear integration and tighter tolerances each moved band 6's figure by 5 to 40% without removing the kicks. With the pulses at 0.05 ps and no rejection at all, the second cycle after the delay step still kept 0.40 ps of the 0.5 ps error, against 0.22 ps at 0.2 ps, so the unbounded cells between `ph0` and `ph5` are part of it.
  - A deck without the sampler, divider and window comparator gave bit-identical errors in the same CPU time.

  The runs stay at a 0.2 ps step.
- **The bandwidth figure has little numerical margin.** Settings as fine as the bench's own moved single bands by up to 11%. Band 7's low edge at ss, the row's worst at 20.5, read 11% higher at 0.2 ps with the rejection-free crossing bound and `reltol` 1e-4, and band 6's high edge at tt read 31.5 against 29.4 with `reltol` 1e-5.
- **Shorter releases read the high edges narrow.** With the release and the step both cut from six to four of `loop_gain`'s time constants, the model runs' CPU fell from 313 to 205 s (tt) and from 309 to 201 s (ss), but the high edges of bands 9 to 11 at tt read f_ref/BW 14 to 40% higher (band 9 from 41.0 to 57.6). Near the window's top the release leaves a slow tail that the step response rides on. The step alone cut to four constants read its bands within 6.8% (tt), 1.8% (ss) and 0.2% (ff) of the full window on the same runs and saved 17 to 21% of the model runs' CPU (`model`, scratch runs), about 5 core-minutes of a CI run with the pump fault's rerun. It is not kept, since it moves the figure for a small part of the run time over its limit, and both stay at six.
- **One CI run read the model's speed at 80.** The speed is the transistor decay run's CPU per simulated nanosecond over the model's, and the model's decay deck takes about two seconds. One such deck run six times in a row on an idle machine took 2.2 to 3.3 s of user plus system time, and five repeats beside the other corners' `agree` benches took 1.93 to 2.80 s (tt, scratch run), while the transistor run's minutes average such swings out. The bench now runs the model's decay deck five times, takes the median CPU time, and fails if the repeats' edges differ.
- **System time from OpenMP.** About 12% of the `model` bench's CPU is system time (55 of 463 s at tt). `strace` shows about 16 `futex` calls a time point from libgomp's parallel regions in ngspice's OSDI load, with one thread. The `OMP_*` and `GOMP_SPINCOUNT` settings we tried left it unchanged.
