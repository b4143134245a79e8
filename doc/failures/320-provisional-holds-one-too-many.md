# Provisional holds at slow one too many

The provisional calibration's two holds at slow leave bench locked's lead at -201.9 ps (clean-clone run of commit 97557c3), and the note on the stored holds read that as one hold short. It is one too many. A negative lead means div_i rises after the flop clock, and bench hold moves div_i 200.0 ps later with each hold, so the lead of a whole output period (200 ps at 5 GHz) comes from a slot after the flop's zero, slot error -1. The static offset at the flop's zero (192.7 ps) and flop_lead (-201.9 ps) at slow both came from that slot, not from the circuit.

Fix: bench locked and bench cycles read the slot from their own lead. The lead is folded by whole output periods into the slot nearest the flop's zero, flop_lead and static_offset are taken on the folded lead, and the slot error is printed as its own figure. The calibration's generator takes the holds from the chain's slot error, (stored holds + slot error) mod 16, so at slow the next calibration stores one hold.
