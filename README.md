# Titratedtaps

Titratedtaps is a five-phase delay-locked sampling clock for a five-way time-interleaved ADC. It locks to a 2.0 to 4.0 GHz reference and gives five phases T/5 apart on ASAP7 FinFETs at 0.7 V (±5%, -40 to 125 °C). The work is pre-layout on the kit's predictive models.

The line is a hybrid. A 4-bit code picks one of sixteen delay bands, an analog control `vctl` trims within the band, and a linearising bias holds the delay gain even across the control window, so the loop bandwidth stays put as the operating point moves. Each cell is a pseudo-differential current-starved stage with a transmission gate at its output, ported from the 0.18 µm line of "Design of a wideband hybrid delay line for use in a delay-locked loop" (in Persian, sections 3 and 4).

```
ref ─► ref_buffer ─► dummy ─► cell1 ─► … ─► cell5 ─► dummy
          │            │tap0    │tap1         │tap5
          │        phase_buffer ×6, 10 fF each: ph0 … ph5
          │            │ph0                   │ph5
          │            └──────► pfd ◄─────────┘
          │                      │ up, dn
          │        charge_pump ──► vctl (120 fF) ──► line_bias ──► vbn, vbp
          └─► tspc_div8 ─► clk_logic ─► dll_control ◄─ window_comparator(vctl)
                                             │      ◄─ tap_sampler(ph1…ph5 at ph0)
                                             └─► code[3:0], icp[3:0], preset, pfd_en
```

`dll_control` is written in SystemVerilog (`logic/dll_control/`, described in `doc/dll_control.md`). The behavioural model (`model/`, described in `doc/model.md`) is fitted at each corner from short transistor runs and runs `dll_control` through `d_cosim`. It locks from reset at every reference from 2.0 to 4.0 GHz at every corner and holds the loop bandwidth within f_ref/20 to f_ref/80 at every corner. `dll_control` goes through the kit's stock OpenROAD flow with no routing violation and positive slack at the slow and fast corners (`flow/`). The open list, `signoff/pending`, holds every row that is not met: the spacing over the mismatch seeds, the random-jitter estimate, the model's agreement with the transistors on small phase steps, and the whole run's CPU time.

## Line

The cell is heavily starved: an 8:6-fin inverter and a 5+5-fin transmission gate run from single-device starving legs of 3 + 5 fins, so the starving current sets most of the delay and the delay ratio across the 25 to 75% window is 1.46 to 1.68 at every corner and wire setting (`line`). The cell's own capacitance outweighs its wire, and doubling every wire load slows code 0 at the supply by 19 to 25% (`line`, every corner).

The code is split in two. c0 to c2 switch three binary-weighted band capacitors on each output (0.6, 1.15 and 2.25 fF, set above 1:2:4 because an open capacitor still loads its output through its bottom plate). c3 removes the 5-fin starving legs, which doubles the delay. Equal current steps can't be made near-geometric with binary legs, and thermometer-decoded legs lose their effect at full current, where the inverter rather than the legs limits it. The capacitors carry the ±15% passive spread while the starving current does not, so the step from code 7 to code 8 moves with corner and wire: 1.07 to 1.17 at ff, 0.93 to 1.04 at tt, and 0.81 to 0.93 at ss (`line`, wire ×1 and ×2). Code 8 is therefore faster than code 7 at ss, where the lower eight codes alone cover 2.0 to 4.0 GHz.

The bias maps `vctl` to the starving current through a floor leg and two degenerated differential pairs that compare `vctl` with taps of the bias's own resistor ladder. The low pair is tapped at the window's lower edge and turns on there through a rectifier, and the high pair, tapped above the window, adds current through its upper half and goes on above it. The breakpoints are therefore fixed fractions of `vdd` at every temperature, where transconductors that turn on at their thresholds moved by about 150 mV from -40 to 125 °C. Below the window the floor holds the current, so the delay at 0 V is within 2.3% of that at 25%. Above it the gain is at most 0.69 of its in-window maximum, and code 0 at the supply is 7 to 8% faster than at 75% (`line`, every corner).

