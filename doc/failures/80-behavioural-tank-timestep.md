# Behavioural tank stopped on "timestep too small"

The first behavioural loop (`benches/loop.py --behavioural` at tt) stopped within the first 50 ns with "timestep too small". Three things caused it. A B-source capacitor current written as C(band, code) times ddt(v) blew up at the first step, and ngspice's voltage-dependent capacitor failed later when the code changed. The divider's quadrature comparator took ddt of the tank through a high-gain tanh. Trap integration then rang on the ideal tank with the XSPICE bridges.

We now scale a fixed 1 pF through a B-source voltage (a Miller-scaled capacitor), sense the quadrature through a 10 fF and 50 Ohm differentiator, and set `xmu=0.4` in the behavioural library only.
