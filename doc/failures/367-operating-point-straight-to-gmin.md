# The chain's operating point failed at tt and slow on the redrawn capbank

Benches locked and loop solve the whole chain's operating point straight by gmin stepping (noopiter), because the first plain Newton solve meets a singular matrix in the replica's latches, and at fast they guide the bias cell with nodesets. With the redrawn capbank and DAC the start of bench locked (its pulse deck) failed at slow with code 297 and at tt with code 401. Dynamic gmin stepping, true gmin stepping and source stepping all failed, an HBT's temperature limiter received NaN, and the transient operating point stopped on a timestep too small. The same deck at slow solved with either the earlier DAC or the earlier capbank, and without noopiter it solved at tt code 320 and slow code 330 but failed at tt code 401, so the solve depended on the path rather than on one bad node.

Fix: the bias cell's nodes are set at tt and slow too, from operating points that solved, as at fast, and gmin stepping gets 500 iterations a step (itl1, itl6). That carried slow code 312, but bench locked then failed the same way at slow code 287 and bench cycles at 302, in the bias cell's HBT. The plain operating point, which ignores the .ic on the prescaler's latches, solved at every one of these codes. So the whole-chain benches (locked, cycles, agree, loop) now run their deck as it is, and where its operating point fails they solve the plain one first and run the deck again with every node set to it (ngrun.run_guided). The first attempt's log is kept as NAME_unguided.log.
