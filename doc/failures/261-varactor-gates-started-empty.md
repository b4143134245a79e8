# Varactor gates started empty

In the first settling run at tt the phase-domain oscillator started at code -0.5 and ran 30 MHz fast for the first 20 ns, although every varactor gate had an .ic at the DAC's settled level. The kit's cap_cmim has a 55 mOhm resistor in front of its capacitor, and with uic the capacitor's inner node starts at 0 V, so the gate node was pulled to the inner node's 0 V at the first step.

The deck now sets the .ic of both cap_cmim inner nodes of each gate line as well, and the gates start at the code's levels.
