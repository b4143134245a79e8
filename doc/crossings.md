# Crossing runs

Signoff holds every row at tt, slow and fast, and those corners move process, supply and temperature together. The specification's ranges also allow the crossings in between, so each block's shortest bench is run once at four more corners before the corners count as closed. These runs are not part of CI. They come from `make crossings` (or `python3 scripts/crossings.py`), which runs the benches one after another, one ngspice process at a time, and writes `build/runs/crossings/table.md` with every figure, exit status, CPU time, date and commit. `make crossings_hold` and the like rerun one bench at the four corners.

| Corner | MOS | rppd, cap_cmim, npn13G2 | vdd, vdd_logic | Temperature | fref |
|---|---|---|---|---|---|
| slow_cold | ss | wcs, wcs, wcs | 1.425 V, 1.14 V | -40 C | 318.75 MHz |
| fast_hot_low | ff | bcs, bcs, bcs | 1.425 V, 1.14 V | 125 C | 306.25 MHz |
| passives_slow | ff | wcs, wcs, bcs | 1.575 V, 1.26 V | 27 C | 312.5 MHz |
| passives_fast | ss | bcs, bcs, wcs | 1.425 V, 1.14 V | 27 C | 312.5 MHz |

The benches are the block benches used at tt, slow and fast, with the corner set through `ILCM_CORNER`. Two of them (osc and hold) normally run two ngspice processes at a time. The script holds them to one, so the CPU times below are those of a single core.

## What was run

Every figure here is from the schematic and, but for the flop's (below), comes from one run of `python3 scripts/crossings.py` on 2026-12-21 between 03:29 and 06:00 UTC. The runs began on commit 327b3b1 and went on after commit eddfa6a landed, which changed no cell and no bench. The schematics of every block except the injector and the replica were those of both commits. Other work went on in the same tree during the set, so the benches ran on the working tree as it stood:

- measure/ gained uncommitted changes during the set (its timing, terminals, injection and netlist modules).
- benches/osc.py was the working tree's cheaper version, which checks that every band at both DAC ends grows from a 100 fC kick and no longer prints the start-up time or the DAC gain.
- The injector and the replica were being redesigned, so their benches and schematics had uncommitted changes. Their runs used the injector netlist of 03:53 UTC and the replica netlist of 04:45 UTC.

The flop's four runs are newer: `make crossings_flop` on commit 180c148 (2026-12-22, 06:07 to 06:08 UTC, a clean tree), after bb_flop gained the inverter pairs in front of its SR latch. Before them the flop read -0.25 / 0.50 / 1.25 / 0.00 ps at slow_cold / fast_hot_low / passives_slow / passives_fast, and 0.42 / 0.41 / 0.36 / 0.40 CPU minutes. The whole set's CPU time below is that of the set of 2026-12-21.

The run folders under `build/runs/crossings/` keep each bench's output and a `run.json` with the list of changed files and the date of every netlist.

## Results

A verdict is against the specification's row where the bench has one, else against the block's own design target from the plan or the cell's notes.

