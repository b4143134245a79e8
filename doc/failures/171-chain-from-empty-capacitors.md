# The chain did not start in 20 ns from empty capacitors

A 20 ns run of the whole chain at tt with the supplies ramped in 2 ns and `uic`, as the loop bench starts, still had 3 mV of swing on tank_p at 20 ns and almost no injected current. The injector's bias capacitors (cap_cmim of 20 and 30 um a side behind a 100 uA mirror) and the bias cell's own capacitors charge for tens of ns, so ten reference cycles in lock would have needed well over 60 ns of start-up first.

The locked and cycles decks now start from the operating point with DC supplies, so every bias, the varactor DAC and the varactor gates start settled. The oscillator then starts on the injected pulses themselves: at tt the swing is up within one reference cycle and the injection angle is within about 3 ps of its final value after 15 ns. The first plain Newton solve of the operating point meets a singular matrix in the replica's latches, which ngrun treats as a failure, so the decks set `.option noopiter` and go straight to gmin stepping. With KLU the dynamic gmin stepping failed as well, so the decks keep the default solver.
