# Model block windows

The first trial of the planted wordline-driver fault stopped the model bench instead of moving its figure: with the last wordline PMOS 1.5 um long, the wordline block printed no rise time at 1.5 V, and with the sense inverter's PMOS 1.5 um long the sense block printed no delay.

## Cause

Both blocks ended their transient soon after the nominal edge: the wordline block at 4 ns and the sense block 0.5 ns after the bitline ramp. A slower circuit crossed its measuring level after the end of the run.

## Fix

The wordline block now runs 12 ns and the sense block 5 ns after its ramp, so a slow driver or sense stage is measured. At 1.0 um the wordline-driver trial then gave a model read time of 1.001 ns against 1.047 ns from the read deck at fs_cold (signoff sim on a patched copy, 2026-12-24). Every block still fails the bench when a figure is missing.
