# Assist window at the hot slow crossing

With the first three stages of the delay chain at 1.1 um, AST closed 1.99 ns after the wordline rose at ss_cold and 2.36 ns after it at ss, 1.6 V, 85 C. A written 0 then reached 10 % only 2.62 ns after the wordline rose at the hot crossing, against 2.5 ns (runs of the write deck at both points, schematic).

## Cause

A written 0 cannot fall below VL1, so it finishes about 0.3 ns after AST closes. The long-channel chain slows as the temperature rises, while the slowest 1, which the window must outlast, is faster hot than cold (it passes half the supply about 0.5 ns after the wordline rises at ss, 85 C, and about 1.7 ns after it at ss_cold). The window therefore has least room at ss_cold and is longest, with the 0 at risk, at the hot crossing.

## Fix

The stages are at 1.05 um. AST then closes 1.81 ns after the wordline at ss_cold, just after the slowest 1 has passed half the supply, and 2.15 ns after it at ss, 85 C, where the slowest 0 is written in 2.41 ns. A window that followed the write of a 1 rather than a chain would remove the conflict, but it needs a replica cell and is not built.
