# The hold path's enable at slow_cold

The hold path's tails are mirrored from vbh, a diode fed from the pmos mirror through an NMOS switch, and the retiming latch Y5 runs from vf, a supply switched by hold. Two faults showed up at slow_cold.

## The switch did not open

With the switch gated by hd (vdd_logic, 1.14 V at slow_cold) and vbh near 0.48 V, the switch had about 0.62 V of gate drive against a threshold raised by body effect, so it ran in saturation and limited the current. In a run of the divider deck with one hold at slow_cold, on a hand-written netlist of the cell before the schematic was drawn, vbh sat at 0.44 V instead of 0.52 V, the xor and Y5 swung only about 0.15 V, f stayed near 1.2 V, above the master's clock high level of 1.0 V, and the master stayed held: cml_div23's output stopped for as long as hold was high. A 4 um switch had the same fault at tt to a smaller degree (vbh 0.41 V against 0.46 V), which is one cause of the fault in "A hold swallowed two input cycles".

We drive the switch from vdd through a small cross-coupled level shifter (hs) and made it 16 um. vbh then matches vbn within 5 mV at slow_cold and at tt.

## A second swallow when hold fell

`ILCM_CORNER=slow_cold python3 benches/hold.py` on the drawn cell then swallowed one cycle on the rising edge of hold and a second one on the falling edge at four of eight positions. When hold fell, vbh was pulled down at once, while vf followed through the level shifter's weak pull-up some hundreds of ps later. In that gap Y5 had no tail current and vf was up, so f rose to vf and held the master.

The level shifter for hs now takes hd or ed, so the tails stay on until ed falls, about 2 ns after hold, and vbh is pulled down by hs_n. vf still needs hd and ed, so it comes up after the tails and drops before them at both ends of a hold.

The same run showed that the AC-coupled stages after cml_div23 (cml_div2's clock and cml_to_cmos) take two or three div_i cycles to settle after the 200 ps phase step, which now comes 4 to 5 ns after the hold edge. benches/hold.py therefore measures from 10 ns after the rising edge and 6 ns after the falling edge of a 20 ns hold. At slow_cold the bias and cml_div23's clock bias still drift the chain by a few ps a cycle 25 ns after the tank starts, so the bench issues its hold 45 ns after the tank starts.

## Still open at slow_cold

With both changes, `ILCM_CORNER=slow_cold python3 benches/hold.py` (schematic) swallows exactly one cycle at all eight positions: the phase after the hold has moved by 196.8 to 197.1 ps against an input period of 196.1 ps. The bench still fails there, because while hold is high the phase sits 5 to 7 ps early or late, depending on the position, and returns when hold falls. The bench allows 2 ps. The cause has not been traced; at tt the same offset is under 0.2 ps.
