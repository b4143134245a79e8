# Bypass switches kicked the tap

The first resized string used 16u NMOS and 32u PMOS bypass switches, the PMOS twice as wide for equal on-resistance. On a one-LSB step (488 to 489) the tap dropped about 60 mV, three LSBs, within half a nanosecond and crept back through the tap's 32 kOhm, so ctrl[15] took 13.5 ns to return within one LSB at tt. A transmission gate only cancels its gate charge when both halves carry the same charge, and here the PMOS carried twice as much.

With equal widths the kick is gone, and a mid-segment one-LSB step stays within one LSB throughout. The price is on-resistance at mid-rail, where both halves are weak at 1.2 V. Ron in the shorted sections moves the tap, so the largest step grows:

| Switches, N/P | Largest step at tt | Step 479 to 480 settles in |
|---|---|---|
| 8u/8u | 36.8 mV | 14.1 ns |
| 12u/12u | 30.9 mV | 16.4 ns |
| 16u/16u | 28.0 mV | 18.9 ns |

We use 12u/12u. The first DAC's largest step was 29.8 mV at tt. These come from candidate netlists run through the testbench's decks at tt, schematic.
