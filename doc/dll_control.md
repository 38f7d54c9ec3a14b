# dll_control

`dll_control` is the loop's logic. A sequencer on `clk_logic` (the reference divided by 8) presets and releases the line, searches the band code, tracks drift and detects lock. A register block and a reference watchdog run on `clk_bus`, the host's bus clock, so the host can still read status when the reference stops. The RTL is in `logic/dll_control/`, with the top in `dll_control.sv` and one submodule a file:

- `dll_sequencer` holds the states, the search, tracking and lock rules.
- `dll_registers` holds the host registers, the watchdog and the reference frequency meter.
- `dll_handshake` is the `clk_logic` end of the crossing and divides `clk_logic` by 16 for the meter.
- `dll_sync` and `dll_reset_sync` are the two-flop synchronisers.
- `dll_control_pkg` holds the reset values and the state encodings.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk_logic` | in | 1 | reference / 8, 250 to 500 MHz in range and up to about 690 MHz at a 5.5 GHz reference |
| `clk_bus` | in | 1 | host bus clock, 100 MHz typical, above 1 GHz with a longer watchdog count |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released through a synchroniser in each domain |
| `lo`, `hi` | in | 1 | window comparator, `vctl` below 25% or above 75% of the supply |
| `q` | in | 5 | tap sampler as `{q5,q4,q3,q2,q1}` |
| `addr` | in | 4 | register address |
| `wdata` | in | 16 | write data |
| `write` | in | 1 | write strobe, one `clk_bus` cycle |
| `rdata` | out | 16 | read data of `addr`, registered on `clk_bus` |
| `code` | out | 4 | band code to the line |
| `icp` | out | 4 | pump setting, the pump table entry of the band in use |
| `preset` | out | 1 | presets `vctl` to the supply |
| `pfd_en` | out | 1 | enables the PFD |
| `locked` | out | 1 | lock status on `clk_logic` |

`lo`, `hi` and every bit of `q` pass their own two-flop synchroniser. `addr`, `wdata` and `write` belong to `clk_bus`. `icp` is decoded from the registered code and the table copy on `clk_logic`.

## Registers

Every register is 16 bits wide on `clk_bus`. A read has no side effect, and unused bits and address 15 read 0.

| address | register | bits (reset value) |
|---|---|---|
| 0 | control | [0] enable (1), [1] manual code (0), [2] restart, write 1, reads 0 |
| 1 | manual code | [3:0] code (0) |
| 2 | status | [0] locked, [1] loss of lock (sticky, write 1 to clear), [2] calibration failed, [3] reference lost, [6:4] state |
| 3 | code | [3:0] band in use, [8:4] last `{q5,q4,q3,q2,q1}` |
| 4 to 11 | pump table | [3:0] `icp` of band 2k, [7:4] `icp` of band 2k+1, k = address - 4 |
| 12 | lock count | [7:0] logic cycles of good pattern before lock (16) |
| 13 | watchdog count | [7:0] bus cycles without a reply before the reference is lost (16), 0 turns the watchdog off |
| 14 | reference range | [7:0] least and [15:8] largest count of `clk_logic` cycles in 256 `clk_bus` cycles, divided by 16 (0, 0), 0 turns that side off |

The pump table resets to 15, 14, 13, 12, 11, 10, 9, 8, 8, 7, 6, 5, 4, 3, 2, 1 for bands 0 to 15. This is a placeholder held in `PUMP_RESET`, which the typical fit will replace.

Status, code and the last `q` are snapshots taken on `clk_logic`, so a read can lag the sequencer by up to two handshake round trips. Status bit 0 reads 0 while the reference is lost.

## States

| state | status[6:4] | `code` | `preset` | `pfd_en` | `locked` |
|---|---|---|---|---|---|
| preset | 0 | 0 (manual code in manual mode) | 1 | 0 | 0 |
| release | 1 | as preset | 0 | 0 | 0 |
| search | 2 | searched | 0 | 1 | 0 |
| locking | 3 | searched | 0 | 1 | 0 |
| locked | 4 | tracked | 0 | 1 | 1 |
| failed | 5 | last code held | 0 | as it was | 0 |

## Start-up

Reset, a restart and every internal restart go to preset. The sequencer stays there for 4 logic cycles, then spends one cycle in release with both `preset` and `pfd_en` low, and then raises `pfd_en` and enters the search. `pfd_en` then stays high until the next restart, because the PFD holds its own start-up and the logic only releases it.

- With `enable` low the sequencer is held in preset. This counts as a restart.
- With the reference range check on, the sequencer also waits in preset until the first measurement is done (256 bus cycles after reset).
- A restart from the control register, `enable` low or a reset clears calibration failed and the lock watchdog's retry. The restarts that the sequencer makes itself keep the retry.

## Search

After the release and after every code change the search waits 4 logic cycles. It then decides once a logic cycle on the synchronised `lo`, `hi` and `q`:

| condition | action |
|---|---|
| `lo` and `q5` = 1 (line short) | step up at once, fail at code 15 |
| `lo` and `q` = 00000 (far too short) | step up at once, fail at code 15 |
| `lo` with any other pattern, such as `q5` = 0 and `q3` or `q4` = 1 (line long, `vctl` climbing) | hold until `vctl` enters the window or 16 logic cycles have passed since the last step or release, then step up once, fail at code 15 |
| `hi` at code 1 to 15 | step down at once |
| `hi` at code 0 | hold until 16 logic cycles have passed since the release or last step, then fail |
| neither | lock detection |

In manual mode `code` follows the manual code register in every state, no step is made and the failures above do not apply. A change of the manual code restarts the 4-cycle wait.

## Lock detection

Lock is judged on `q1`, `q2` and `q4`, and `q3` is only reported.

- Each logic cycle with `00x1` and `vctl` in the window counts up, and the state reads locking. Lock is declared on the cycle that reaches the lock count (a count of 0 acts as 1).
- Any other pattern, or `vctl` outside the window, clears the count.
- `01x1` with `vctl` in the window restarts at once. This restart keeps the lock watchdog running, so a loop that keeps heading for two periods still ends in calibration failed.
- The lock watchdog counts the logic cycles spent in search and locking since the last fresh start. At 125 it restarts once, and at the second time-out it sets calibration failed.

While locked, the search rules above go on stepping the code, with the same 4-cycle wait after each step, and `locked` stays set. Loss of lock sets the sticky status bit, clears `locked` and restarts the sequence with a new lock watchdog. It is declared on any of:

- 4 consecutive logic cycles whose pattern is not `00x1`, whatever `vctl` is,
- `01x1` with `vctl` in the window, at once,
- 8 consecutive logic cycles with `vctl` outside the window and no step allowed (manual mode, `lo` at code 15 or `hi` at code 0).

Calibration failed holds the last code, leaves `pfd_en` as it was and never declares lock, until a restart or a reset.

## Reference range check

The meter counts rising edges of `clk_logic / 16` over 256 bus cycles, which is the register's unit. With either limit set and the last count outside the range, the sequencer goes to calibration failed from search, locking or locked (locked also sets loss of lock). It stays failed when the count returns in range, until a restart is written while the count is in range. A restart with the count still out of range ends in calibration failed again.

The divided clock holds each level for 8 logic cycles, and the meter needs every level to span at least one bus cycle plus the synchroniser's setup. The bound we rely on is a bus clock faster than `clk_logic / 8`. A 100 MHz bus then serves up to 800 MHz on `clk_logic`, which covers the 690 MHz of a 5.5 GHz reference. The count saturates at 255.

## Clock crossings

One request and acknowledge handshake carries the configuration one way, the status the other way, and serves as the reference watchdog.

- `clk_bus` loads a hold register with the configuration (enable, manual code, restart toggle, pump table, lock count and the range result) and flips `request`, but only when the last request has been answered. The hold register is therefore stable while `clk_logic` samples it.
- `clk_logic` synchronises `request`. When it differs from `acknowledge`, it copies the hold register, takes a status snapshot (locked, loss of lock since the last snapshot, failed, state, code, `q`) and sets `acknowledge` equal to it.
- `clk_bus` synchronises `acknowledge`. When it equals `request`, it copies the snapshot, which cannot change until the next request arrives, and flips `request` again.
- A restart write flips a toggle in the configuration, and `clk_logic` restarts when the copied toggle changes. Loss of lock events are held in `clk_logic` until a snapshot carries them, so none is lost.

No multi-bit value crosses through plain synchronisers. The only bits that do are `request`, `acknowledge`, the divided clock for the meter and the reset releases.

If no reply arrives within the watchdog count, `clk_bus` sets reference lost. Loss of lock is then set and stays set while the reference is lost, and status bit 0 reads 0. Reference lost also asserts the sequencer's reset asynchronously, which clears the `locked` pin, raises `preset` and drops `pfd_en` even though `clk_logic` has stopped. Its release passes a two-flop synchroniser on `clk_logic`. The handshake, the input synchronisers and the divider stay on the plain reset, outside that hold, because otherwise no reply could ever return. When `clk_logic` runs again, the outstanding request is answered, reference lost clears and the sequencer starts again from preset.

A round trip takes up to 3 logic cycles and 3 bus cycles, so the count N must satisfy N·T_bus > 3·T_logic + 3·T_bus. At a 2.0 GHz reference (4 ns) the reset count of 16 serves a bus up to about 1 GHz. A 1.25 GHz bus needs at least 19, and 64 leaves room.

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

The library is built with ngspice's own `vlnggen` script, with the wrapper as the first `.v` file so that the library is named `dll_control_cosim.so`. The RTL has no timescale of its own, so Verilator is given a default:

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
| `yosys` `read_slang`, `synth -top dll_control`, `check` | Yosys 0.69 | 0 problems, no latches, 1390 cells (427 flops) |
| `logic/tests/reset_test.sv` | Icarus 13, 400 MHz `clk_logic`, 4000 cycles of a 100 MHz bus and 12000 of a 1.25 GHz bus | `unknown_outputs = 0` |
| start-up through `d_cosim` and Verilator, a deck not kept in the project | 400 MHz and 100 MHz from pulse sources through `adc_bridge`, 5 ps step, `q` = 00x1 and `vctl` in the window | `preset` falls 13.8 ns after `rst_n`, `pfd_en` rises one logic cycle later, `locked` 20 logic cycles after that, register 13 reads 16 |

The reset test prints one line, `unknown_outputs = N`. It counts every unknown bit of every output at every edge of both clocks after the release, with `addr` walking 0 to 15 and `lo`, `hi` and `q` driven from a pseudo-random sequence. Its clocks start only after `rst_n` is asserted, because a flop clocked while its reset is still unknown takes its clocked branch and would hide a missing reset value.

The self-checking logic bench that closes the loop around the fitted model is not written yet.
