# Wordline dip when the assist window closes

With the write pulse in phase A, the write bench gave a spare of -0.39 ns at ss_cold: in the all-zeros word the last cell passed 10 % after the wordline had already fallen through 90 % (run `signoff sim signoff/tolrow.toml write --corner ss_cold`, schematic).

## Cause

The wordline had not ended. When AST closes, VLW, VL1, the 0 bitlines and the stored nodes of the 0 cells fall by about 0.5 V together, and the channels of sixteen 3 um access devices pull charge off WWL. At ss_cold the wordline driver of tolrow_rowdec restores it within about 0.2 ns, and in that time WWL dips to 88.5 % of the supply. The dip is under 1 % at tt. The bench took the first fall through 90 % as the end of the pulse.

## Fix

The bench now takes the end of the pulse as the last fall of WWL through 90 % within the cycle. The dip comes after every 0 has flipped and while the 1s of the word are already past their trip point, and the write time of the bench includes any delay it causes. The driver is not widened, because the dip does no harm to the write and a wider output PMOS leaks more in standby.
