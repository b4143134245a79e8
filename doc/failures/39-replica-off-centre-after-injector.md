# Replica off centre after the injector change

Hand runs of the loop deck at tt (tracking held in reset, codes 440 to 560, 110 to 130 ns) showed the flop clock's edge 50 ps after the divided edge at the lock-range centre once the right number of holds was applied. That is the edge of the lock range, so the tracking loop would have driven the oscillator out of lock. The replica still carried a copy of the first-cut injector's NOR and pulse inverter, whose delay has no counterpart in the new injector, where pulse_centre comes after the injected current.

Fix: the NOR and pulse inverter copies are removed, so pulse_centre drives the replica's gate driver directly (the clock moved 84 ps earlier, 38 ps past the centre the other way), and a 75 fF cap_cmim (CTRIM) on the switch gate delays it back. The value was set from hand runs at 20 and 40 fF (9 and 24 ps). This is a trim at tt only; the replica's error at slow and fast stays as the replica bench prints it.
