# Initial condition on the tank forced an ampere into the coil

Starting the oscillator with `.ic v(tank_p)=vdd+0.05` and no `uic` holds the node during the operating point, and the coil from tank_p to vdd then carries 0.05 V over its series resistance, about 5e8 A in the behavioural tank. The run failed at the first step. With `uic` instead, the supplies and tie cells start from zero and the bridges see huge edges.

The loop bench now starts from a normal operating point and kicks the tank with a 100 uA, 200 ps current pulse from the bench. The kick stands in for the device noise that a transient lacks, and it flows only before the first reference edge.
