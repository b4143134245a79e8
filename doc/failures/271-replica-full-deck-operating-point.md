# No operating point for the replica's full deck

With DC supplies the full deck (tank sources, divider, injector, replica and sampling flop) found no operating point at tt: gmin and source stepping both failed on the bias cell's reference HBT. Nodesets of the bias cell's levels from the code run did not help, and a uic start from those levels failed at its first time point. Taking the deck apart showed two causes. The divider's latches need holding in one state with `.option noopiter`, as in the whole-chain benches, and the sampling flop clocked by replica_clk still stopped it, because the replica's output stage had no defined state.

The full run now holds the divider's latches, replica_clk low and the output stage's d7 high through the operating point, and converges at tt, slow and fast. Holding the replica's CML latches as well was tried and dropped, because it charged the converter copy's coupling 150 mV off, which moved r4 by 2.9 ps over the run. Left to balance, they start toggling within a fraction of a mV of the coupling's mean. The code deck, without the divider, converged at tt but not at slow, and holds the same output stage now.
