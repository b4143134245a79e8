# Replica copy of cml_div2 followed its clock

In the replica, the half-scale cml_div2 copy first used the same AC-coupled clock as cml_div2. A unit run of the replica at tt showed its output rising on every edge of its clock instead of every second one. Its clock toggles at fref/2, and with a 1.2 ns coupling time constant the coupled clock decays to the bias within each half period, so both latches were half open.

The copy now takes its clock DC-coupled, with cap_cmim standing in for the coupling load. Its clock therefore sits 0.15 V higher than in cml_div2, which adds a few ps of systematic difference that the replica bench includes. The cml_to_cmos copy keeps its AC coupling and sees the same droop at fref/4.
