# Tail devices saturated

With 0.4 V of headroom in vbase the core emitters sat at 0.38 V while the tail bases (ib_osc) sat at 1.0 V, so the tails ran with 0.62 V forward across base and collector. Seen in the operating point of osc.py at tt.

The headroom resistor now drops 0.55 V, putting vbase at 1.40 V and the core emitters at 0.53 V at tt.