The delay depends on the period. The cell outputs do not settle between edges at 4 GHz, and the line is about 10% faster there than at 2 GHz at the same code and control (tt, open-loop runs of the whole line). The line bench therefore runs every point at 5.25 cell delays a period, as the line runs in lock. A line longer than about 1.1 T (ff) to 1.2 T (tt) loses its edges at 4 GHz, because incomplete swings turn a duty error into an offset that the next cell amplifies (open-loop runs of the whole line at 4 GHz).

Each half of the cell inverts, so a tap's rising edge runs through the two halves' rising and falling transitions in turn, and any offset between the halves alternates from cell to cell. Each tap therefore blends the two halves through a 1:1 inverter from the other half's output, codes 0 to 7 switch in a second 1-fin cross-coupling stack that damps the alternation, and the output dummy carries a next cell's gate load. In lock at 4 GHz the worst adjacent spacing error without mismatch fell from 2.5 to 3.5 ps to 0.56 ps at tt, 0.95 ps at ss and 1.14 ps at ff (`loop`, the CI run).

![Tuning curves](doc/tuning_curves.png)

Five-cell delay against `vctl` at tt, ss and ff with wire ×1 (`line` bench, transistors, the CI run recorded below). The solid lines are the biased cell's 5% staircases at codes 0, 7 and 15, the dashed lines (tt only) the plain starved cell with `vbn` = `vctl` and `vbp` = `vdd - vctl`, and the grey points every code at the window edges.

## Results

Figures come from the schematic transistors (no layout is extracted on ASAP7) through the benches named beside them, in the clean-clone CI run recorded under Run time. The loop runs at 4.0 GHz at every corner. Both runs start as every release of the search does: `vctl` preset high, the line short on its code, `pfd_en` raised by a logic edge after the preset ends, and no code step inside the run. One run lands near 30% of the supply and one near 70%, and each takes its `icp` from the pump table.

| row | limit | measured | run |
|---|---|---|---|
| lock at typical (`lock_typical`) | locked | locked in both runs, `vctl` at 36.8% (code 4) and 70.4% (code 9) | `loop`, tt, transistors |
| lock at every corner (`lock`) | locked | locked in both runs at every corner: ss 43.5% on code 2 and 59.3% on code 3, ff 42.1% on code 9 and 65.9% on code 11 | `loop`, every corner, transistors |
| static phase error | at most 4 ps | 0.08 to 0.67 ps | `loop`, every corner, transistors |
| duty of `ph1` to `ph5` | 47 to 53% | 48.48 to 50.78% | `loop`, every corner, transistors |
| power in lock | at most 1.5 mW | 0.50 and 0.57 mW | `loop`, tt, transistors |
| adjacent spacing without mismatch (`spacing_nominal`, own row) | at most 1.0 ps | 0.56 ps (tt), 0.95 ps (ss), 0.89 ps (ff) | `loop`, every corner, transistors |
| duty of `ph0` to `ph5` without mismatch (`duty_nominal`, own row) | 48 to 52% | 48.75 to 50.26% (tt), 48.88 to 49.56% (ss), 48.48 to 50.78% (ff) | `loop`, every corner, transistors |
| control on the code nearest mid-window, 2.0 to 4.0 GHz (`range`) | 25 to 75% | 41.9 to 58.1% | `line`, every corner, transistors |
| same, wire ×2 (`range_wire2x`) | 25 to 75% | 42.1 to 57.2% | `line`, every corner, transistors |
| overlap of adjacent codes (`overlap`) | at least 10% | 23.8% (ss) | `line`, every corner, transistors |
| same, wire ×2 (`overlap_wire2x`) | at least 10% | 29.1% (ss) | `line`, every corner, transistors |
| adjacent spacing over 20 mismatch seeds (`spacing`) | at most 6 ps | **6.11 ps** (seed 9, `ph4` to `ph5`), failing, over the 15 seeds that place at both T + 1.6 ps and T - 1.6 ps. Five of the 20 seeds (2, 3, 8, 11 and 17) could not be placed at 4 GHz, because the line loses its edges or runs out of levels at every code tried. The worst duty is 36.32% (seed 20, `ph5`) | `mismatch`, tt, transistors |
| loop bandwidth (`bandwidth`) | f_ref/80 to f_ref/20 | f_ref/32.4 to f_ref/52.1 at tt (24 band edges), f_ref/28.1 to f_ref/52.1 at ss (23), f_ref/33.7 to f_ref/60.4 at ff (16), every band edge measured with a late and an early step | `model`, every corner, model |
| small-step bandwidth of the transistor loop (`step_bandwidth`, own row) | f_ref/80 to f_ref/20 | f_ref/43.0 to f_ref/44.6 at tt, f_ref/33.1 to f_ref/58.9 at ss, f_ref/42.4 to f_ref/49.1 at ff, both signs on the band where the transistors' search stops near 2.0 GHz and at 4.0 GHz | `agree`, every corner, transistors |
| model against transistors on the same small steps (`step_model_agreement`, own row) | at most 20% | **14.4% (tt), 27.0% (ss), 34.1% (ff)**, the model faster in every case, open after three recorded attempts | `agree`, every corner, model and transistors |
| lock from reset (`lock_time`) | at most 1000 cycles | 293 to 480 (tt), 221 to 392 (ss), 428 to 616 (ff), every reference from 2.0 to 4.0 GHz in 0.2 GHz steps locked | `search`, every corner, model with `dll_control` |
| model against transistors (`model_agreement`) | at most 20% | 12.7% (tt), 17.5% (ss), 16.0% (ff) on the decay's time constant, with the transistor pump and line bias started at their operating point | `agree`, every corner, model and transistors |
| random jitter of the last tap (`jitter`) | at most 2 ps rms at ss | **2.67 ps** (line thermal 2.33, pump and bias 1.21, buffers 0.46, line flicker 0.04), an estimate | `noise`, ss, `.noise` and charge kicks on transistors |
| peak-to-peak jitter under supply ripple (`ripple_jitter`, stretch) | at most 10 ps | **17.0 ps** (tt), **20.2 ps** (ss), **18.2 ps** (ff), 20 mV peak at f_ref/8 | `ripple`, every corner, transistors |
| jitter peaking (`peaking`, stretch) | at most 0.5 dB | 0 dB at every corner | `model`, model |
| logic bench failures (`logic_bench`) | 0 | 0 of 23 cases | `logic`, tt, model with `dll_control` |
| unknown outputs after reset (`logic_reset`) | 0 | 0 | `logic`, Icarus reset test of the RTL |
| routing violations (`route`) | 0 | 0 | `flow`, stock ORFS flow for ASAP7 |
| worst slack, slow / fast corner with a 5% derate (`slack_slow`, `slack_fast`) | at least 0 | 55.8 ps / 19.1 ps | `flow`, OpenROAD's own reports |

