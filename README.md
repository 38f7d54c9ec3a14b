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
          │        charge_pump ──► vctl (60 fF) ──► line_bias ──► vbn, vbp
          └─► tspc_div8 ─► clk_logic ─► dll_control ◄─ window_comparator(vctl)
                                             │      ◄─ tap_sampler(ph1…ph4 at ph0)
                                             └─► code[3:0], icp[3:0], preset, pfd_en
```

`dll_control`, the behavioural model and the noise budget are not built yet. They stand on the open list, `signoff/pending`, with every specification row that is not met.

## Results

Figures come from the schematic transistors (no layout is extracted on ASAP7) through the benches named beside them. The loop figures are from the `loop` bench at 4.0 GHz, tt (0.70 V, 25 °C), in its two runs: code 1 with `icp` = 6, and code 3 with `icp` = 12.

| row | limit | measured | run |
|---|---|---|---|
| lock at typical (`lock_typical`) | locked | locked in both runs, `vctl` at 30.9% and 71.8% of `vdd` | `loop`, tt, transistors |
| static phase error | at most 4 ps | 0.54 and 0.57 ps | `loop`, tt, transistors |
| duty of `ph1` to `ph5` | 47 to 53% | 49.93 to 50.14% | `loop`, tt, transistors |
| power in lock | at most 1.5 mW | 0.42 and 0.47 mW | `loop`, tt, transistors |
| lock at ss and ff | locked | not locked: the typical codes leave `vctl` at a rail | `loop`, ss and ff, transistors |

Every other row of the specification is open, with its reason, in `signoff/pending`. The block rows of the project's own are in `signoff/blocks.toml`; their figures at every corner are printed by `make signoff`.

| block figure | tt | ss | ff | run |
|---|---|---|---|---|
| PFD reset overlap | 11.2 ps | 14.1 ps | 9.2 ps | `pump_match` |
| reset overlap times current mismatch over Icp, 25% / 75% | 0.05 / 0.02 ps | 0.07 / 0.08 ps | 0.03 / 0.00 ps | `pump_match` |
| pump charge at zero phase error over Icp, 25% / 75% | -0.27 / +0.02 ps | -0.01 / -0.34 ps | -0.06 / +0.09 ps | `pump_match` |
| pump leakage over Icp | 4.1e-7 | 1.9e-4 | 6.8e-7 | `pump_leakage` |
| up current at 0.02 V over mid window | 0.76 | 0.77 | 0.75 | `pump_match` |
| tap pattern `00x1` at 47% and 53% duty, taps 6 ps early and late | read | read | read | `tap_sampler` |
| window thresholds | 25.3 / 75.3% | 25.9 / 75.3% | 25.3 / 75.3% | `window` |

The line itself was characterised at tt with `make line_char` (`line_char`, transistors, 2 GHz input). Codes 0 to 4 have a largest-to-smallest delay gain ratio of 1.33 to 1.43 in the window, and adjacent codes overlap by 13.5 to 17.2%. The same bench shows the line too slow at ss, which is why the loop does not lock there yet.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `delay_line` and `dll_analog` are parents that the benches include.

| block | ports | function |
|---|---|---|
| `ref_buffer` | `ref ref_p ref_n ref_clk vdd vss` | complementary pair for the line and a clock for the divider |
| `delay_cell` | `in_p in_n out_p out_n tap vbn vbp c0 c1 c2 c3 vdd vss` | starved pseudo-differential stage, transmission gate, code loads, tap inverter |
| `line_bias` | `vctl vbn vbp vdd vss` | wide-swing mirror bias with an even delay gain and clamps outside the window |
| `phase_buffer` | `in out vdd vss` | two-stage buffer into the 10 fF sampling-switch load |
| `pfd` | `ref fb pfd_en up dn vdd vss` | tri-state detector, reset delay, start-up hold on `up` |
| `charge_pump` | `up dn icp0 icp1 icp2 icp3 preset vctl vdd vss` | current steering, replica and error amplifier, 7 + `icp` units of 3 µA, preset switch |
| `tspc_div8` | `clk out vdd vss` | three TSPC divide-by-2 stages |
| `window_comparator` | `vctl clk lo hi vdd vss` | clocked comparators at 25% and 75% of `vdd` behind preamplifiers |
| `tap_sampler` | `clk ph1 ph2 ph3 ph4 q1 q2 q3 q4 vdd vss` | kit flip-flops sampling `ph1` to `ph4` at `ph0` through one clock buffer |

## Running

The project needs these tools on the path: ngspice 45 with the ASAP7 BSIM-CMG library in `$PDK_ROOT/asap7`, Python 3.11 with numpy and scipy, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Every other verdict, `SIGNOFF OPEN` included, leaves the design open.

```
make loop        # main job: the closed transistor loop at the typical corner
make test        # the project's own tests (pytest)
```

`make BENCH CORNER=ss` runs one block bench at one corner, and `make signoff` runs the whole sign-off on both configurations. `.ci/run` installs what the project uses and runs the tests and the whole sign-off.

| configuration | holds |
|---|---|
| `signoff/titratedtaps.toml` | the locked rows of the specification (`signoff/titratedtaps.limits.toml`, never edited) |
| `signoff/blocks.toml` | the block benches and their own rows |

## Run time

The transistor loop at tt simulates at about 20 s per simulated nanosecond with its two runs alone on the machine, and at 25 to 27 s per nanosecond in CI, where all six runs (three corners, two runs each) share 8 cores. One run covers 90 reference cycles (22.5 ns) at a 1 ps step (`loop`, printed in each run's log). The whole CI run, tests and both sign-off configurations, took 1048 s of wall time on 8 cores, of which the `loop` bench took 615 s and the block benches 428 s.
