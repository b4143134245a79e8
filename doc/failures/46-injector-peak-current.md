# Injector peak current held at 8 mA

With the 40 um switch and 23 Ohm of rppd under it, the emitter node of the injection pair sat near 0.5 V through the pulse, and the switch and resistor together allowed only 8.2 mA. The pulse was also 170 ps wide, because six delay stages and a NOR with a 1 um pull-down set it. We now take the NOR's second input from the fourth stage, strengthen the NOR and the gate taper, and use a 60 um switch over 10 Ohm. At tt the pulse is 92 ps wide with 13.7 mA peak, and inj_h16_ma rose from 0.066 to 0.245. Runs: benches/injector.py at tt, schematic.
