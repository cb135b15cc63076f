# Model

The Python model (model/tolrow_model.py) predicts the read access time, the hold and write margins with their mismatch sigma, the array leakage and a bit-failure estimate of Tolrow from 1.5 V to 1.95 V. Its parameters come from block simulations of the netlist under test at the same corner (model/blocks.py), so the extracted bitcell and foot controller enter it as they enter the benches. The model bench (`model` in signoff/tolrow.toml) runs those blocks, then the read bench deck itself, and prints the model's read access time against the transistors' as `read_error_pct`. `make model` runs the bench at every corner and at ff_cold from -40 C to 85 C, prints a table for each corner and writes build/model/model.json and build/model/bitfail.csv.

## Block simulations

| Block | Circuit | Parameter |
|---|---|---|
| devices | each bitcell device alone, at the width and length found in the netlist by its connections | drain current over gate, drain and source voltage (NMOS, body at ground) or over source-gate and source-drain voltage (PMOS) |
| thresholds | 40 copies of each bitcell device with the kit's mismatch switched on | threshold at 100 nA x W/L and its sigma |
| column | 16 bitcells, the sense stage and the read bench's 1.2 fF bitline spine (the drawn cells carry the rest of the bitline), the bitline ramped from the supply to ground | charge drawn out of the bitline against its voltage |
| trip | tolrow_rsense, bitline swept | bitline level at which the sense node stands at half the supply |
| wordline | tolrow_rowdec into one tolrow_row, phase input through a kit buffer | 10 % to 90 % rise of the read wordline |
| sense | tolrow_rsense into its output buffer, bitline ramped at the slope that the model gives at the trip point | delay from the trip point to SO at half swing |
| node B | one bitcell with node A held at ground, node B ramped to half the supply in 0.2 ns and in 20 ns | capacitance of node B, the inverter's own current taken out by the two ramps |
| row | tolrow_row with its foot controller, standby and grounded feet, all ones, all zeros and checkerboard | standby level of the feet, row leakage |

The device, trip, wordline, sense and feet blocks cover every supply of the model's table. The bitline charge and node B are taken at the corner's own supply.

## Equations

Read access. The read stack current I(RWL, v) is the current at which M14 (gate on RWL) and M15 (gate on node B, at the supply) carry the same current into their shared node. RWL rises as a ramp with the decoder's 10 % to 90 % time, and the bitline falls as

    C(v) dv/dt = -I(RWL(t), v),   C(v) = -dQ/dv

from the supply to the sense trip point. The access time is that time, counted from RWL at half swing, plus the sense stage's delay.

Hold margin. In standby both feet stand at the level V_F of the row block. Node A can be pushed from its rail to the level V_M at which M12 and P12 hold node B halfway between V_F and the supply, so the margin is the smaller of V_M - V_F and V_DD - V_M.

Write margin. A 1 is written through M13 while M11 holds node A from VL1, which stands at the VLW level of the assist window (0.5 V, the design level of the follower in tolrow_wpulse). Node A settles where M13 and P11 supply what M11 sinks. The cell writes if, from that level, M12 can draw node B halfway down against P12 within the 2 ns assist window:

    I_M12(V_A) - I_P12(V_A) >= C_B (V_DD / 2) / 2 ns

The margin is the supply less the lowest wordline level at which this holds.

Mismatch. Each margin is recomputed with one device threshold moved by 10 mV, and its sigma is the root sum of squares of each sensitivity times that device's threshold sigma.

Bit failures. A cell fails if its hold or write margin is negative, with probability Phi(-mean/sigma) for each. A 256-bit macro fails if any cell does, 1 - (1 - p)^256.

Leakage. The array is 16 rows, each with its foot controller, standing by or with grounded feet.

## Agreement

The model bench's figures at each corner (`make model` on the sources of commit 7f585cc, 2026-12-26, extracted bitcell and foot controller, every other block from its schematic) follow, beside the wmargin bench of the clean-clone CI run of the same commit.

| Corner | Read, model (ns) | Read, read deck (ns) | Error (%) | Write margin at 1.6 V, model (mV) | Write margin, wmargin bench in CI (mV) |
|---|---|---|---|---|---|
| tt | 0.337 | 0.363 | 7.1 | 238.6, sigma 13.7 | 238.8, sigma 11.6 |
| ss_cold | 0.585 | 0.625 | 6.4 | 43.5, sigma 12.6 | 44.5, sigma 12.0 |
| ff_cold | 0.222 | 0.238 | 6.6 | 202.2, sigma 13.3 | 194.0, sigma 11.6 |
| fs_cold | 0.506 | 0.536 | 5.5 | 28.2, sigma 13.2 | 32.9, sigma 11.9 |
| sf_hot | 0.376 | 0.401 | 6.2 | 455.7, sigma 15.2 | 408.8, sigma 11.0 |

The model reads 5 % to 7 % fast at every corner. Its hold margin at 1.6 V (439 mV to 521 mV) is 30 mV to 70 mV above the hold bench's (372 mV to 477 mV in CI). The model stops at node B's halfway point with the feet at their operating point, where the bench pushes node A through a source until the cell flips; the difference has not been analysed further.
