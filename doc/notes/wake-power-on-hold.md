# Wake bench power-on hold

Once the macro benches passed each sequencer output through its routed clock-to-output delay, the wake bench at tt left standby for about 1.5 ns at the start of its run: the macro's internal standby net fell to 86.7 mV, although bit errors and the starting feet were unaffected.

## Cause

The bench holds SBY and PRE_B high with a power-on pulse ORed into them, because the cosimulation's outputs are low in the operating point. The pulse fell at 0.4 ns, while the sequencer's SBY, raised by its reset, now reaches the macro only after its routed delay (1.63 ns at tt, 3.52 ns at the 1.6 V corners).

## Fix

The power-on pulse falls at 4.4 ns, after the slowest routed SBY and before the first command that leaves standby. The wake bench at tt and ss_cold then held the internal standby net at the supply (1.8 V and 1.6 V lowest over the first 40 ns), with 0 bit errors and feet starting at 229 mV and 299 mV (signoff sim, 2026-12-24, extracted bitcell and foot controller).