| Block | Bench | Corner | Figures | Verdict |
|---|---|---|---|---|
| bias, colpitts, capbank, tank_buffer | osc | slow_cold | 4.423 to 5.257 GHz, overlap 73.3%, span over band step 3.08, swing 0.208 V a side, collector DC 5.0 mV under vdd | met |
| | | fast_hot_low | 4.787 to 5.612 GHz, overlap 77.6%, span over band step 3.68, swing 0.357 V | met |
| | | passives_slow | 4.418 to 5.275 GHz, overlap 74.4%, span over band step 3.19, swing 0.234 V | met |
| | | passives_fast | 4.789 to 5.608 GHz, overlap 76.9%, span over band step 3.57, swing 0.318 V | met |
| divider chain | divider | slow_cold (5.1 GHz) | divides, 570 ps tank to div_i, lowest HBT VCE 0.19 V and highest VBC 0.67 V (tank_buffer's tail) | divides, with tank_buffer's tail saturated |
| | | fast_hot_low (4.9 GHz) | divides, 323 ps, lowest VCE 0.10 V, highest VBC 0.53 V (cml_div2's master cross pair) | met |
| | | passives_slow (5.0 GHz) | divides, 318 ps, lowest VCE 0.16 V, highest VBC 0.54 V (cml_div2's master cross pair) | met |
| | | passives_fast (5.0 GHz) | divides, 506 ps, lowest VCE 0.23 V, highest VBC 0.57 V (tank_buffer's tail) | met |
| divider chain (hold) | hold | slow_cold | every position swallows one cycle, but sits 4.9 to 7.0 ps off while hold is high | missed (bench allows 2 ps), already listed |
| | | fast_hot_low | 204.10 to 204.16 ps a hold, within 0.24 ps after it falls | met |
| | | passives_slow | positions 0, 2, 4, 6 swallow one cycle, 1, 3, 5, 7 swallow none | failed |
| | | passives_fast | 199.85 to 200.53 ps a hold, within 0.50 ps after it falls | met |
| varactor_dac | dac | slow_cold | settles in 24.6 ns, gates in 31.0 ns, steps 17.8 mV mean and 46.3 mV largest, no reversal | dac_settling met; largest step 2.6 times the mean |
| | | fast_hot_low | 13.4 ns, gates 23.5 ns, 17.8 and 30.5 mV | met |
| | | passives_slow | 17.0 ns, gates 31.3 ns, 19.7 and 29.0 mV | dac_settling met |
| | | passives_fast | 18.2 ns, gates 23.2 ns, 17.8 and 36.8 mV | met |
| output_buffer | output_buffer | slow_cold | clk_out 0.505 to 1.225 V, 88% duty | failed |
| | | fast_hot_low | 1.245 V swing, 47.5% duty, 29 and 27 ps edges | met |
| | | passives_slow | 1.382 V swing, 47.3% duty, 24 and 21 ps edges, largest MOS voltage 1.53 V | met |
| | | passives_fast | 1.280 V swing, 53.5% duty, 38 and 34 ps edges | met |
| bb_flop | flop | slow_cold | offset -1.00 ps | met |
| | | fast_hot_low | -0.25 ps | met |
| | | passives_slow | 0.50 ps | met |
| | | passives_fast | -0.50 ps | met |
| ref_buffer, injector | injector | slow_cold | no operating point | failed |
| | | fast_hot_low | I16 0.171 mA, lock range estimate 20.7 MHz, pulse 91 ps wide, 50 ps off the trough | met at the pulse's phase (see below) |
| | | passives_slow | I16 0.128 mA, 15.8 MHz, pulse 65 ps wide | met |
| | | passives_fast | no operating point | failed |
| replica | replica | slow_cold | error -42.9 ps at trim code 8, -33.4 ps at code 15 (end of range) | missed |
| | | fast_hot_low | +20.9 ps at code 8, +12.1 ps at code 0 (end of range) | missed |
| | | passives_slow | +25.4 ps at code 8, +15.0 ps at code 0 (end of range) | missed |
| | | passives_fast | -40.3 ps at code 8, -28.3 ps at code 12, codes 13 to 15 slip by about 2 ns | missed |

Apart from the replica bench, no bench reported an ngspice SOA warning, and no MOS terminal voltage went past the kit's 1.6 V where a bench reads them (dac, output_buffer, injector). The replica bench counts one at every crossing, the injector pair's VCE during power-up, as at tt, slow and fast.

The rows and targets behind the verdicts are the specification's range_low, range_high, band_overlap and oscillator_swing (osc), dac_settling, injection_current, injection_lock_range and replica_error (within 2 ps). The flop's figure is held to flop_offset_mismatch's 10 ps, and it stays within the plan's 1.5 ps flop share of the static offset. The divider must divide by 16 with every div_i period within 20 ps, the hold must move div_i by exactly one input cycle, within 2 ps, while hold is high and after it falls, and clk_out must be a 1.2 V CMOS clock into 50 fF.

## Shortfalls

Each failure has a note in doc/failures, with its cause as far as the run shows, for the block's owner.

- The output buffer does not swing at slow_cold ("Output buffer without a full swing at slow_cold"). The duty error grows through the pre-driver, and clk_out never falls below 0.5 V.
- At passives_slow a hold edge that arrives in one half of the input cycle is lost ("A hold missed at half the positions at passives_slow"). The fast corner's run of the hold bench is still to be made.
- At slow_cold the hold bench fails as before ("The hold path's enable at slow_cold").
- The injector bench has no operating point at slow_cold and passives_fast ("Injector bench without an operating point at the ss crossings"). At fast_hot_low it takes its tank swing and trough delay from the fast corner, so the pulse sits 50 ps off the trough and its figures hold for that phase only. Both ff crossings also drive the tank at the fast corner's 0.313 V a side, while the oscillator bench gives 0.357 V at fast_hot_low and 0.234 V at passives_slow.
- The replica's error is outside its 16-code trim at every crossing, with 12.1 to 33.4 ps left at the best code, and at passives_fast the upper trim codes slip an edge ("Replica trim too short at the crossings"). The replica was being redesigned during the set, and replica_error is already listed as missed at tt, slow and fast.
- tank_buffer's tail saturates at slow_cold ("tank_buffer's tail saturates at slow_cold"). The chain still divides.
- The DAC's mid-string step grows to 2.6 times its mean LSB at slow_cold ("The DAC's mid-string step grows at slow_cold"). The varactor_dac rows, and the gate figures below, come from the DAC and capbank before their redesign ("The varactor DAC turned back at every 64-code boundary") and have not been run again.
- The varactor gates settle in 31.0 ns at slow_cold and 31.3 ns at passives_slow, beyond the 25.6 ns of two logic cycles, as at slow (32.1 ns). The ctrl lines settle in time at every crossing. This is the shortfall of the varactor gates already listed.
- The divider runs at 16 fref at the passives crossings, which is 5.0 GHz and not the band's upper end. At passives_fast (ss) the chain's delay is that of slow, so 5.1 GHz there has not been run.

## CPU time

CPU minutes of each bench's four runs, from the script's accounting of its child processes.

| Bench | slow_cold | fast_hot_low | passives_slow | passives_fast |
|---|---|---|---|---|
| divider | 2.29 | 1.80 | 1.50 | 1.42 |
| hold | 14.60 | 13.66 | 14.47 | 14.35 |
| dac | 2.83 | 1.95 | 1.61 | 2.25 |
| output_buffer | 0.14 (failed) | 0.11 | 0.12 | 0.12 |
| flop | 0.38 | 0.34 | 0.32 | 0.44 |
| osc | 3.17 | 3.56 | 3.53 | 3.50 |
| injector | 0.10 (failed) | 1.62 | 1.56 | 0.08 (failed) |
| replica | 13.67 | 14.90 | 13.91 | 13.17 |

The whole set took 147.6 CPU minutes (32 runs, 148.0 minutes of wall time), most of it in hold (57.1) and replica (55.7).
