# Replica clock 51 ps late on the locked edge

In the first loop run at tt (bench loop, slot run at code 512) the flop's clock sat 51 ps (94 degrees at 5 GHz) after the nearest divided edge once the holds were counted, so tracking would have pushed the oscillator to the edge of lock. Runs at codes 452 and 572 moved the locked edge by only +22 and -36 ps, so the offset was in the replica, not in the detuning.

The injector's pulse_centre tap was the inverted third stage of its delay line, about one and a half stages after the middle of the pulse, and the replica adds its own copy of the NOR, driver and switch after the tap. The tap now comes from the first stage. That moved the replica 73 ps earlier, and the replica's trim capacitors were enlarged from 4.16 to 5.6 um to take back about 22 ps.
