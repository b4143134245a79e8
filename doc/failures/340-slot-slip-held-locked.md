# A slot slip after lock kept locked high

The logic bench's new slot_slip cases, run against the RTL before lock_detect watched the decisions (LOGIC_FILTER=slot_slip, run folder outside the tree), moved the reference by one output period after lock at tt, slow and fast. All six cases kept `locked` high through the 20 us after the hit, with runs of one decision 1532 to 1594 cycles long and no alignment. In the three cases a slot ahead the divided edge stayed 185 to 199 ps ahead of the flop's clock and the slow gear had walked the mean offset 3.3 to 4.1 MHz off centre, over the spur budget. A slot slip keeps the output at exactly 16 fref, so the frequency monitor's count cannot see it, and nothing else in LOCKED looked at the flop. The six cases failed 27 checks in all.

Fix: lock_detect counts clk_logic cycles of one retimed decision while armed and reports a slip after more than 4 SLOW_K + 64 of them, about twice the longest run in lock over the model's cold starts and thermal ramps (2 SLOW_K + 12). The sequencer clears `locked`, sets `lock_lost` and goes to INJECT with the alignment offset on the tracked code, so ALIGN finds the slot again by holds. The same cases now relock within 10.4 to 13.5 us of the hit with every alignment on the right slot.
