# Titratedtaps datasheet

Titratedtaps is a delay-locked loop that gives five sampling phases, T/5 apart, for a five-way time-interleaved ADC. It locks to a 2.0 to 4.0 GHz reference on ASAP7 FinFETs at 0.7 V. The line has five pseudo-differential current-starved cells with a transmission gate at each output. A 4-bit code picks one of sixteen delay bands and the analog control `vctl` trims within the band. A linearising bias holds the delay gain even across the 25 to 75% control window, so the loop bandwidth stays put as the operating point moves.

The IP has two top blocks. `dll_analog` is the transistor loop (SPICE) and `dll_control` is the logic (SystemVerilog) that starts the line, searches the code and reports lock. The design is pre-layout on the kit's predictive models. Every transistor figure below is from the schematic with estimated wire loads, and no layout has been extracted.

## Features

- Five phases `ph1` to `ph5` at T/5 spacing around the whole period, with `ph0` as the reference phase.
- Hybrid line: sixteen bands from the code, trimmed by `vctl` inside a 25 to 75% window.
- Pump current set for each band from a register table, to hold the loop bandwidth between f_ref/80 and f_ref/20.
- Start from the shortest delay, so the loop never locks to two periods, then a linear code search, drift tracking, and lock and loss-of-lock detection. The search stops on the first band that holds the period, so the loop can lock anywhere from just above 25% of the supply, and a drift step can follow a small change of temperature.
- Registers and a reference watchdog on the host's bus clock, so status can be read while the reference is stopped.
- Every phase drives a 10 fF sampling-switch load, with one PFD-sized and one sampler-sized input on each.

## Operating conditions

| parameter | value |
|---|---|
| supply `vdd` | 0.7 V ±5% (0.665 to 0.735 V) |
| temperature | -40 to 125 °C |
| reference `ref` | 2.0 to 4.0 GHz, 50% duty, rail to rail (characterised with 15 ps edges through 50 Ω) |
| bus clock `clk_bus` | up to 1 GHz, the clock the flow times `dll_control` at; 100 MHz typical |
| load on each phase | 10 fF, placed inside `dll_analog` |
| wire load | 0.15 fF on every local net, margins also run with every wire load doubled |
| passives | ideal, ±15% spread |

The corners are tt (0.70 V, 25 °C, nominal passives), ss (0.665 V, 125 °C, passives +15%) and ff (0.735 V, -40 °C, passives -15%).

## Ports of dll_analog

| port | dir | meaning |
|---|---|---|
| `ref` | in | reference clock |
| `c0` to `c3` | in | band code, `code[0]` to `code[3]`. `c0` to `c2` switch the band capacitors and `c3` removes the larger starving legs |
| `icp0` to `icp3` | in | pump setting, `icp[0]` to `icp[3]`. The pump gives 4 + `icp` units of 3 µA |
| `preset` | in | pulls `vctl` to the supply, which is the shortest delay |
| `pfd_en` | in | enables the PFD through its start-up hold |
| `ph0` | out | reference phase, into the PFD and the tap sampler's clock |
| `ph1` to `ph5` | out | sampling phases, T/5 apart |
| `vctl` | analog | loop control voltage on the 120 fF loop capacitor, brought out for test |
| `clk_logic` | out | reference divided by 8 |
| `lo`, `hi` | out | `vctl` below 25% or above 75% of `vdd`, decided on the rising edge of `clk_logic` |
| `q1` to `q5` | out | `ph1` to `ph5` sampled on the rising edge of `ph0` |
| `vdd`, `vss` | supply | |

## Ports of dll_control

`code`, `icp`, `preset`, `pfd_en`, `clk_logic`, `lo` and `hi` connect by name to `dll_analog`, and `q` is `{q5,q4,q3,q2,q1}`.

| port | dir | width | meaning |
|---|---|---|---|
| `clk_logic` | in | 1 | reference / 8, 250 to 500 MHz in range and up to about 690 MHz at a 5.5 GHz reference |
| `clk_bus` | in | 1 | host bus clock, up to 1 GHz, 100 MHz typical |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released through a synchroniser in each domain |
| `lo`, `hi` | in | 1 | window comparator, `vctl` below 25% or above 75% of the supply, decided on the rising edge of `clk_logic` |
| `q` | in | 5 | tap sampler as `{q5,q4,q3,q2,q1}`, sampled on `ph0` |
| `addr` | in | 4 | register address |
| `wdata` | in | 16 | write data |
| `write` | in | 1 | write strobe, one `clk_bus` cycle |
| `rdata` | out | 16 | read data of `addr`, registered on `clk_bus` |
| `code` | out | 4 | band code to the line |
| `icp` | out | 4 | pump setting, the pump table entry of the band in `code` |
| `preset` | out | 1 | presets `vctl` to the supply |
| `pfd_en` | out | 1 | enables the PFD |
| `locked` | out | 1 | lock status on `clk_logic` |

