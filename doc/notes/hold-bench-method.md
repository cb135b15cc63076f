# Hold bench method

The first hold bench swept a DC source on node A of the cell under test and read the margins from the crossings of its current. It read about 900 mV for a stored 0 and failed to measure a stored 1.

## Cause

- The source on A pushed its current through M11 into the shared feet of the row, and dragged them with it, so the stored 0 appeared far more robust than it is.
- signoff runs ngspice with HSPICE compatibility, in which every point of a DC sweep is solved from scratch. The solution jumped to the flipped state early, and a stored 1 read 594 mV where a continuous sweep gives 730 mV.
- The stored-1 figure relied on a third crossing of the N-curve, which was not always there.

## Fix

The noise source now sits between node A and the rail that holds A in each state (VL1 for a 0, VDD for a 1), so its current circulates through the holding device and not through the feet. A slow transient ramp (0.5 V/s, 1 mV steps, to 0.45 of the supply for a 0 and 0.65 for a 1) pushes each state in its upsetting direction, and the margin is the source voltage where the cell flips. The bench prints `margin_zero_mv`, `margin_one_mv` and the smaller of the two as `margin_mv`, and prints nothing if the cell did not start in its state, did not flip, or disturbed its neighbours. A true series source in the cross-coupled loop of a scratch copy of the cell agreed within 3 mV and 11 mV at tt.

## What the margin is

Because the source forces node A, the bench reads the N-curve's voltage margin: the source voltage at which the B inverter, driven by A, trips against the rail that holds A. It is not the butterfly margin (the largest square between the two inverters' transfer curves), which the field usually quotes, and it cannot see M11 or P11, whose drive the forced node overrides. A change of M11 therefore does not show in it. The butterfly margin is not measured yet.
