# Centring trimmed the replica in the wrong slot

Centring found both lock edges, set the code to their midpoint and stepped the trim at once, then aligned the slot again (failure note "Centring steps the trim in a slot that the edge search has slipped" has the model's runs). Stepping past a lock edge makes the oscillator slip, and it locks again in another slot when the code comes back. The trim was therefore stepped against a divided edge a few hundred ps away, the decision never flipped and the trim ran to 15 (Icarus reset bench, cold start). The Python model showed the same run.

The order is now ALIGN, CENTRE (edges and midpoint), ALIGN again, CENTRE (trim at the midpoint), TRACK. The trim moves only the replica clock, so it cannot move the slot.
