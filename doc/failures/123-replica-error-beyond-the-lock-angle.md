# No cold start locks at slow or fast with the present replica

The model's slow and fast sets carry the replica errors of bench replica (+273.5 ps at slow, +138.9 ps at fast). Modulo one output period these are +73.5 ps and -61.1 ps, while the stationary angle can move the divided edge by at most about 50 ps (a quarter of an output period). The flop's decision therefore has no zero inside the lock range, whatever slot ALIGN picks and whatever the trim (16 steps of 1.5 ps). Every cold start at slow and fast ends in CAL_FAIL, so cold_start_us is infinite and both ramp rows count the whole ramp.

This is the replica's own shortfall, listed on the pending list. With the replica error of each set replaced by exactly one output period (200 ps at trim 8, everything else unchanged), the model's cold start at 312.5 MHz locks in 15.3 us at slow and 16.2 us at fast, so the rows at slow and fast wait on the replica alone.
