# n window a runt from an unequally loaded stage

With the p window from taps 1 and 2 and the n window from taps 3 and 4 of an inverter line, stage 2 carried the pulse_centre tap besides its window tap, while stages 3 and 4 had one tap each. Stage 4 was therefore faster, the n window shrank to about 45 ps, and the n switch gate reached only 0.42 V (tt, hand deck with ideal sine sources on the tank). Every timing node now has exactly the same loads, with dummies where a node has nothing to drive.
