# hold swallowed the wrong number of cycles

The first swallow circuit gated the input clock with g, the xor of two synchroniser taps one cycle apart. In benches/hold.py at tt, four of eight hold positions moved div_i 200 ps early instead of late. The sync latches (0.1 mA, 4 kOhm) and the xor put g's edges 100 to 130 ps after the start of the clock's low phase, so g sometimes fell after the clock had risen and let a runt edge through, which cml_div2 counted.

We moved the xor ahead of a final latch that is open only while the clock is low, and gave that latch 0.5 mA and 1 kOhm because it drives the gate's select pair. g now moves 40 to 60 ps into the low phase, and all eight positions move div_i by one input cycle.