## Registers

Every register is 16 bits wide on `clk_bus`. A read has no side effect, and unused bits and address 15 read 0.

| address | register | bits (reset value) |
|---|---|---|
| 0 | control | [0] enable (1), [1] manual (0), [2] restart, write 1, reads 0 |
| 1 | manual code | [3:0] code (0) |
| 2 | status | [0] locked, [1] loss of lock (sticky, write 1 to clear), [2] calibration failed, [3] reference lost, [6:4] state |
| 3 | code | [3:0] band in use, [8:4] last `{q5,q4,q3,q2,q1}` |
| 4 to 11 | pump table | [3:0] `icp` of band 2k, [7:4] `icp` of band 2k+1, k = address - 4 |
| 12 | lock count | [7:0] readings of the good pattern before lock (8) |
| 13 | watchdog count | [7:0] bus cycles without a reply before the reference is lost (16), 0 turns the watchdog off |
| 14 | reference range | [7:0] least and [15:8] largest count of `clk_logic` cycles in 256 `clk_bus` cycles, divided by 16 (0, 0), 0 turns that side off |

The sequence, the lock rules and the clock crossings are described with the RTL in the `dll_control` notes.

## Electrical characteristics

The figures are at a 4.0 GHz reference unless the row says otherwise, and come from the clean-clone CI run recorded in the README. A figure in bold misses its limit, and its row stays open. The rows marked "own row" hold the project's own limits rather than the specification's.

| parameter | limit | measured | run |
|---|---|---|---|
| lock from a preset phase error | locked | locked in both runs at every corner (tt at 36.8% on code 4 and 70.4% on code 9) | `loop`, every corner, transistors |
| control on the code nearest mid-window, every reference 2.0 to 4.0 GHz | 25 to 75% | 41.9 to 58.1%, and 42.1 to 57.2% with wire ×2 | `line`, every corner, transistors |
| delay overlap of adjacent codes | at least 10% | 23.8% (ss), and 29.1% (ss) with wire ×2 | `line`, every corner, transistors |
| delay-gain evenness in the window, rising edges (own row) | at most 1.5 | 1.34 (tt), 1.50 (ss, 1.497), 1.40 (ff) | `line`, every corner, transistors |
| static phase error, reference to last tap | at most 4 ps | 0.08 to 0.67 ps | `loop`, every corner, transistors |
| adjacent spacing error, worst of 20 mismatch seeds | at most 6 ps | **6.11 ps** over the 15 seeds that place at both T ± 1.6 ps, failing. Five of the 20 seeds (2, 3, 8, 11 and 17) could not be placed at 4 GHz, open | `mismatch`, tt, transistors |
| adjacent spacing error without mismatch (own row) | at most 1.0 ps | 0.56 ps (tt), 0.95 ps (ss), 0.89 ps (ff) | `loop`, every corner, transistors |
| duty of `ph1` to `ph5` | 47 to 53% | 48.48 to 50.78% | `loop`, every corner, transistors |
| duty of `ph0` to `ph5` without mismatch (own row) | 48 to 52% | 48.48 to 50.78% | `loop`, every corner, transistors |
| loop bandwidth, every band at both window edges, late and early steps | f_ref/80 to f_ref/20 | f_ref/32.4 to f_ref/52.1 (tt), f_ref/28.1 to f_ref/52.1 (ss), f_ref/33.7 to f_ref/60.4 (ff) | `model`, every corner, model |
| PFD and pump charge slope within 1 ps of lock, up / dn, over the nominal Icp at `icp` 9 | | 1.42 / 1.46 (tt), 1.35 / 1.34 (ss), 1.60 / 1.86 (ff) | `model`'s fit, transistors |
| loop bandwidth on transistors, 0.7 ps steps of `ph5` both ways, where the search stops near 2.0 GHz and at 4.0 GHz (own row) | f_ref/80 to f_ref/20 | f_ref/43.0 to f_ref/44.6 (tt), f_ref/33.1 to f_ref/58.9 (ss), f_ref/42.4 to f_ref/49.1 (ff) | `agree`, every corner, transistors |
| jitter peaking (stretch) | at most 0.5 dB | 0 dB | `model`, every corner, model |
| lock from reset, code search included | at most 1000 cycles | 293 to 480 (tt), 221 to 392 (ss), 428 to 616 (ff), 11 references 0.2 GHz apart | `search`, every corner, model with `dll_control` |
| added random jitter of the last tap, 1 MHz to f_ref/2 | at most 2 ps rms | **2.67 ps** at ss, an estimate, open | `noise`, ss, `.noise` and charge kicks |
| power in lock | at most 1.5 mW | 0.50 and 0.57 mW | `loop`, tt, transistors |
| peak-to-peak jitter under 20 mV peak of ripple at f_ref/8 (stretch) | at most 10 ps | **17.0 ps** (tt), **20.2 ps** (ss), **18.2 ps** (ff) | `ripple`, every corner, transistors |
| model against transistors, phase-step decay | at most 20% | 12.7% (tt), 17.5% (ss), 16.0% (ff) | `agree`, every corner, model and transistors |
| model against transistors, f_ref/BW on the same small steps (own row) | at most 20% | 14.4% (tt), **27.0%** (ss), **34.1%** (ff), the model faster, open after three recorded attempts | `agree`, every corner, model and transistors |
| logic bench failures | 0 | 0 of 23 cases | `logic`, tt, model with `dll_control` |
| unknown outputs after reset | 0 | 0 | `logic`, Icarus reset test of the RTL |
| `dll_control` routing violations | 0 | 0 | `flow`, stock ORFS flow |
| `dll_control` slack at the slow and fast corners, 5% derate | at least 0 ps | 55.8 ps (slow), 19.1 ps (fast) | `flow`, OpenROAD reports |
| `dll_control` area | | 385 µm² of cells at 35% utilisation | `flow`, ASAP7 RVT |
| `dll_control` power | | 0.91 mW (slow), 1.45 mW (fast), vectorless at OpenSTA's default activity with `clk_logic` at 500 MHz and the bus clock at its fastest, apart from the analog power | `flow`, as the bench prints it from the final report_power |

