# Design failures

Each entry is a failure met while building the loop, with its cause and the fix. Figures name their run.

## Loop bring-up

The loop was first closed with every block as a behavioural stand-in (`model/standins/`), then the blocks were swapped for transistors one at a time in the `loop` bench at tt.

- **Stand-in cell parameters broke the netlist.** With the stand-in `delay_cell` and the transistor one both included, the stand-in's local `.param` turned into subcircuit parameters and ngspice failed with a parameter mismatch. The stand-in now has its values inline.
- **Static phase error with the transistor pump.** With the transistor pump and stand-in PFD, the loop settled 2.5 ps long; with the transistor PFD as well, 1.31 ps long, against the 1 ps lock tolerance. The cause is switch charge injection, about -1.1 ps of Icp a cycle at zero phase error (`pump_match` bench, tt). See the pump entries.
- **No operating point for the whole transistor loop.** Gmin and source stepping failed once the edge blocks were transistors, while the line and the pump had converged beside stand-ins. The dynamic TSPC and latch nodes have no DC solution of their own. The loop transient now starts from `uic` with `vctl` preset, and `rshunt` of 1 Tohm holds floating nodes.

## Delay line

- **The line had no operating point.** Gmin and source stepping failed on the bistable cross-coupled halves and the floating plates of the code capacitors. The line decks use `rshunt` of 1 Tohm.
- **The cross-coupled pair latched the halves.** The first cut had unstacked 1-fin pairs as strong as the main legs, so tap0 had 30% duty and tap5 never toggled. The main legs became 4-fin stacks and the cross-coupling 1-fin stacks.
- **The first bias gave a bell-shaped gain.** A PMOS-follower level shift with one transconductor gave a largest-to-smallest gain ratio of about 3.7 in the window. Two staggered, degenerated transconductors with their own limiters and a floor leg give 1.33 to 1.43 (`line_char`, tt, codes 0 to 4).
- **The binary code was not monotonic.** Transmission-gate switches on the output added about 33 ps for every enabled bit, so code 3 was slower than code 4. The capacitors are now switched on their ground side by NMOS devices, with values set for effective weights of 0.2, 0.4, 0.8 and 1.6 fF.
- **Open: the line is too slow at the slow corner.** Code 0 at `vctl` = `vdd` is 186 ps at tt, 261 ps at ss, and 384 ps at ss with doubled wire, against 200 ps. Wire dominates the output node, and the open capacitors still load it through their bottom plates. The proposed fix is to scale the cell legs two to three times with a matching bias mirror.

## Charge pump and PFD

- **Error amplifier polarity.** The NMOS half of the first error amplifier was inverted. Its inputs were swapped.
- **Error amplifier swing.** A plain PMOS five-transistor amplifier could not raise the trim node above its tail at the low window edge, and the replica lost balance (10% mismatch at ss). A complementary amplifier with outputs mirrored to both rails replaced it.
- **Error amplifier at the top edge.** The NMOS pair's long-channel loads sat below the pair's source at high common mode (22 mV offset at ss). The loads are slvt devices close to the rails, in the amplifier and in the dummy-node buffer.
- **The PFD set again after reset.** A short reset pulse left the arming node at 0.3 V and `dn` set again about 50 ps later. Each flip-flop's output now discharges its arming node as soon as it sets.
- **Reset overlap too long.** The first cut gave 20 ps at tt. Larger pull-downs in the reset gates, a stronger reset pull-up and separate internal and external output inverters bring it to 8.9 ps at tt and 11.2 ps at ss (`pump_match`).
- **Pulse width distortion at the pump input.** A three-stage, 2-fin input chain doubled width differences between short pulses. One fast slvt inverter a input and at most two stages to the switches replaced it.
- **No operating point at ff.** At -40 °C the operating point failed, and a dummy PMOS with every terminal on `vdd` gave a singular matrix. The dummy became a real inverter, and the pump decks set `gmin` of 1e-15 and `rshunt` of 1 Tohm.
