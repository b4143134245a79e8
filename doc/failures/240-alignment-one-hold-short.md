# Alignment one hold short

The model bench at tt (`python3 benches/model.py` at tt, schematic characterisation, MAX_HOLDS 16) gave cold_start_us = inf: one of its 416 cold starts, 310.75 MHz from slot 3, ended in CAL_FAIL. Fine acquisition ended at code 576 and injection came on with the 32-LSB offset. The first ALIGN read came while the lock was still settling and found the divided edge 1.2 ps late; the edge then settled 3.2 ps early in that same slot. So alignment held through the late half and the early half of the 16 slots, and after the 16th hold it was back in its first slot, read early again, and MAX_HOLDS = 16 turned that read into CAL_FAIL. The run's lead against time is in the model's trace (`model.loop.run` with trace=True).

MAX_HOLDS is now 17 in the sequencer and in the model's copy, a whole turn and one more. With the same parameters all 416 cold starts lock; the worst takes 20.13 us against the 20 us of cold_start, most of it in the centring step's 8-LSB edge search (about 11 us), which stays listed.
