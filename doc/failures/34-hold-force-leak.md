# A hold swallowed two input cycles

In the new cml_div23 a hold no longer gates the clock. The retiming latch Y5 drives f, and f turns on a device beside the master's hold-side clock device, which takes the tail from the data pair for one transparent phase. In the first version Y5 had 670 Ohm loads and the force device was 24 um wide. benches/hold.py at tt, run on a hand-written netlist of the cell before the schematic was drawn, moved div_i by two input cycles at all eight positions, and by a third one on the falling edge of hold at four of them.

f only fell to 0.97 V while the hold path was on, against 1.0 V for the high level of the master's clock. With the force device wider than the clock device, it took about half the tail in every transparent phase after the intended one, and the master missed a toggle next to the forced phase. Part of the small swing came from the hold tails themselves, which ran at about 70% of their current because the vbh switch limited it (see "The hold path's enable at slow_cold").

We gave Y5 1 kOhm loads at 0.7 mA, so f falls to about vdd - 0.7 V, under the clock's low level, and made the force device 16 um, the same as the clock device. The rerun of benches/hold.py at tt, on that netlist and again on the schematic's, moved div_i by one input cycle at every position, with no shift on the falling edge. The extra swallow on the falling edge was probably the fault described in "The hold path's enable at slow_cold", which only showed again at slow_cold.
