# The flop clock leads the centred divided edge

With the divider in the right slot, the flop clock (the replica's output at trim 8) comes 53, 44 and 32 ps after div_i at tt, slow and fast in the locked bench, with the injection angle within 1.1, 8.6 and 2.8 ps of the trough. The divided edge is then ahead of the clock, as if the oscillator ran fast. The decision therefore reads early over most of the lock range: in the cycles bench at slow both codes, 15 LSB either side of the preset, read early although their angles were -3.5 and -8.1 ps, at tt the code 15 LSB above the preset (angle -19.8 ps) read early too, and at fast code 590 (angle -1.6 ps) as well. The lock_sign row counts these as wrong decisions (1 of 2 at tt, 3 of 4 at slow, 2 of 2 at fast, where code 560 was also in the wrong slot).

Left alone in a long run, tracking would move the code until div_i meets the flop clock, 32 to 53 ps from the centre, which is near or beyond the lock edge. The replica's trim and its centring are meant to remove this lead. The benches ran with trim 8, because the trim codes for each corner were not final when the record runs were made.
