# Leakage bench memory

A leak run took 7.5 GB, three times a macro run, and CI's sign-off ran five jobs at once on a machine of 24.7 GB. The two leak runs of the locked rows (1.95 V and 1.8 V at ff_cold, 85 C) come just before the five macro runs in the order of the rows, so two leak runs and three macro runs could meet: 15 GB and 8.2 GB, with nothing to spare.

## Cause

The deck held three whole arrays with their periphery, one for each data pattern (all ones, all zeros, checkerboard), in one transient. Each device of the kit's models carries its own model card, so memory grows with the device count, about 1 MB a device.

## Fix

benches/leak_deck.py types out one array whose initial conditions follow two parameters, and the deck runs the three patterns one after another with alterparam and reset. At ff_cold, 85 C a run took 2.5 GB and 1.5 minutes instead of 7.5 GB and 3.7 minutes, and every figure stayed within 0.1 % (ratio 0.6768 against 0.6773 with all ones, standby 14.59 nA with all zeros, macro 41.24 nA; `signoff sim signoff/tolrow.toml leak --corner ff_cold --at temp=85`, extracted bitcell and foot controller, 2026-12-24). .ci/run now sets the number of sign-off jobs from the cores and the free memory, at 2.8 GB a job, the size of a macro, wake or leak run.