The ripple run's peak-to-peak is taken against the reference source's own edges over the 40 ripple cycles. Without ripple the same run's 20 judged cycles before the ripple starts give 0.06 to 0.14 ps, which is the noiseless run's own residue and not random jitter (`ripple`, every corner, the CI run). The jitter estimate shapes the line's and the bias's noise high-pass at the loop bandwidth and the pump's noise low-pass, with G and f_ref/BW from the first-order formula (0.104 and 57 at ss).

![Routed dll_control](doc/layout.png)

The routed `dll_control` (`flow`, metal layers, generated by `flow/layout_png.py`): 385 µm² of cells at 35% utilisation on ASAP7 RVT.

![Phase noise](doc/phase_noise.png)

Phase noise of the last tap by source at 4 GHz at ss (`noise`, an estimate from `.noise` and charge kicks on the transistors, the CI run).

The line's own rows are in `signoff/titratedtaps.toml`:

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| gain evenness in the window (`line_gain_evenness`), worst of codes 0, 7, 15, rising edges | at most 1.5 | 1.34 | 1.50 (1.497) | 1.40 | `line`, wire ×1 |
| same, falling edges (no row) | | 1.34 | 1.42 | 1.37 | `line`, wire ×1 |
| gain outside the window over its in-window maximum | at most 1.0 | 0.66 | 0.60 | 0.66 | `line`, wire ×1 |
| five-cell delay at code 0, `vctl` at the supply (`preset_delay`) | at most 200 ps at ss, wire ×2 | 126.5 ps | 169.7 ps | 95.1 ps | `line`, wire ×2 |
| window ratio R, every code | none | 1.50 to 1.66 | 1.48 to 1.66 | 1.52 to 1.66 | `line`, wire ×1 |
| largest step between adjacent codes | none | 1.17 | 1.22 | 1.13 | `line`, wire ×1 |

