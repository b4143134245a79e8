# Holds during start-up missed the slot

The first run of the new loop deck at tt applied seven holds from 22 ns, 8 ns high and 8 ns low. The oscillator and the divider bias were still starting at 22 ns, so the first hold did not move div_i by one slot, and the divider's state before the holds came out one slot earlier than in the hand runs without holds. The divided edge ended 419 ps ahead of the flop clock, two slots off, and the tracking filter stepped the code up all through the window.

Fix: the holds start at 40 ns, once the oscillator is locked and div_i is steady, and last 9 ns high and 9 ns low, above the 8 ns that cml_div23 needs. The same run showed a one-cycle step of the code to 512 at reset release, described in the note on the preset lost with enable high.