## Changes from the original 0.18 µm line

The line is ported from "Design of a wideband hybrid delay line for use in a delay-locked loop" (in Persian, sections 2 to 5). The original is a 0.18 µm CMOS line at 1.8 V. Its cell is a modified pseudo-differential current-starved stage whose delay is set by a digital signal and an analog voltage together. Each row below gives one change and why it was made.

| item | original line | this IP | why |
|---|---|---|---|
| cell | pseudo-differential starved stage with no tail source, its output buffer replaced by a transmission gate. The differential structure is said to need no cross-coupled pair (section 4) | one starved 8:6-fin inverter per half into a 5+5-fin transmission gate, with weak 1-fin starved cross-coupling between the halves, band capacitors on each output and an equal-load tap inverter. Every gate is 20 nm | the two halves carry alternate taps, so the cross-coupling keeps them complementary and holds the duty. The cell is heavily starved, so its own capacitance outweighs its wire (doubling every wire load slows code 0 at the supply by 19 to 25%) |
| bias | three regions: below threshold a device whose body follows the control raises its current through the body effect, a small device takes the middle region and the transmission gate the top one, into a wide-swing mirror regulated by inverter amplifiers (section 4-1) | resistor ladder, a floor leg and two degenerated differential pairs that compare `vctl` with ladder taps, the low one through a rectifier, into a stacked diode mirror to `vbn` and `vbp` | a FinFET body barely moves threshold. Breakpoints set by thresholds moved by about 150 mV from -40 to 125 °C, while ladder taps are fixed fractions of `vdd` |
| code | one bit, HF, which adds current through an extra NMOS and PMOS in the cell and switches the line to half the input frequency (sections 4-1 and 4-2) | four bits. `c0` to `c2` switch band capacitors of 0.6, 1.15 and 2.25 fF at their ground side, and `c3` removes the 5-fin starving legs, which doubles the delay | the low range that body bias covered falls to the code. Binary current legs can't give near-geometric bands, and the bands must overlap by 10% at every corner |
| control | from ground to the 1.8 V supply, near-linear with no dead region (sections 4-1 and 6) | held by the code search inside 25 to 75% of `vdd`. Below the window the floor holds the current (delay at 0 V within 2.3% of that at 25%), and above it the gain is at most 0.69 of its in-window maximum | the loop locks only inside the window, so the gain is held even there. A clamped gain outside keeps the sampled loop stable while `vctl` runs to a rail during the search |
| transmission gate bias | two parallel devices beside the gate, their gates at a fixed 1 V, pass the signal while the control is below threshold (section 4) | the fixed pair takes its gates at the rails and sets the shortest delay, and a 2-fin pair on `vbn` and `vbp` adds the controlled part | a 1 V bias is above a 0.7 V supply, and the rails need no bias generator |
| fin ratio | PMOS W/L 2.5 times the NMOS W/L in every circuit, for equal rising and falling delays (section 4-1) | 8:6 fins in the cell inverter, 5+5 in the transmission gate and 2:2 in the tap inverter, with a 1:1 inverter blending each tap from the other half. Starving legs of equal fin count on both sides set the pull-up and pull-down currents | the planar 0.18 µm ratio does not carry over to ASAP7 fins, and the starving legs rather than the inverter set the edges. A slow input holds the pull-up late by 2 to 5 ps, so the two halves' offset alternates from cell to cell; the tap blend and a second coupling stack at codes 0 to 7 take the spacing without mismatch to 0.57 to 1.14 ps (`loop`, every corner) |
| supply | 1.8 V, 0.18 µm CMOS (abstract, section 5) | 0.7 V ±5% on ASAP7 FinFETs, -40 to 125 °C | the receiver's process. At 0.665 V a pump source at a window edge has about 166 mV, so up and down currents are matched by a replica pump and an error amplifier |
| range | 80 to 920 MHz, with HF set from 500 MHz (section 5, table 1) | 2.0 to 4.0 GHz at every corner, wire ×1 and ×2, from sixteen bands and no divide mode | the ADC's sampling clock. The original itself notes that the divide mode doubles the line, with more power and worse jitter (section 4-2) |
| loop | the charge pump's control voltage drives the bias, and output buffers keep the PFD's load off the line (sections 4-1 and 4-2). No loop bandwidth is reported | first-order loop: tri-state PFD with a start-up hold, current-steering pump of 4 + `icp` units into 120 fF, `icp` for each band from the pump table, and equal loads on all six phases | the bandwidth follows the delay gain, which is about five times higher in the long bands than in band 0, so the pump current is set per band |
| logic | HF with two dividers, two selectors and five 2-to-1 multiplexers that restore the phase order at half frequency (section 4-2). No start-up or lock logic is described | `dll_control`: start from the shortest delay, linear code search with a preset and release at every step up, drift tracking, lock and loss-of-lock detection, watchdogs and registers, clocked from a TSPC divide-by-8 | sixteen bands need a search. Approaching one period from below keeps the loop off two periods, and the line loses its edges at 4 GHz beyond about 1.1 T (ff) to 1.2 T (tt) |