The rows hold the rising edges, which the PFD compares. With the equal-edge cell the falling edges' evenness (1.34 to 1.42) is close to the rising edges', where it was 1.58 to 1.75 before. The rising evenness at ss rose to 1.497, just inside its limit.

![Lock transient](doc/lock_transient.png)

Phase error and `vctl` against reference cycles in both runs at every corner (`loop`, transistors, the CI run). Every run starts with `vctl` held at the supply and the line short, and the loop lowers `vctl` into the window with no code step.

`make loop_2ghz` runs the same two starts at 2.0 GHz at tt, ss and ff outside CI (at ff only code 15 reaches 500 ps inside the window, so ff has one run). On the equal-edge cell every run locks, with static phase errors of 0.07 to 1.64 ps and duties of 49.58 to 50.97%, but the worst adjacent spacing error is 2.31 ps at tt (high run, code 14 with `icp` 1, on the wrap-around from `ph5` to `ph1`, which carries that run's 1.64 ps of static error), 1.70 ps at ss (low run, code 7, `ph1` to `ph2`) and 1.99 ps at ff (code 15 with `icp` 1, the wrap-around), against the 1 ps that DR25 asks for (`loop_2ghz`, transistors, scratch run of a20a5d9, 84 core-minutes). The long bands run on one or two pump units, where the pump's own offset weighs most, and that static error is the larger part of the miss.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. Every device is drawn at 20 nm (the kit's gate rules, GATE.W.1), so a longer device is a stack. Every net carries its 0.15 fF wire load exactly once, in the block that owns it, and `dll_analog` carries those of its own ports. `delay_line` and `dll_analog` are parents that the benches include.

| block | ports | function |
|---|---|---|
| `ref_buffer` | `ref ref_p ref_n ref_clk vdd vss` | complementary pair for the line and a clock for the divider |
| `delay_cell` | `in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss` | starved pseudo-differential stage, transmission gate, band capacitors on c0 to c2, starving leg on c3, tap inverter |
| `line_bias` | `vctl vbn vbp vdd vss` | resistor ladder, floor leg and two degenerated differential pairs on ladder taps, into a mirror |
| `phase_buffer` | `in out vdd vss` | two-stage buffer into the 10 fF sampling-switch load |
| `pfd` | `ref fb pfd_en up dn vdd vss` | tri-state detector, reset delay, start-up hold on `up` |
| `charge_pump` | `up dn icp0 icp1 icp2 icp3 preset vctl vdd vss` | current steering, replica and error amplifier, 4 + `icp` units of 3 µA, preset switch |
| `tspc_div8` | `clk out vdd vss` | three TSPC divide-by-2 stages |
| `window_comparator` | `vctl clk lo hi vdd vss` | clocked comparators at 25% and 75% of `vdd` behind preamplifiers |
| `tap_sampler` | `clk ph1 ph2 ph3 ph4 ph5 q1 q2 q3 q4 q5 vdd vss` | kit flip-flops sampling `ph1` to `ph5` at `ph0` through one clock buffer |

The block rows are in `signoff/blocks.toml` and are met at every corner in the CI run:

| block figure | tt | ss | ff | run |
|---|---|---|---|---|
| PFD reset overlap | 11.3 ps | 14.3 ps | 9.1 ps | `pump_match` |
| reset overlap times current mismatch over Icp, 25% / 75% | 0.04 / 0.03 ps | 0.08 / 0.09 ps | 0.02 / 0.01 ps | `pump_match` |
| pump charge at zero phase error over Icp, 25% / 75% | -0.21 / -0.13 ps | -0.06 / -0.30 ps | -0.10 / +0.10 ps | `pump_match` |
| charge slope near zero error over Icp | 1.41 | 1.53 | 1.29 | `pump_match` |
| pump leakage over Icp, every gate on `vctl` included | | 1.8e-4 | | `pump_leakage` (row at ss) |
| up current at 0.02 V over mid window | 0.77 | 0.77 | 0.76 | `pump_match` |
| tap pattern `00x1`, and `q5` reading the error's sign | read | read | read | `tap_sampler` |
| window thresholds | 25.1 / 75.1% | 25.1 / 75.1% | 25.1 / 75.1% | `window` |
| `ref_p` and `ref_n` skew | 0.50 ps | 0.76 ps | 0.27 ps | `buffers` |

### Power at tt

The loop draws 0.55 to 0.58 mW at 4 GHz in lock (`loop`, tt). Each block's share comes from its own bench at tt, and the PFD and pump take what is left.

| block | mW | run |
|---|---|---|
| seven line cells at the 4 GHz lock point | 0.177 | `line` |
| line bias | 0.053 | `line` |
| six phase buffers | 0.155 | `buffers` (0.0258 each) |
| reference buffer | 0.009 | `buffers` |
| tap sampler | 0.047 | `tap_sampler` |
| divider | 0.003 | `divider` |
| window comparator, static | 0.003 | `window` |
| PFD and pump, by difference | 0.11 to 0.14 | |

## Logic and model

`dll_control` presets the line to its shortest delay and releases the PFD, then searches the band code upwards from code 0 (lock control 25 to 45% of the supply over 2.0 to 4.0 GHz at the three corners, `search`, model). Every step up presets `vctl` until the window comparator reads `hi` and releases again, so the line always approaches one period from below. The search stops on the first band that holds the period, so the loop can lock anywhere from just above 25% of the supply, and a drift step can follow a small change of temperature. A step down needs no preset. Decisions come exactly 32 reference cycles after a release, and the comparator passes one flip-flop on the falling edge of `clk_logic`. Lock is judged on `q1 q2 q4` = `00x1` with `vctl` in the window, and drift is tracked by the same rule after lock. The registers and the reference watchdog run on the bus clock, and the watchdog is a request and acknowledge handshake through `clk_logic`. Verilator lints it clean with `-Wall`, and Yosys (`read_slang`, `synth`) finds no latch in its 1653 cells. Register 14, a reference range check against the bus clock, goes beyond the plan's register table, because the IP has no time base of its own to refuse a reference above the range. The pump table's reset values come from the typical fit (`titratedtaps/pump_table.py`).

The model is an ngspice loop of continuous Verilog-A cells, pump, loop capacitor and bias lag, with an XSPICE detector, comparators, sampler and divider, and `dll_control` through `d_cosim` and Verilator (`doc/model.md`). Each model bench fits it afresh at its corner from short transistor runs: the bias's DC currents, one window run of the one-cell deck for codes 0, 1, 3, 7 and 15 and a point at 4 GHz, three points of the whole line at 4 GHz that scale every code's delay and set a hump between the outer two, one detector-and-pump run at 0, ±1, ±3 and ±20 ps of error, the pump's DC currents and its recovery from the preset, a `vctl` ramp for the bias lag, and the kit's Liberty tables for the sampler. A whole-line point that has not settled runs once more with a longer settle, which at ff gives the fit its whole-line scale. Two to four short runs of the model line itself then set its delay scale, because the Verilog-A line ran 0.6% faster than the fit's formula. The fit took 132 to 176 s of CPU a corner in the CI run of c601af5, the most at ff, where one whole-line point runs again, against the plan's 75 s.

| model figure | tt | ss | ff | run |
|---|---|---|---|---|
| f_ref/BW, band edges outside 20 to 80, both signs | 32.4 to 52.1, 0 of 24 | 28.1 to 52.1, 0 of 23 | 33.7 to 60.4, 0 of 16 | `model` |
| jitter peaking | 0 dB | 0 dB | 0 dB | `model` |
| window-edge delay gain against the fit's transistor staircase | 2.18% | 1.25% | 0.35% | `model` |
| transistor detector and pump at `icp` 9, charge slope over the nominal Icp within 1 ps of lock, up / dn | 1.419 / 1.462 | 1.347 / 1.337 | 1.604 / 1.863 | `model`'s fit |
| same, at 3 and 20 ps | 1.368 and 1.111 | 1.293 and 1.018 | 1.624 and 1.339 | `model`'s fit |
| pump charge within 1 ps of lock for each sign and at ±3 and ±20 ps against the transistor pump | 0.49% | 2.44% | 0.44% | `model` |
| edge-loss length against its fitted point (own row, at most 5%) | 2.02% | 2.63% | 0.57% | `model` |
| lock from reset, 11 references 0.2 GHz apart | 293 to 480 cycles | 221 to 392 cycles | 428 to 616 cycles | `search` |
| decay time constant, model / transistors | 6.65 / 7.62 cycles | 9.30 / 11.27 cycles | 9.01 / 10.72 cycles | `agree` |
| model against transistors | 12.7% | 17.5% | 16.0% | `agree` |
| small steps near 2.0 GHz, transistors up / dn against model up / dn, f_ref/BW | 43.0 / 43.5 against 37.7 / 41.4 (code 11) | 33.1 / 33.2 against 24.9 / 28.6 (code 7) | 45.2 / 42.4 against 42.6 / 42.0 (code 14, 2.08 GHz) | `agree` |
| small steps at 4.0 GHz, the same | 44.6 / 43.3 against 38.1 / 44.4 (code 4) | 58.5 / 58.9 against 42.7 / 49.6 (code 2) | 49.1 / 44.4 against 32.3 / 33.9 (code 8) | `agree` |
| model speed over the transistor loop, per simulated ns, median of five model runs | 252 | 246 | 257 | `agree` |

The model figures are from the CI run recorded under Run time. The agreement runs start from a preset `vctl` about 25 ps short of one period at 4 GHz on the code whose lock point sits nearest mid window. The transistor run starts the pump and the line bias at their own operating point at the preset, since from `uic` alone the pump's replica, trim and dummy buffer took several nanoseconds to settle (released at 1.75 ns, the unsettled pump gave 26% more charge a picosecond at ff). It holds `vctl` for 2 ns, past the line's own ring after `uic`, and the bench fails if the replica is more than 1.5% of the supply from `vctl` at the release. The transistor run raises `pfd_en` while the bench switch still holds `vctl` and releases `vctl` once the detector pairs the right edges, as it did before the PFD's start-up hold was reworked for a line that close to one period (DR38). The model's detector catches the first edge, and its PFD is raised at the release.

The step runs of the `agree` bench (own rows `step_bandwidth` and `step_model_agreement`) take the band where the transistors' search stops near 2.0 GHz (code 11 at tt, 7 at ss, and 14 at 2.08 GHz at ff, where the fit gives band 14 no lock point at 2.0 GHz) and at 4.0 GHz (codes 4, 2 and 8), each with its `icp` from the pump table. Each run is preset 3 ps short by the fit, settles for 52 cycles (48 at 4 GHz), and then a testbench switch puts a capacitor onto `ph5` (0.7, 0.5 and 1.0 fF at tt, ss and ff, about 0.7 ps) for 32 cycles (48 at 4 GHz) and takes it off for as many. f_ref/BW is the first -3 dB point of H = 1 - (1 - 1/z) S(z), where S is the normalised error step response (`titratedtaps/loopgain.py`), for each sign. The model runs the same steps by moving `ph5`'s threshold into its detector, matched to the transistors' first error jumps. The transistor steps were 0.71 to 0.78 ps at every corner, and every band's f_ref/BW lies inside 20 to 80 for both signs. The model reads the same steps 14 to 34% faster, so `step_model_agreement` stays open (`doc/failures.md`, Small-step bandwidth). The model's decay run starts about 20 ps out and takes a 0.5 ps time step with `reltol` 1e-4, where its time constant reads within 1.5% of a 0.1 ps run (`doc/failures.md`, Small-step bandwidth), and the step runs take 0.2 ps. The model's speed is the median of five runs of its decay deck, because the CPU time of so short a run varies by up to half on this machine.

The `model` bench reads the bandwidth from the model's own response to a 0.7 ps step of `ph5` into the detector, later and then earlier, after a lock from a 5 ps release, for every band at both ends of the references it serves, measured at 27% and 73% of the supply. The pump gives 4 + `icp` units of 3 µA into 120 fF, and the table centres each band's loop gain per cycle on 0.125 from the tt fit, with the pump's charge slope within 1 ps of lock. Every band edge is measured at every corner and the row is met: f_ref/32.4 to f_ref/52.1 at tt (24 band edges), f_ref/28.1 to f_ref/52.1 at ss (23) and f_ref/33.7 to f_ref/60.4 at ff (16) (`model`, CI run). The transistor loop reads 14 to 34% slower than the model on its own small steps, so ff's slowest model band (f_ref/60.4) scaled by 34% would stand at f_ref/81. That is an estimate, and no transistor run measures that band.

The search runs the pump at `icp` 15 until lock and switches to the band's table entry on the edge that raises `locked`, so the descent after each preset is about three times faster than on the long bands' own settings, while the locked bandwidth is the table's (`doc/dll_control.md`, Pump setting).

The logic bench fits the model at tt and closes the loop around `dll_control` in 23 cases: lock from reset at 2.0, 3.0 and 4.0 GHz with the flags, code, `icp` and registers checked, references below and above the range that must end in calibration failed, a stopped and restarted reference, a coherent 100 MHz-class bus and a 1.25 GHz bus with the longer watchdog count, cells sped up to the fast corner's currents and to a lock point just inside the window at code 15, a manual code with slowing cells that must lose lock, register reads and writes, and the review's cases (32 cycles between steps, a range-checked relock, lock count 100, a 100 ns dropout, no step back after a preset read as `hi`, two drift steps in a row, and the non-monotonic step from code 7 to 8), and two cases on the search's lock budget and pump setting. Its Icarus reset test counts no unknown output bit after reset, with random stretches, lockable stretches, restarts and a stopped `clk_logic`.

## How the line bench works

The `line` bench (`benches/line.py`) runs one cell between its neighbours: a driving cell fed by the reference buffer through 50 Ω, the cell under test on its own supply, and a loading cell, each tap into a phase buffer and 10 fF, with the real bias and the wire loads of `delay_line` and `dll_analog`. The cell's delay times five is the five-cell delay. It runs every code at both window edges, a staircase of `vctl` in 5% steps at codes 0, 7 and 15 with both edges measured, and the plain starved cell on the same staircase at tt with wire ×1, where it is plotted. Each point runs at 5.25 of its cell delays a period and must settle to 0.1 ps between successive edges, or it runs again and then fails. For each reference from 2.0 to 4.0 GHz the best code is the one whose lock point is nearest 50%, and its control comes from the nearest staircase's shape scaled through that code's two window-edge points.

The one-cell to five-cell mapping was checked with `make line_check CORNER=...` (corners tt, ss, ff and `tt_wire2x`, `ss_wire2x`, `ff_wire2x`), which runs the whole line with its buffers at code 0 with `vctl` at 75% and code 15 at 25%, and the one-cell deck at the same points and periods. The whole line's ph0-to-ph5 delay was within 2.9% of five cell delays on rising edges and 3.6% on falling edges at ss and ff with wire ×1 and ×2 and at tt with wire ×2 (`line_check`, transistors, second bias). At tt with wire ×1 ngspice stopped the whole-line run at code 15 with a time step too small (1.25e-24 s at 12.65 ns), so tt with wire ×1 has no figure.

## Crossings

The crossings run outside CI with `make crossings` (`benches/crossings.toml`): slow process at -40 °C with fast passives (`ss_cold`), and fast process at 125 °C and 0.665 V with slow passives (`ff_hot`).

| bench | ss_cold | ff_hot |
|---|---|---|
| `loop` | locked in both runs (32.4% and 68.5%), phase error 0.89 and 1.12 ps, duty 48.8 to 49.8% | locked in both runs (39.2% and 51.9%), phase error 0.19 ps at most, duty 47.8 to 49.4% |
| `divider` at 2.0 and 4.0 GHz | divides by 8 | divides by 8; at 2 GHz a floating `q3` moves 18 to 25 mV over the 1 ns float (DR15) |
| `tap_sampler` | pattern and sign read | pattern and sign read |
| `pump_match` | reset overlap 12.6 ps; **charge at zero error -0.86 / -1.24 ps** against ±0.4 | reset overlap 11.1 ps; **charge at zero error +0.73 / +0.67 ps** against ±0.4 |
| `pfd_release` | **first `dn` width 7.63 ps from T - D** against 5 ps: the 4 GHz releases with 15, 30 and 60 ps to spare give 12.46, 23.16 and 52.37 ps | met |
| `pump_leakage`, every gate on `vctl` | 3.1e-8 of Icp | 1.5e-4 of Icp |
| `buffers` | **`ref_p` to `ref_n` skew 1.16 ps** against 1 ps; duties 50.06% and 50.18% | skew 0.50 ps; duties 49.95% and 50.11% |
| `window` | thresholds 25.1 and 75.1%, kickback 0.12 mV | thresholds 25.1 and 75.1%, kickback 0.13 mV |

The loop, leakage, buffer and window rows come from runs of these circuits, the `pfd_release` row from scratch runs of the bench on the circuits of e269b69 (the same PFD and pump as here), and the pump, divider and sampler rows from earlier runs of those blocks, which have not changed since. The pump's offset follows temperature and misses its own row at both crossings, the reference buffer's skew misses at the slow-cold one, and so does the first `dn` pulse after a release close to one period at 4 GHz. That last figure moved by 2 ps when only the placement of the bench's time points changed (behavioural clock sources in place of pulse sources), so it is not settled numerically at that crossing. Centring that skew lowered `ph5`'s duty at ss below 47%, so it was left as it is. Both are on the open list, and the loop still locks at both crossings with at most 1.12 ps of static error.

## Running

The project needs these tools on the path: ngspice 45 with the ASAP7 BSIM-CMG library in `$PDK_ROOT/asap7` and its `vlnggen` script, OpenVAF, Verilator, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout's Python module (for the layout plot), Python 3.11 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Every other verdict, `SIGNOFF OPEN` included, leaves the design open.

```
make loop        # main job: the closed transistor loop at the typical corner
make model       # main job of the model: fit, bandwidth and peaking at the typical corner
make test        # the project's own tests (pytest)
```

Every make target installs the Python packages of `requirements.txt` first. `make search`, `make agree` and `make model` run the model's benches at one corner (`CORNER=ss`), `make logic` runs the logic bench at tt, `make flow` the logic through the stock flow, `make noise` the jitter estimate at ss, `make mismatch` the 20 mismatch seeds at tt, `make ripple CORNER=ss` the supply-ripple run, `make BENCH CORNER=ss` one block bench at one corner, `make line CORNER=ss` the line bench at wire ×1 and ×2, and `make signoff` the whole sign-off on both configurations. `make plots` redraws the two plots from the last `make signoff`. `.ci/run` installs what the project uses and runs the tests and the whole sign-off.

| configuration | holds |
|---|---|
| `signoff/titratedtaps.toml` | the locked rows of the specification (`signoff/titratedtaps.limits.toml`, never edited), and the line's own rows |
| `signoff/blocks.toml` | the block benches and their own rows |
| `benches/crossings.toml` | the crossings, outside CI |
| `benches/sweeps.toml` | the whole-line check, outside CI |

## Run time

The whole `.ci/run` on a clean clone of 121dcce with an empty `HOME`, on 8 cores, took 4612 s of wall time and 30216 s of user plus system time (29464 s and 752 s), **504 core-minutes, against the 200 that a 2-core machine allows**. It ended with exit 0, SIGNOFF OPEN on `titratedtaps` (open only on the rows in `signoff/pending`) and SIGNOFF PASS on `blocks`. The clean-clone runs of 023d35d and 774ecbf took 386 and 477 core-minutes, and the agree bench alone took 117.6, 149.2 and 150.7 core-minutes in the three runs on the same transistor decks, so one run's CPU count on this machine is good to about a quarter. The agree bench's small-step runs took most of the rise from 310 core-minutes on d0c8b1c.

| bench | core-minutes | plan |
|---|---|---|
| `agree`, three corners, fits and small steps included | 150.7 | 12 |
| `mismatch`, 20 seeds at tt | 57.6 | 15 |
| `line`, six runs | 53.0 | 36 |
| `loop`, six runs | 48.4 | 36 |
| `model`, three corners, fits included | 38.9 | 6 |
| `ripple`, every corner | 25.4 | 15 |
| `search`, three corners, fits included | 16.3 | 15 |
| `flow` | 12.3 | 8 |
| `noise`, ss | 10.2 | 5 |
| the rest: `logic`, the three faults' reruns, the block benches, the tests and the installs, by difference | about 91 | not planned |

The bench figures are the benches' own CPU counts in their logs (the line bench's as the sum of its runs). The whole run must come down by about 300 core-minutes. The agree bench's six transistor step runs take 15 to 25 core-minutes each, of which about half settles the loop before the first step, because the fit's preset misses the transistors' lock point by up to 20 ps at 2 GHz. The mismatch bench spends about 17 of its minutes on the five seeds that can't be placed. Each model bench fits the model afresh at its corner, and the fits' transistor runs have no settle to spare. The bandwidth runs need their 0.2 ps step, the line bench's decks run at the kit's 1 ps step with no settle to spare, and the flow's router takes the same CPU at any density or thread count tried (`doc/failures.md`, Run time).
