# Standby leakage of the column periphery

The leak bench counts the array and its foot controllers. Its column periphery, on a supply of its own, leaks about 3.1 uA in standby at ff_cold, 85 C, 1.95 V, some 240 times the array (run `signoff sim signoff/tolrow.toml leak --corner ff_cold`, schematic, periphery current read from the same run).

## Cause

Several PMOS of the periphery are off in standby with the full supply across them and are drawn at L = 0.15 um, where a pfet_01v8 leaks tens of nanoamperes at ff and 85 C: PZ2 and PG1 of tolrow_wdrv, MPRE and MOP of tolrow_rsense, and devices of tolrow_wpulse.

## Status

Open. No row of the specification counts this current, so it is listed in signoff/pending as `periphery_standby`. The fix is the one made in the foot controller (foot-standby-leakage.md): lengthen the PMOS that are off in standby, and check the precharge and write timing that they set.
