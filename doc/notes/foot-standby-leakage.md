# Standby leakage of the foot controller

The first leak run gave a standby array leakage of 1.18 uA against 20 nA to 109 nA with grounded feet at ff_cold, 85 C, 1.95 V, a ratio of 59.8 where at most 0.5 is allowed.

## Cause

In standby the two PMOS of the NOR that drives the VLW switch (P4, P6) and the PMOS of the SBY inverter (P2) are off with the full supply across them. At L = 0.15 um a 0.84 um wide pfet_01v8 leaks about 35 nA at ff and 85 C, and sixteen foot controllers put that into every row.

## Fix

P4 and P6 were lengthened to 0.25 um, where the same device leaks about 3.6 pA, and P2 to 0.5 um, because at 0.42/0.25 it still leaks 41 pA. The switch to VLW now turns on about 30 ps to 45 ps later at fs_cold and ss_cold. At the end of a write the ground switch MG1 now turns on 30 ps to 50 ps after the VLW switch MW has turned off, where before both conducted for a few picoseconds at fs_cold.

Run: `signoff sim signoff/tolrow.toml leak --corner ff_cold` (schematic). The ratio then fell to 0.656, which is still above the limit; see all-ones-leakage.md.
