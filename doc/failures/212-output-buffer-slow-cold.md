# Output buffer without a full swing at slow_cold

At slow_cold (ss, wcs passives, -40 C, 1.425 V and 1.14 V, 5.1 GHz) clk_out swings only from 0.505 V to 1.225 V into 50 fF, with 88% duty at half vdd_logic. benches/output_buffer.py then stops, because the 10 to 90% rise time it measures has no whole edge. The bench exits with an error, so the run is a failure and gives no rise or fall time.

The bench records every node of the cell, and the duty error grows along the pre-driver. Over the last 16 cycles:

| Node | slow_cold | passives_fast (ss, 27 C) |
|---|---|---|
| a1 (first inverter, self-biased) | 0.34 to 0.99 V, mean 0.69 V | 0.30 to 1.03 V, mean 0.69 V |
| a2 | 0.37 to 1.21 V, mean 0.78 V | 0.27 to 1.21 V, mean 0.74 V |
| a3 (into the output stage) | -0.01 to 0.93 V, mean 0.40 V | 0.07 to 1.14 V, mean 0.57 V |
| clk_out | 0.51 to 1.23 V, mean 0.96 V | -0.06 to 1.22 V, mean 0.61 V |

The first inverter still has its gain (a1 swings 0.65 V, centred on its own trip point), so this is not the lost gain of "Output buffer without gain at the slow corner". The error arises in the second and third inverters. a2 is high for most of the cycle, so a3 is high only briefly and reaches 0.93 V of vpre's 1.375 V, and the output stage on vdd_logic never pulls clk_out below 0.5 V. The run does not separate the inverters' trip points from their unequal edges at ss and -40 C.

This goes to the owner of output_buffer. Run: `python3 scripts/crossings.py --bench output_buffer --corner slow_cold`, schematic, 2026-12-21, commit 327b3b1.
