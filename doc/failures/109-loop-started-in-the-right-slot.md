# Loop deck started in the right slot

The first clean-clone run after the replica got its trim and a full-size output stage stopped bench loop by hand, and a run of the same deck at tt (`python3 benches/loop.py`, 520 ns) showed why: the logic issued six holds and had not started tracking by the end of the run. With the first reference edge at 3.0 ns the divider came up in the right slot, which reads late by 16 ps with the alignment offset. Slot alignment stops only on a late read that follows an early one, so it held on through the late slots towards the next early read, 64 ns a hold.

The replica's clock now comes about 50 ps earlier than when the reference phase was chosen, which moved the starting point across the slot boundary. The deck's first reference edge moved to 3.2 ns, one output period later, which leaves the divider one slot ahead of the right one, so a single hold ends alignment.
