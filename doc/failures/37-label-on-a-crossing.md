# A net label on a wire crossing merged y2_p and y2_n

The first netlist of the redrawn cml_div23.sch had y2_p and y2_n as one net: Y2's load, its cross pair and Y3's data pair all sat on y2_p. A lab_wire naming y2_p had been placed where the route from Y2 to Y3 crosses the vertical wire that carries y2_n up to its own route. Two wires that only cross are not joined, but xschem joins every wire and pin that passes through a label's point, and the same holds for a device pin that lies inside a wire, not only at its end.

We moved the label 20 units along the wire, away from the crossing. The netlists of both drawn cells were then compared with a hand-written netlist of the intended circuit, device by device, with a one-to-one map between net names. cml_div23 and cml_div2 match with no conflict.
