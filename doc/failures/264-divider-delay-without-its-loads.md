# Divider delay measured without div_i's loads

The settling bench's first trim choice at tt put the replica 34 ps late at trim 0, the shortest code: replica 479.5 ps from pulse_centre against 61.2 ps of injector delay and 384.0 ps from the tank_p trough to div_i. The divider delay came from the divider bench's deck, where div_i drives only 6 fF. In the core div_i also drives the sampling flop's input and the logic's input buffer, and the replica bench, which has the flop on div_i, gives about 410 ps. The injector's pulses on the tank's troughs moved the delay by less than 0.1 ps (384.0 ps with and without them).

The bench's divider run now has the flop and a kit buffer on div_i, as in the core. At tt the delay is 412.2 ps, and trim 0 leaves the replica 5.9 ps late.
