# Replica could not start from a tap after the current

pulse_centre came from the n window's timing node (a2), 77 ps after the injected current's centre at tt and 116 ps after it at slow (benches/replica.py, schematic). The replica starts from that edge, so it would have had to be shorter than the divider path it copies. It was instead one output period longer, and that extra period was made of CMOS and RC delay that scales with the corner: the replica error read +198, +274 and +139 ps at tt, slow and fast, which is -2, +78 and -65 ps once whole output cycles are taken off. No trim of a few tens of ps covers that.

pulse_centre now comes from a small tap on `a`, ahead of both windows, and the old tap on a2 became the dummy that keeps the two nodes' loads equal. The current now comes after pulse_centre (centre_to_current_ps = 55.7, 79.1 and 41.4 at tt, slow and fast with `python3 benches/injector.py`), and the replica's own front end (gate driver, tail switch and r0) follows it within a fraction of a ps between tt and slow (75.8 against 54.7 ps at tt, 106.4 against 85.0 ps at slow). The remaining replica error is the divider copy's, and the trim takes it up.
