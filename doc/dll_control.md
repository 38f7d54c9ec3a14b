# dll_control (not built yet)

`dll_control` is the SystemVerilog sequencer, code search, drift tracking, lock detection, watchdogs and register block of the loop. It is not built yet and stands on the open list as `dll_control`. The rules below were found by reading the plan and must hold when it is written. Each comes with the logic bench case that will show it.

## Reference watchdog

The plan's watchdog synchronises a toggle of `clk_logic` into `clk_bus` and declares the reference lost when it stops for 16 bus cycles. A toggle sampled by a coherent bus clock can alias. With a 3.2 GHz reference, `clk_logic` at 400 MHz and a 100 MHz bus clock from the same crystal, the toggle is a 200 MHz square wave and every bus edge sees the same level, so a healthy reference reads as lost and the loop is held in restart for ever.

- The watchdog must use a handshake instead of a free-running toggle. `clk_bus` flips a request, `clk_logic` returns it through its own synchroniser, and the reference is lost only if no reply arrives within a timeout that covers the round trip at the lowest reference.
- Bench case: a bus clock that is an exact sub-multiple of `clk_logic` (3.2 GHz reference, 100 MHz bus) must never report the reference lost, and a stopped reference must still be reported.

## Search timing

A code step lasts 4 logic cycles, and the clocked comparator and two synchroniser flops use three of them. The decision then reflects `vctl` only 8 reference cycles after the code changed. At 40 uA into 60 fF, `vctl` rises about 20 mV a cycle, so a right band that starts at 0 V has reached only 160 mV, below the 175 mV threshold, and the search steps past it. The search only steps up, so it times out and fails.

- A search step must wait at least 6 logic cycles, which brings the search to about 930 reference cycles at most.
- The search must also step down when `vctl` stays above 75% of the supply.
- A band entered at 0 V can settle just below the window, at the clamp's knee, where the delay gain is near zero and the error wanders by several picoseconds without reading long (`loop`, ff, code 8 at 4 GHz, about 24.5% of the supply). When the hold ends with `vctl` still below the window, the search steps up once more. The transistor loop took that step and locked on code 9 at 40%.
- A line longer than about 1.1 T loses its edges at 4 GHz, and each code step into a long line swallowed one or two `ph5` edges before the loop recovered (`loop`, ff). The search must not count on reading a line longer than that.
- Bench case: lock from reset across every reference from 2.0 to 4.0 GHz in 0.1 GHz steps, in the model.

## Loss of lock at a rail

The tap pattern `00x1` holds for any line delay from about 0.63 T to 1.25 T, so a loop whose `vctl` has run to a rail keeps a right pattern while its phase error grows. With a manual code at 4 GHz and the line slowing with temperature, the error can reach 25 ps and `locked` stays set.

- While locked, loss of lock must also be declared when `vctl` stays outside the window for a set time and no code step is available or allowed.
- Bench case: manual code, lock near 70%, then a slow drift that drives `vctl` to the supply. Loss of lock must be flagged.
