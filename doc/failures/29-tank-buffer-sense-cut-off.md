# tank_buffer sense stage cut off at large swing

The common-base sense devices of tank_buffer ran at 0.31 to 0.33 mA, while the 20 fF sense capacitor carries 0.31 mA peak at 0.5 V a side and 5 GHz. Each cycle the capacitor current took almost all of the bias away, so the stage nearly cut off and the buffer delay followed the amplitude. In the tt run of benches/divider.py at 0.5 V a side (schematic, first-cut netlist), the VBE of QSp swung from 0.813 V down to 0.746 V, which leaves about a tenth of the bias current at the bottom of the swing.

The sense stage now runs at 0.4 mA (REp and REn 1.56 um), twice the capacitor's 0.2 mA peak at 0.3 V a side and 4.9 GHz, the largest swing we expect (fast). RCp and RCn went to 1.17 um to keep the 0.15 V drop, so the limiting pair's tail stays out of saturation. At the oscillator's 0.27 V a side the smallest sense VBE in benches/divider.py (schematic) is now 0.786 V at tt, 0.697 V at slow (125 C) and 0.846 V at fast (-40 C).

In hand runs of the same bench at tt with 0.20, 0.27 and 0.35 V a side, the buffer delay was 44.4, 43.8 and 42.9 ps and the smallest sense VBE 0.790, 0.786 and 0.782 V. The whole chain moved from 384.8 to 388.3 ps, mostly in the latches, whose clock swing follows the buffer's.
