# Long PMOS on the ends of the write pulse

The first build of the phase-A write pulse wrote a 0 in 3.26 ns at ss_cold and 2.26 ns at tt, against 2.5 ns, and its assist window ran 2.95 ns past the rise of the wordline at ss_cold (run `signoff sim signoff/tolrow.toml write --corner ss_cold`, schematic).

## Cause

Every PMOS of tolrow_wpulse that is off in standby had been lengthened to 0.5 um, among them PA2 and PW2, the NAND3 pull-ups that end AST and WEN. A written 0 cannot fall below VL1, so it reaches 10 % only after AST closes. PA2 at 0.84/0.5 took 1.7 ns at ss_cold to lift ASTI, which carries the gate of the 8 um output PMOS PAST. PW2 delayed the end of WEN by 1.3 ns in the same way.

PA2 and PW2 never leak in standby. Their gates (C3 and C5) are high there, but so are their drains, which PA3 and PW3 hold at VDD while SBYB is low.

## Fix

PA2 and PW2 are back at L = 0.15 um. Only the PMOS that are off in standby with their drain low keep L = 0.5 um: PSB, the replica header PHD, PDT, PWEN, PAST and the rail switch MS. With the window shorter, the first three stages of the delay chain were lengthened from 1 um to 1.05 um, so that at ss_cold AST still closes after the slowest 1 has passed half the supply.

A stand-alone run of tolrow_wpulse in standby (WPH low, SBY high) at ff, 85 C, 1.95 V draws 3.0 nA, where the first build of the falling-edge pulse, with every PMOS at 0.15 um, drew 272 nA (transient of 2 us, mean of the last 0.5 us, schematic).
