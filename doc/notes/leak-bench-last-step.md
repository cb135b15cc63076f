# Leakage bench: the standby current read at the last time step

At ff, -40 C and 1.95 V the leak bench gave no figures: the checkerboard's standby current moved 4.5 % over the second half of the standby interval (1.276e-10 A at 50 ms, 1.333e-10 A at 100 ms), over the 2 % that the deck allows (`make sweep-leak`, 2026-12-25, on the deck of commit d0f919f). The sign-off rows run at 85 C only, where the array draws 14.6 nA, and they passed in the CI run of the same commit.

## Cause

Not a slow settling. The feet had settled to 0.01 mV, and a run to 300 ms gave currents that moved up or down by 2 to 4 % at random between 150 ms and 300 ms. The deck read each current at the end of its transient, and ngspice shortens the last step to land on that time. On so short a step the rounding of the stored nodes, divided by the step, shows as capacitor current in the supply: a few pA, which is a few per cent of the 0.1 nA that the array draws at -40 C and nothing at 85 C. The early reading, at an ordinary step, came out the same to five digits in every trial. Setting abstol from 1 pA to 1 fA moved the grounded currents at -40 C by up to 1.1 % but did not remove the noise at the last step.

## Fix

benches/leak_deck.py runs each pattern on to 105 ms and reads the currents at 100 ms, between two regular steps, and sets abstol to 1 fA. At -40 C each current now agrees with its early reading to within 0.03 %: all ones 92.44 pA, all zeros 159.86 pA, checkerboard 127.56 pA standing by (`signoff sim signoff/tolrow.toml leak --corner ff_cold --at temp=-40 --at vdd=1.95`, 2026-12-25). At 85 C and 1.95 V the ratio is 0.6763 against 0.6768 before and the whole macro 41.24 nA against 41.24 nA (same command at temp=85), so the sign-off rows move by less than 0.1 %. A run takes 1.1 minutes, as before.
