* External coil, package and pads for the oscillator tank
* Ideal L, R and C are used here only because this models the off-chip coil, bond wires and pads.
.subckt coil_pi tank_p tank_n vdd gnd

* coil halves, 0.5 nH each, Q 10 at 5 GHz as series loss
Lhalf_p tank_p coil_p 0.5n
Rhalf_p coil_p centre 1.571
Lhalf_n tank_n coil_n 0.5n
Rhalf_n coil_n centre 1.571

* centre tap to vdd through its own bond wire and pad
Lbond centre bond 0.5n
Rbond bond vdd 0.4
Cpad_centre centre gnd 100f

* pad and ESD at each end, 150 fF in all at 1.5 V (the kit ESD pair gives 54 fF)
Xesd_up_p vdd tank_p gnd diodevdd_2kv
Xesd_down_p vdd tank_p gnd diodevss_2kv
Cpad_p tank_p gnd {pad_cap}
Xesd_up_n vdd tank_n gnd diodevdd_2kv
Xesd_down_n vdd tank_n gnd diodevss_2kv
Cpad_n tank_n gnd {pad_cap}
.param pad_cap=96f
.ends coil_pi
