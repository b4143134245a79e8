# cml_div23 copy oscillated at fast

With the clock gate copy gone, the tank_buffer copy drives the cml_div23 copy's NMOS clock pairs directly. At 0.4 mA into 1 kOhm it gave 0.4 V of swing, and at fast (ff, -40 C) the clock pairs no longer steered the tail fully: both latches of the copy were partly open, the copy ran as a ring at about 2 GHz, and the replica's out toggled every reference cycle instead of every eighth (`ILCM_CORNER=fast python3 benches/replica.py`, schematic, replica_reference_cycles_per_edge = 1). tt and slow divided correctly. This is the same mechanism as in the cml_div2 copy earlier (failure note on the div2 copy late at fast).

The tank_buffer copy now runs at 0.5 mA into 1 kOhm (0.5 V), and the tail switch's current came down from about 0.66 to 0.29 mA (1.5u switch over 676 Ohm, 667 Ohm in RR0 for the same 0.19 V step at r0) to pay for it. The code run at fast divides by 8 again, and the replica draws 2.25 mA at tt.
