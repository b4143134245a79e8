# Bench locked could not write its record on the redrawn capbank

Bench locked saves every MOS terminal's voltage for its SOA figure. The redrawn capbank puts varactor sources and drains on the nets ctrl[0] to ctrl[15], so the list held v(xcore.xosc.ctrl[0]) and its like. ngspice reads the brackets as an index into a vector named xcore.xosc.ctrl, found none, and the write after the run failed with "no writable vector found", so the bench stopped at every corner.

Fix: bench locked quotes a bracketed node in its save and write lines ("xcore.xosc.ctrl[0]"), and the raw reader names the vector ngspice then writes, v("xcore.xosc.ctrl[0]"), as v(xcore.xosc.ctrl[0]).