The original's reported figures are set against ours below. Its jitter is simulated with supply noise of 0.1 V in all on 1.8 V, as tones related to the clock frequency (section 5, equation 21), so it compares with our ripple row rather than with the random jitter estimate. Its power is the line's alone. Section 5's text gives 2.93 ps and 3.56 mW at 920 MHz, and we quote table 1, which the abstract repeats.

| figure | original line (table 1) | this IP | run |
|---|---|---|---|
| reference range | 80 to 920 MHz | 2.0 to 4.0 GHz | `line`, every corner, transistors |
| rms jitter | 3.7 ps at 920 MHz, with supply noise | 2.67 ps random at 4 GHz at ss (estimate, no supply noise) | `noise` (ss, estimate) |
| power | 3.9 mW at 920 MHz, line alone | 0.229 mW for the seven cells and the bias at the 4 GHz lock point, 0.50 and 0.57 mW for the whole loop | `line` and `loop`, tt, transistors |

## Plots

![Tuning curves](tuning_curves.png)

Five-cell delay against `vctl` at tt, ss and ff with wire ×1 (`line`, transistors, CI run).

![Lock transient](lock_transient.png)

Phase error and `vctl` in both loop runs at every corner (`loop`, transistors, CI run).

![Phase noise](phase_noise.png)

Phase noise of the last tap by source at 4 GHz at ss (`noise`, an estimate from `.noise` and charge kicks, CI run).

![Routed dll_control](layout.png)

The routed `dll_control` (`flow`, stock ORFS flow for ASAP7, metal layers).
