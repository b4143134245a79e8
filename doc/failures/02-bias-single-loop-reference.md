# One-loop PTAT and CTAT reference

The first reference put a VBE/R resistor across the diode of a delta-VBE cell, hoping for a sum of PTAT and CTAT currents from one loop. The PTAT share grows as the CTAT share falls, so the current rose by 60% from tt to 125 C, and the loop had a low-current state that the start-up kick held it in at the cold corners (0.35 V on the diode). Seen in the bias DC check at tt, slow, fast and the cold crossings.

The reference is now two loops, a delta-VBE cell (30 uA a unit) and a VBE over rppd loop (20 uA a unit), summed in every output mirror. A kick lifts both loops and ends only when two series copies of their mirrors both conduct.
