# Oscillator start-up waited on the base bypass

With the bias starting from en, the start-up run of osc.py at tt still showed no swing after 40 ns. vbase carries the 2.4 pF base bypass of the core and was charged by one 50 uA mirror unit, which takes about 70 ns, and the single 50 fC kick at 0.3 ns had died away long before the core had any current. The bench also reported a start-up time of 0.27 ns, because a swing that never grew counted as settled.

The kick now also pulls vbase up through its own PMOS, and the start-up run gives a kick every 2 ns until 30 ns in place of noise. The bench now fails a start-up run, and any other run, whose final swing is under 50 mV a side.
