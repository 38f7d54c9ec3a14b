# dll_control

`dll_control` is the loop's logic. A sequencer on `clk_logic` (the reference divided by 8) starts the line from its shortest delay, searches the band code upwards, tracks drift and detects lock. A register block and a reference watchdog run on `clk_bus`, the host's bus clock, so the host can still read status when the reference stops. The RTL is in `logic/dll_control/`, with the top in `dll_control.sv` and one submodule a file:

- `dll_sequencer` holds the states, the search, drift tracking, lock detection and the lock watchdog.
- `dll_registers` holds the host registers, the reference watchdog and the reference frequency meter.
- `dll_handshake` is the `clk_logic` end of the crossing and divides `clk_logic` by 16 for the meter.
- `dll_sync` and `dll_reset_sync` are the two-flop synchronisers.
- `dll_control_pkg` holds the reset values and the state encodings.

Every output is a flop on its own clock. `code`, `icp`, `preset`, `pfd_en` and `locked` change only on the rising edge of `clk_logic` (or asynchronously at a reset), and `icp` is registered together with the code and the lock state it belongs to.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk_logic` | in | 1 | reference / 8, 250 to 500 MHz in range and up to about 690 MHz at a 5.5 GHz reference |
| `clk_bus` | in | 1 | host bus clock, 100 MHz typical, above 1 GHz with a longer watchdog count |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released through a synchroniser in each domain |
| `lo`, `hi` | in | 1 | window comparator, `vctl` below 25% or above 75% of the supply, decided on the rising edge of `clk_logic` |
| `q` | in | 5 | tap sampler as `{q5,q4,q3,q2,q1}`, sampled on `ph0` |
| `addr` | in | 4 | register address |
| `wdata` | in | 16 | write data |
| `write` | in | 1 | write strobe, one `clk_bus` cycle |
| `rdata` | out | 16 | read data of `addr`, registered on `clk_bus` |
| `code` | out | 4 | band code to the line |
| `icp` | out | 4 | pump setting, 15 until lock and then the pump table entry of the band in `code` |
| `preset` | out | 1 | presets `vctl` to the supply |
| `pfd_en` | out | 1 | enables the PFD |
| `locked` | out | 1 | lock status on `clk_logic` |

## States

| state | status[6:4] | `preset` | `pfd_en` | `locked` |
|---|---|---|---|---|
| preset | 0 | 1 | 0 | 0 |
| settle | 1 | 0 | 1 | 0 |
| search | 2 | 0 | 1 | 0 |
| locking | 3 | 0 | 1 | 0 |
| locked | 4 | 0 | 1 | 1 |
| failed | 5 | as it was | as it was | 0 |

Preset holds `vctl` at the supply with the PFD off. Settle is the wait after a release or a step down, before the first decision. Search decides once a logic cycle, and locking is search while the good pattern is being counted.

## Start-up and release

Reset, a restart and every internal restart set code 0 and raise `preset` with `pfd_en` low. At a start the preset lasts at least 4 logic cycles, so that `vctl` reaches the supply, and then ends on the first edge at which the comparator reads `hi`. On that edge `preset` falls and `pfd_en` rises together. The PFD's own start-up hold does the rest, so the logic only releases it. The first release comes at the earliest on the sixth edge of `clk_logic` after `rst_n` rises (44 to 48 reference cycles), 2 of those edges being in the reset synchroniser.

The start after a reference loss has no such minimum. The loss has held `preset` high since it was declared, so this preset ends on the first edge at which `hi` is read, at the earliest the first edge after the hold is released (see Return from a reference loss).

A preset that has not read `hi` by its 16th edge restarts the sequence. At a start the preset also waits for a reference measurement when the range check is on (see Reference range check), and the lock watchdog does not count during that wait.

## Search

The search steps the code up from 0. Every step up repeats the release: on the step's edge the code changes, `pfd_en` falls and `preset` rises. The preset then ends on the first edge from the second after the step at which `hi` is read, and the PFD is released on that edge. A step down keeps `pfd_en` high and needs no preset, because the shorter band leaves the line short.

The first decision comes on the second edge after a release and on the fourth edge after a step down. Because the comparator's flop on the falling edge hands over a sample taken on the rising edge before, the decision on the fourth edge after a step up reads `vctl` one logic cycle after the release when `hi` was read at the earliest. Steps are then exactly 32 reference cycles apart, provided `vctl` has fallen below the window by the comparator's sample one logic cycle after the release. A slower preset or a slower descent moves the decision by whole logic cycles.

The comparator reads the preset itself, so after a release `hi` is ignored until the comparator has read the window or `lo` once. The first such reading is used for the decision on that edge. Each later decision reads the synchronised `q` and the comparator:

| condition | action |
|---|---|
| `lo` with the line short (`q5` = 1, or `q3` to `q5` all low, far too short) | step up, calibration failed at code 15 |
| `lo` with the line long (`q5` = 0 with `q3` or `q4` = 1) | hold, and restart on the 4th such reading in a row |
| `hi` | step down, calibration failed at code 0 |
| window and `00x1` | count towards lock |
| window and `01x1` | restart on the 2nd such reading in a row |
| window and any other pattern | hold |

A `hi` that has been ignored on 8 readings after a release also restarts the sequence. A step needs only one reading because `lo`, `hi` and `q5` are single bits. An all-low pattern can only come from a line shorter than T/2, or from one near T/2 mixing with the `q5`-only pattern, and both of those step up.

When `vctl` is still passing through the window at the reading one cycle after a release, that reading goes to lock detection, and the step comes on the first edge that reads `lo`. A band whose lock point sits just below 25% reads the window for longest. With a crude line model this cost one logic cycle on the last bands before the landing band, and three on one band at 3.0 GHz.

## Lock detection

Lock is judged on `q1`, `q2` and `q4`, and `q3` is only reported.

- Lock is declared on the edge of the Nth reading in a row of `00x1` with `vctl` in the window, where N is the lock count (register 12, 8 at reset). A lock count of 0 acts as 1.
- Any other reading clears the count.

While locked, the search rules go on tracking drift. The line short with `lo` steps up with a preset and release, and `hi` steps down. A drift step clears `locked` until the lock count passes again and starts the lock watchdog afresh, and it sets no sticky bit. Loss of lock sets the sticky bit, clears `locked` and restarts the sequence. It is declared on:

- the 4th wrong pattern (not `00x1`) in a row,
- the 2nd `01x1` in a row with `vctl` in the window,
- the 4th reading in a row of a long line with `lo`,
- the 8th reading in a row with `vctl` outside the window. Any allowed step leaves the locked state at once, so this count only runs out when no step is left or allowed (manual mode, or code 15 with `lo`, or code 0 with `hi`).

A restart or a failure after a lock, before the next start, is also a loss of lock, so one during the re-lock after a drift step sets the sticky bit.

## Pump setting

The search runs the pump at its largest setting. `icp` is 15 from reset through every preset, release, step and lock count, and it takes the pump table's entry for the band on the edge that raises `locked`. Every edge that clears `locked` returns it to 15, so a drift step, a loss of lock, a restart, a reference loss and calibration failed all run at 15. The locked loop keeps the bandwidth that the table sets, while each descent from the preset runs on 19 pump units instead of the table's 5 to 19.

The descent sets the length of a step. The preset at a step up takes 16 reference cycles at least, so a 32-cycle step needs `vctl` below the window within 8 cycles of the release. On the long bands the table's settings of 2 to 4 took up to 66 cycles for that at 2.0 GHz, and 19 units take about a third as long. With the typical fit and the cells at the fast corner's speed, bands 0 to 11 descend in 3 to 6 cycles and bands 12, 13 and 14 in 8, 10 and 22, so those three steps take 40 to 48 cycles. Band 14 falls short of the period by only 3% at 25% of the supply, and its descent slows as it nears the window edge. Lock on band 15 then comes about 640 reference cycles after reset, against 744 with the table's settings and 672 in the lock budget.

The loop gain per cycle at 19 units, G = Icp·Kdl/C with the measured charge slope, is at most 0.48 at tt, 0.63 at ss and 0.40 at ff (band 15 over the whole window). The table's settings give 0.04 to 0.16 at tt. Every band therefore stays below the first-order limit of 1 for ringing. With the input dummy's root the poles turn complex above G = 0.48, but their magnitude is then at most 0.36 a cycle, so the ringing has died out well within the lock count.

## Lock watchdog and calibration failed

The lock watchdog counts logic cycles from the sequencer's start. A start is a reset, the end of a reference loss, a restart from the host, a loss of lock, a drift step or the watchdog's own retry. The restarts that the search makes itself (preset without `hi`, `hi` after a release, a long line with `lo`, `01x1` in the window) keep the count running, so a loop that keeps heading for the wrong period still ends in calibration failed. If lock has not been declared by edge 125 + max(0, N - 8), with N the lock count, the sequencer restarts once and then, at the next time-out, sets calibration failed. A lock clears the used retry. A longer lock count therefore never fails a reachable reference.

Calibration failed is set by the watchdog, by the search at code 15 or 0 as above, or by the range check. The last code is held, `preset` and `pfd_en` stay as they were and lock is never declared. It is cleared only by a reset, a restart write, `enable` low or a change of the manual bit. A reference loss does not clear it. The sequencer returns to the failed state with its held code when the reference comes back, with `preset` high and `pfd_en` low as the loss left them.

## Manual mode

With the manual bit set, the sequencer starts like any other start from code 0 with a preset and release. It then steps one band at a time towards the manual code at each decision, each step up with its own preset and release. No step is made from the comparator, and the search's failures at code 15 and 0 do not apply. The restarts of the search, lock detection, the loss-of-lock rules and the lock watchdog all apply. A change of the manual code moves the code the same way, one band a decision. Setting or clearing the manual bit starts the sequence again.

## Registers

Every register is 16 bits wide on `clk_bus`. A read has no side effect, and unused bits and address 15 read 0. Writes are accepted from the third bus edge after `rst_n` rises, since the bus reset synchroniser holds the registers until then.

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

The pump table resets to the values in `PUMP_RESET`, one `icp` a band. They come from the typical fit by `titratedtaps/pump_table.py`, which picks for each band the `icp` that centres its loop gain per cycle on 0.125 over the references it serves. The pump gives 4 + `icp` units, so the long bands, whose delay gain is about five times band 0's, sit at 1 to 4 and bands 0 to 5 at 15. The table is used only while locked (see Pump setting).

Status, code and the last `q` are snapshots taken on `clk_logic`, so a read can lag the sequencer by up to two handshake round trips. A restart write is kept pending until the next request carries it, so two restart writes within one round trip give one restart (or two) and never cancel. The sticky bit is cleared by reset and set only by a loss of lock after a lock. A reference that starts after the bus at power-up therefore sets reference lost but not the sticky bit.

While the reference is lost the status reads:

- bit 0 (locked) as 0,
- bit 1 set if the loop had locked since its last start, drift steps included, and a write of 1 does not clear it until the reference returns,
- bit 2 as calibration failed was, since the loss does not clear it,
- bit 3 as 1,
- state as 0, the preset state in which the sequencer is held.

Register 3 keeps the last snapshot taken before the loss.

## Reference range check

The meter counts rising edges of `clk_logic / 16` over 256 bus cycles, which is the register's unit. With either limit set, a count outside the range sets calibration failed from any state but failed (from locked it also sets loss of lock). A start with the range check on waits in preset until a count is available. A reference loss clears the meter, and the logic side's copy of its result is held cleared with the sequencer, so after the reference returns the sequencer waits in preset for a count taken wholly with the reference back. A reference that returns in range therefore locks again.

The divided clock holds each level for 8 logic cycles, and the meter needs every level to span at least one bus cycle plus the synchroniser's setup. The bound we rely on is a bus clock faster than `clk_logic / 8`. A 100 MHz bus then serves up to 800 MHz on `clk_logic`, which covers the 690 MHz of a 5.5 GHz reference. The count saturates at 255.

## Clock crossings

The window comparator decides on the rising edge of `clk_logic` and holds its result through the low phase. `lo` and `hi` therefore pass one flop on the falling edge of `clk_logic`, and the path from that flop into the sequencer has half a cycle (1 ns at a 4 GHz reference, 725 ps at 5.5 GHz). `q1` to `q5` come from the tap sampler on `ph0` and each passes its own two-flop synchroniser.

One request and acknowledge handshake carries the configuration one way, the status the other way, and serves as the reference watchdog.

- `clk_bus` loads a hold register with the configuration (enable, manual, manual code, restart toggle, pump table, lock count and the range result) and flips `request`, but only when the last request has been answered. The hold register is therefore stable while `clk_logic` samples it.
- `clk_logic` synchronises `request`. When it differs from `acknowledge`, it copies the hold register, takes a status snapshot (locked, locked since the last start, loss of lock since the last snapshot, failed, state, code, `q`) and sets `acknowledge` equal to it.
- `clk_bus` synchronises `acknowledge`. When it equals `request`, it copies the snapshot, which cannot change until the next request arrives, and flips `request` again.
- A restart flips the hold's toggle, and `clk_logic` restarts when the copied toggle changes. Loss of lock events are held in `clk_logic` until a snapshot carries them, so none is lost.

No multi-bit value crosses through plain synchronisers. The only bits that do are `request`, `acknowledge`, the divided clock for the meter and the reset releases.

If no reply arrives within the watchdog count, `clk_bus` sets reference lost. Reference lost asserts the sequencer's reset asynchronously, which clears `locked`, sets code 0, raises `preset` and drops `pfd_en` even though `clk_logic` has stopped. Its release passes a two-flop synchroniser on `clk_logic`. The handshake, the input flops, the divider, calibration failed with its held code, and the manual mode stay on the plain reset, outside that hold. Otherwise no reply could ever return. When `clk_logic` runs again, the outstanding request is answered, reference lost clears and the sequencer starts again from preset (see Return from a reference loss).

A round trip takes up to 3 logic cycles and 3 bus cycles, so the count N must satisfy N·T_bus > 3·T_logic + 3·T_bus. At a 2.0 GHz reference (4 ns) the reset count of 16 serves a bus up to about 1 GHz. A 1.25 GHz bus needs at least 19, and 64 leaves room. A reset returns the count to 16, so a faster bus reads reference lost after every reset until register 13 is written.

A dropout shorter than the watchdog count is not seen as a reference loss. When `clk_logic` runs again, the first readings combine a fresh comparator sample with `q` synchronised before the stop, and the sequencer steps, restarts or holds by the rules above.

## Return from a reference loss

When `clk_logic` runs again, these edges pass before the release:

| step | edges |
|---|---|
| `request` through its synchroniser | up to 2 on `clk_logic` |
| request answered, `acknowledge` flipped | 1 on `clk_logic` |
| `acknowledge` through its synchroniser | 2 on `clk_bus` |
| reply taken, reference lost cleared | 1 on `clk_bus` |
| hold released through its synchroniser | 2 on `clk_logic` |
| release, when `hi` is read | 1 or more on `clk_logic` |

Every one of these is a synchroniser or the flop that acts on its output, and we keep them all. `request` and `acknowledge` change at any time relative to the other clock. Reference lost drives an asynchronous reset, so it must be a flop, and it clears only on a reply that has passed both stages. The hold is released through two flops like every other reset. In the `logic` bench at tt (run `stop_4g0`, 4.0 GHz reference, 1 GHz bus) the reference returns at 160.0 ns, the comparator first reads `hi` at 161.14 ns, and the release comes on the 6th logic edge, at 171.145 ns or 44.6 reference cycles after the return. The loop locks again at 245.145 ns.

The sequencer tells a start after a loss from any other start by a second copy of the hold's synchroniser, which it samples as data, so that the hold itself stays a pure reset net in the RTL. A hold seen on the first edge after a plain reset is not counted, because the synchronisers of one reset can release an edge apart.

A loss can end soon after it is declared, or even before, when `clk_logic` comes back while the bus is still counting. `vctl` may then have been preset for only a few logic cycles, and it need not have reached the supply. The release is still safe. It uses a comparator decision taken on the edge that frees the hold or later, and that edge comes more than a logic cycle after reference lost clears, so after the hold raised `preset`. `hi` means `vctl` above 75% of the supply, where the code-0 line is well short of the period at every reference from 2.0 to 4.0 GHz (102 ps at 75% against 250 ps at 4.0 GHz in the typical fit). The search therefore starts from the short side, as after a full preset, and only the descent to the window is shorter.

## Timing summary

Every count decides on its own last edge, counted from the edge that starts it.

| count | value | decision |
|---|---|---|
| preset at a start | 4 or more | release on the first edge from the 4th at which `hi` is read |
| preset after a reference loss | 1 or more | release on the first edge at which `hi` is read |
| preset at a step up | 2 or more | release on the first edge from the 2nd at which `hi` is read |
| preset without `hi` | 16 | restart |
| release to first decision | 2 | 4th edge after a step up when `hi` was read at the earliest |
| step down to first decision | 4 | |
| `hi` ignored after a release | 8 readings | restart |
| long line with `lo` | 4 readings | restart, loss of lock when locked |
| `01x1` in the window | 2 readings | restart, loss of lock when locked |
| wrong pattern while locked | 4 readings | loss of lock |
| outside the window while locked | 8 readings | loss of lock |
| lock count | register 12 (8) | lock |
| lock watchdog | 125 + max(0, lock count - 8) | retry, then calibration failed |

## Cosim

`logic/cosim/dll_control_cosim.v` wraps `dll_control` in one input vector and one output vector for `d_cosim`, with a 1 ps timescale.

| vector bits | signal |
|---|---|
| `in[0]` | `clk_logic` |
| `in[1]` | `clk_bus` |
| `in[2]` | `rst_n` |
| `in[3]` | `lo` |
| `in[4]` | `hi` |
| `in[9:5]` | `q`, `{q5,q4,q3,q2,q1}` |
| `in[13:10]` | `addr` |
| `in[29:14]` | `wdata` |
| `in[30]` | `write` |
| `out[3:0]` | `code` |
| `out[7:4]` | `icp` |
| `out[8]` | `preset` |
| `out[9]` | `pfd_en` |
| `out[10]` | `locked` |
| `out[26:11]` | `rdata` |

The library is built with ngspice's own `vlnggen` script, with the wrapper as the first `.v` file so that the library is named `dll_control_cosim.so`. The RTL has no timescale and no delays of its own, so Verilator is given a default and needs no `--timing`:

```
ngspice -- /usr/local/share/ngspice/scripts/vlnggen --timescale 1ps/1ps \
  --top-module dll_control_cosim logic/dll_control/dll_control_pkg.sv \
  logic/cosim/dll_control_cosim.v logic/dll_control/dll_reset_sync.sv \
  logic/dll_control/dll_sync.sv logic/dll_control/dll_registers.sv \
  logic/dll_control/dll_handshake.sv logic/dll_control/dll_sequencer.sv \
  logic/dll_control/dll_control.sv
