# Injector gave no pulse with pulse_centre on the first delay stage

The pulse_centre inverter (3u/1.5u) hung on d1, the first stage of the line whose taps also set the pulse width. d1 is a 1u/0.5u inverter, so it fell over about 250 ps, the NOR behind it gave a 0.88 V runt and the switch gate stayed under 25 mV. The injector as built gave no current pulse at all, and the whole loop could not lock.

The injector is now built so that no tap sits on a node that sets a width or a spacing. Each timing node (a, a2, b, b2) is driven by its own restoring inverter, sees the same loads as its twin (a dummy spacing-cell input on a2, a dummy centre tap on a), and pulse_centre has a small tap of its own on a2 with a buffer behind it. Run: `python3 benches/injector.py` at tt, slow and fast, schematic.
