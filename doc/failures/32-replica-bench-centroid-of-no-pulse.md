# Replica bench took the centroid of a pulse that was not there

With the injector in the tree, the first replica bench printed injector_delay_ps = 361.8 at tt. The injector gave no pulse at all (the current into inj_p was the tank's 5 GHz current through the injector's own capacitance, 0.29 mA peak), and the bench's centroid window picked the positive half-cycles of that sine.

benches/replica.py now takes off the same current eight output cycles later, which removes the tank's own current and leaves only the pulse, and it stops with "no injected pulse" when the remainder stays under 0.5 mA or under ten times the residual. Until the injector delivers its pulse, the bench prints replica_error_ps = nan and fails. It still prints the replica's own delay, the divider path and divider_copy_error_ps (the replica from its first analog edge on, against the divider path), so the divider part of the replica can be matched on its own.