```

In the instance the vector bits are listed MSB first, and the `.model` line sets `delay=5p`. ngspice returns 0 when Verilator fails, so a bench must check that the library exists.

## Verification

| check | condition | result |
|---|---|---|
| `verilator --lint-only -Wall` on `dll_control` | Verilator 5.046, nothing waived | clean |
| the same on `dll_control_cosim` as top | `--timescale 1ps/1ps` | clean |
| `yosys` `read_slang`, `synth -top dll_control`, `check`, a select for latch cells | Yosys 0.69 | 0 problems, no latches, 1653 cells (450 flops), with the copy of the hold's synchroniser merged into it |
| drivers of the outputs after synthesis | `select` on the input cone of each output port | `code`, `icp`, `preset`, `pfd_en`, `locked` and `rdata` driven by flops only |
| `tests/cases/logic_restart.sv`, run by `tests/test_logic_bench.py` | Icarus 13, 4.0 GHz reference, 1 GHz bus, `hi` following `preset` | release on the 4th edge after the hold for a reset and a restart, on the 1st after a reference loss, on the 1st that reads `hi` when `hi` comes late, and on the 1st after a loss declared with `clk_logic` back. The same with the sequencer's hold forced to leave reset an edge after the plain reset |
| `logic/tests/reset_test.sv` | Icarus 13, 400 MHz `clk_logic`, 4000 cycles of a 100 MHz bus and 12000 of a 1.25 GHz bus | `unknown_outputs = 0` |
| `vlnggen` build and start-up through `d_cosim`, a deck not kept in the project | 400 MHz and 100 MHz from pulse sources through `adc_bridge`, 5 ps step, `q` = 11000, `lo` low, `hi` fed from `preset`, status read | `preset` falls and `pfd_en` rises on the same edge 13.5 ns after `rst_n`, `locked` 9 logic cycles later, status reads 0x0041 |
| directed Icarus testbench with a crude line, pump and comparator model, not kept in the project | 27 cases, listed below | all passed |

The reset test prints one line, `unknown_outputs = N`. It counts every unknown bit of every output at every edge of both clocks after the release, with `addr` walking 0 to 15. Stretches of pseudo-random `lo`, `hi` and `q` alternate with stretches in which `hi` follows `preset`, `lo` is low and `q` reads `00x1`, so every state is reached, lock is declared and lost. Each pass turns the range check on, writes a restart every eighth of the pass and stops `clk_logic` once for 64 bus cycles, which the watchdog declares a reference loss. Its clocks start only after `rst_n` is asserted, because a flop clocked while its reset is still unknown takes its clocked branch and would hide a missing reset value. Removing the reset value of `icp` makes it report 20 unknown bits.

The directed testbench models the line as geometric bands (step 1.06, window ratio 1.3, code 0 at 200 ps at the supply), the pump as a loop gain of 0.15 a reference cycle against the mid-window delay gain, the preset as an exponential towards the supply, the comparator as a decision held from the rising edge, and the sampler from the line delay. It checks at every edge that `code` and `icp` change only on a rising edge of `clk_logic` with `icp` from the table, and that `lo` and `hi` are taken on the falling edge. It also checks that every step up lowers `pfd_en` and raises `preset` on the step's edge, that every preset ends on `hi` after its least count and releases the PFD on the same edge, and that step downs keep `pfd_en` high. The first decision must come exactly on its due edge, and later only while an ignored `hi` is being read. That testbench predates the search setting of `icp`, so its check held `icp` to the table in every state. It also predates the start after a reference loss without the 4-cycle minimum, and it was not run again for it. The `search_gear` case of the `logic` bench checks the search setting.

| case | condition | result |
|---|---|---|
| lock from reset | 2.0, 3.0 and 4.0 GHz | locked on codes 9, 3 and 0, 420, 246 and 120 reference cycles after `rst_n`, first release 44 to 48 cycles after it. Steps 32 apart, except 40 and 56 where the window was read while `vctl` fell through it (the last two at 2.0 GHz, both at 3.0 GHz) |
| slow preset | 4.0 GHz, preset time constant 2.5 ns | `hi` read one edge late, release on the 3rd edge after the step, no step back down, locked on code 2 |
| lock point at code 15 | 2.0 GHz, band 15 locking at 27% | locked on code 15 after 612 cycles, 12 steps 32 apart and 2 at 40 |
| below range | 1.2 GHz | calibration failed at code 15, kept and its code restored through a 3 µs reference stop, cleared by a restart |
| above range | 5.5 GHz, line longer than T at the supply | restarts, then calibration failed, never locked |
| long line with `lo` | forced | no restart after 3 readings, restart on the 4th |
| `01x1` in the window | forced | one reading holds, two restart, two while locked are a loss of lock with the sticky bit |
| `hi` after a release | forced | 7 ignored readings hold, restart on the 8th edge after the release |
| preset without `hi` | forced | 7 time-outs, the retry at 125, 7 more, calibration failed on edge 250 |
| lock count | forced window and `00x1` | lock on readings 8, 3 and 1 for counts 8, 3 and 0 |
| wrong pattern while locked | forced | 3 hold, loss of lock on the 4th, sticky set and cleared by writing 1 |
| outside the window while locked | code 0 with `hi`, code 15 with `lo` | 7 hold, loss of lock on the 8th |
| lock count 100 | 2.0 GHz | locked 1144 cycles after the restart, with no retry |
| lock watchdog | a pattern that neither locks nor steps | retry on edge 125, calibration failed on edge 250, on 274 with lock count 20 |
| retry cleared by lock | time-out, lock, loss, time-out | the second time-out retries |
| drift | 2.0 GHz, line delays ramped 14% down, then 52% up | two steps up with preset, then three down without, `locked` cleared and declared again at each, no restart, no sticky bit |
| step down timing | forced `hi` while locked | step downs 32 reference cycles apart |
| reference loss | 3.2 GHz, 3 µs stop | pins and status as above while lost, relock 240 cycles after the return |
| reference loss with range check | the same, range 50 to 80 | waits for a fresh count (256 bus cycles, 8205 reference cycles), relock 8520 cycles after the return |
| late reference | reference starting 2 µs after reset | reference lost read, no sticky bit, lock |
| 100 ns dropout | 3.2 GHz | one drift step up, relock, no reference loss and no sticky bit |
| manual mode | manual code 11 at 2.0 GHz, then 10 | start from code 0, 11 single steps 32 apart, lock on 11, one step down without preset |
| two restart writes | one bus cycle apart | two restarts, none lost |
| fast bus | 1.25 GHz bus, watchdog count 64 | no reference loss in 20000 bus cycles, lock |

The self-checking bench that closes the loop around the fitted model is the `logic` bench, reported with it.
