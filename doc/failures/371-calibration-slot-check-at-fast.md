# The calibration generator stopped on bench cycles' slot at fast

The generator was run a second time on benches locked, cycles and model by hand in a clean clone of commit 545405d, to move slow's stored code off 293, where bench locked read a flop lead of -1.51 ps against flop_lead's 1.0. It stopped before writing anything: bench cycles at fast read a slot error of 1 against bench locked's 0. Its lower side, code 412, sat one output period off the flop's zero (lead -197.71 ps, +6.37 ps once folded) and gave 3 wrong decisions, while the upper side (code 442, -6.29 ps) and bench locked (code 427, -0.24 ps) sat in the right slot.

The generator takes one slot error a corner and refuses records that disagree, so the stored calibration stays at the first run's codes (373 / 293 / 427). Not mended yet: why the ten-cycle run 15 codes below the stored code at fast ends a slot off.
