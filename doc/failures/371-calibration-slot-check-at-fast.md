# The calibration generator stopped on bench cycles' slot at fast

The generator was run a second time on benches locked, cycles and model by hand in a clean clone of commit 545405d, to move slow's stored code off 293, where bench locked read a flop lead of -1.51 ps against flop_lead's 1.0. It stopped before writing anything: bench cycles at fast read a slot error of 1 against bench locked's 0. Its lower side, code 412, sat one output period off the flop's zero (lead -197.71 ps, +6.37 ps once folded) and gave 3 wrong decisions, while the upper side (code 442, -6.29 ps) and bench locked (code 427, -0.24 ps) sat in the right slot.

The generator takes one slot error a corner and refuses records that disagree, so the stored calibration stays at the first run's codes (373 / 293 / 427). Not mended yet: why the ten-cycle run 15 codes below the stored code at fast ends a slot off.

With the replica's front end redrawn, the hand runs of commit e5054e2 showed it again the other way round: at fast the lower side (code 412) read +10.88 ps in the slot of bench locked, and the upper side (code 442) +202.24 ps, one output period later. Each side starts from the operating point at its own code, so the drift before injection can leave its divider a slot away from bench locked's, while the loop itself never changes slot when the code moves.

Fix: the generator takes each side's lead in the slot nearest the flop's zero, records each side's slot, keeps the holds from bench locked alone, and refuses a side more than one slot away. bench cycles still folds both sides with one slot, so lock_sign at fast still counts the upper side's decisions as wrong.
