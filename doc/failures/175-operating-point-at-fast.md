# No operating point for the chain at fast, code 590

The record run of the cycles bench at fast stopped at its second code (590): dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last at the bias cell's reference HBT (xqb). The same deck at code 560 had found its operating point by dynamic gmin stepping alone.

The chain decks now give the bias cell's nodes as `.nodeset` values at fast, taken from the operating point of the code-560 run. With them an operating-point run of the code-590 deck converged by dynamic gmin stepping, with ib_osc at 1.037 V as at code 560. tt and slow did not need them and have none.

The nodesets changed the divider latches' states at the operating point as well. In the record run at fast code 560 with them, div_i's nearest edge came 580 ps after the flop clock, where the same code without them had come 171 ps after it; at code 590 it came 35 ps before the clock. The reset release sets the slot only for a given operating point, so the fast presets' slot holds for the locked deck (+32 ps) but not for code 560 of the cycles deck, whose decision is then taken in the wrong slot.
