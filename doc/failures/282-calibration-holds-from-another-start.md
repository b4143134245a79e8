# Stored holds counted from another start

With the provisional calibration (holds 0, 2 and 0 at tt, slow and fast), bench locked from the defined start read flop clock leads of +202.6, -985.2 and +211.1 ps, so div_i sat one slot early at tt and fast and five slots late at slow, and the static offset at the flop's zero came out at 205.5, 975.9 and 215.9 ps. The holds in that file were chosen by hand together with a reset release time picked for each corner, so they count from a different start. In the slot nearest the flop's zero the lead was +2.55, -4.78 and +7.01 ps and the static offset 5.50, 5.54 and 11.77 ps.

The holds must be written by the calibration's generator from a settling run whose start matches the chain's: div_i one output period before the trough at the injected pulse, so one hold to the flop's zero when the replica matches. Bench locked prints lead_ps, slot_error and start_slot, so a calibration from another start fails the lead row instead of passing unseen.

With the divider start mended (failure note on the divider start) and the provisional file's holds of 1, 2 and 1 at tt, slow and fast, bench locked read start_slot -1 at tt and slow, lead +1.72 ps at tt and -201.9 ps at slow, where the settling runs' count of two holds is one short.
