# The planted precharge fault after the bitline correction

The planted slip in tolrow_rsense drew the precharge PMOS MPRE at the minimum width (0.42/0.25 instead of 1.8/0.25) and was caught by precharge_time at ss_cold, 3.18 ns against 3 ns. Once the read bitline lost the 9.8 fF of wire that the drawn cells already carry, the same slip precharged in 2.29 ns at ss_cold and the fault was no longer caught (`signoff sim signoff/tolrow.toml read --corner ss_cold` on a patched copy, 2026-12-25).

## Cause

The slip was only caught because of the doubled bitline load. With the load that the drawn column has, a minimum-width precharge device still meets the specification's 3 ns, so that slip is harmless and no fault to plant.

## Fix

The planted slip is now a copy of the foot controller's standby PMOS P2 (0.42/0.5) in MPRE's place, taken because both are off in standby and never resized. It precharges in 4.12 ns at ss_cold (same run), and precharge_time catches it. Two other slips were tried on the same run: MPRE at 1.8/1.0 gave a precharge of 2.66 ns, and the sense inverter with its PMOS and NMOS widths swapped gave a read access of 0.88 ns against 2.5 ns; neither is caught. The design itself is unchanged.
