# ilcm datasheet

The ilcm multiplies a 306.25 to 318.75 MHz reference by 16 into a 4.9 to 5.1 GHz clock. Narrow current pulses, one per reference cycle, are sunk from one side of a differential npn13G2 Colpitts tank, which locks to their sixteenth harmonic. The tank's free-running frequency is set by a 3-bit cap_cmim bank and 16 MOS varactor segments. A bang-bang sampling flop compares the divided output with the reference delayed through a replica of the divider path, and the tracking filter steps the varactor DAC towards the centre of the lock range.

Every figure below is from the schematic (no block is drawn yet), names the bench that made it, and gives the corner. None comes from the model, which is not built yet.

## Top level

The present top level is the analog core (`spice/core.sp`) and the tracking filter in d_cosim (`spice/logic.sp`). The band, the preset code, the injection enable, the hold input and the tracking enable are driven by the bench until the sequencer and the register block exist.

| Port | Direction | Level | Description |
|---|---|---|---|
| ref_in | in | 1.2 V CMOS | reference, 306.25 to 318.75 MHz |
| clk_out | out | 1.2 V CMOS | 4.9 to 5.1 GHz into 50 fF |
| clk_logic | out | 1.2 V CMOS | reference / 4, clock of the logic |
| band2..band0 | in | 1.2 V CMOS | capacitor bank |
| code9..code0 | in | 1.2 V CMOS | varactor DAC, from the tracking filter through sg13g2_buf_1 |
| inj_en | in | 1.2 V CMOS | injection on |
| hold | in | 1.2 V CMOS | each rising edge retards the divider by one output cycle |
| rst | in | 1.2 V CMOS | resets the /4 counters |
| en | in | 1.2 V CMOS | bias on |
| tank_p, tank_n | pads | | the external coil |
| vdd, vdd_logic, gnd | supply | | 1.5 V and 1.2 V, each within 5% |

## Results

RESULTS

## Runs

RUNS

## Power at typical

POWER

## Known shortfalls

SHORTFALLS
