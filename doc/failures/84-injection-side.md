# Divider clocked on the wrong extreme of the tank

The divider was wired to clock at the positive peak of v(tank_p) - v(tank_n). The injector sinks its pulse from tank_p, and a sink is in phase with the tank voltage at the trough of tank_p, so that trough is the zero angle. Clocking at the peak would put the flop's zero half an output cycle (100 ps) from the lock point.

The divider level now feeds tank_n to the tank_buffer's first input, and the osc bench loads the tank the same way.
