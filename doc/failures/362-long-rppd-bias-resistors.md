# Long rppd bias resistors loaded the tank

The varactor gates' 100 kOhm bias resistors were first drawn in rppd (0.5 um wide, 194.7 um long). Each sits on a gate that swings with the tank, and their own capacitance to the substrate added to the tank's. Every band came out about 2% (110 MHz) lower in bench osc, which moved range_high at slow out of reach.

Fix: the bias resistors are rhigh (0.5 um by 30.78 um, about 100 kOhm), a fifth of the area for the same resistance, and the bands came back.
