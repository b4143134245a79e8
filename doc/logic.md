# ilcm logic

The logic (`rtl/ilcm_logic.sv`) brings the oscillator into lock and keeps it there. It runs on clk_logic (the reference divided by 4, 12.8 ns at 312.5 MHz). Only two small parts run on div_i, the divided output: the edge counters of the frequency counter and the reference monitor, because div_i keeps running when the reference stops. The register map and the sequencer's state encoding are in doc/registers.md, and the header c/ilcm_registers.h is generated from it by `python3 scripts/registers.py`.

| Module | Job |
|---|---|
| sequencer | start-up states, waits and time-outs, slot alignment by holds, centring, status outputs |
| band_search | binary band search and fine acquisition by count, with injection off |
| freq_counter | 1.25 GHz cycles over 256 or 4096 reference cycles |
| track_filter | fast and slow gear from the flop's decisions to the DAC code |
| lock_detect | frequency and slot-slip monitor in LOCKED |
| ref_monitor | reference monitor in the div_i domain |
| registers | register bus, reset values from the straps |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_logic | in | 1 | reference / 4 |
| rst_n | in | 1 | asynchronous assert, released through two flops |
| div_i, div_q | in | 1 each | Johnson divide-by-4 pair at the reference rate, div_i leading |
| early | in | 1 | flop decision, asynchronous, retimed by two flops |
| cal_valid, cal_band, cal_code, cal_trim | in | 1, 3, 10, 4 | straps: stored calibration, reset values of WARM, BAND, CODE, TRIM |
| reg_addr, reg_wdata, reg_write, reg_read | in | 4, 16, 1, 1 | register bus |
| reg_rdata | out | 16 | register read data |
| band | out | 3 | capacitor bank |
| dac_code | out | 10 | varactor DAC |
| trim | out | 4 | replica trim |
| inj_en | out | 1 | injector enable |
| hold_en | out | 1 | hold path enable, high from INJECT to the end of the last alignment (INJECT, ALIGN and CENTRE) |
| hold | out | 1 | one clk_logic cycle high per swallowed output cycle |
| locked, lock_lost, cal_fail | out | 1 each | status |

## Warm start

A part with a stored calibration has cal_valid tied high, so WARM comes out of reset set. The sequencer spends one cycle in RESET and START_WAIT cycles in START with band, code and trim from the registers. It then enables injection and, in the same cycle, raises the code by the alignment offset. The oscillator locks straight at the offset's stationary angle, which puts the divided edge about 16 ps late in the right slot.

ALIGN reads the retimed decision LOCK_WAIT + DECISION_WAIT cycles after injection is enabled. An early read means the divided edge is still ahead, so a hold is issued and the next read comes DECISION_WAIT cycles after the hold falls. The first late read that follows an early one ends alignment. A late read with no early read before it also issues a hold, because a late slot is up to half a reference period behind and only a full turn of holds brings it back. A read after the 17th hold that does not end alignment gives CAL_FAIL: a first read just past the edge needs all 16 holds to come round (failure note on the alignment one hold short). The offset comes off as ALIGN ends and TRACK starts.

For example, the whole-loop run at tt starts from an operating point with the tank kicked, and the reference's phase against the kick leaves the divided edge one slot ahead. Injection comes on 46 ns into the run, the first read at 148 ns is early, one hold moves the edge by 195 ps, the next read is late and tracking starts at the stored code at 212 ns.

A warm start skips none of these waits. The flop is clocked once every 8 reference cycles (two clk_logic cycles) and its decision passes two retiming flops, so a read shows the phase of two to four cycles earlier. The first read must also wait for the offset's step to pass the varactor gates (about 27 ns) and for the lock, and a read after a hold for the swallowed cycle to reach the flop.

## Alignment offset

The offset must be near half the lock range, which is about 11 MHz at slow and 21 MHz at tt, so a fixed number of LSB is too large at one corner or too small at another. It is therefore counted in the band's own codes. Until the lock edges are known it is half of fL_min (15 MHz, the smallest lock range the design allows), that is 25 sixteenths of a count, through the slope of fine acquisition. Once centring has found both lock edges the offset becomes a quarter of their span, which is half the lock range at the corner itself. The second alignment, a slot slip in LOCKED and a return from TRACK all use the latest offset.

The slope is taken over the whole of fine acquisition, from the first count at code 512 to the long count at the end (see Cold start), because the first count is only known to one count and a short step would give a slope that is off by half. When the counts between the two ends differ by fewer than 6 short counts, FINE_GAIN stands in. For example, a run that started 8 counts fast and ended 128 codes higher, 1 long count fast, has a slope of 128 codes over 15 long counts, so the offset is 25 · 2 · 128 / (16 · 15) = 26 codes and the centre code moves up by 1 · 128 / 15 = 8 codes.

| Situation | Offset |
|---|---|
| warm start | 25 · FINE_GAIN / 16 |
| cold start, after fine acquisition | 25 · 2 · Δcode / (16 · Δlong counts) over the whole acquisition, or as a warm start when that spans fewer than 12 long counts |
| after centring | (upper edge − lower edge) / 4 |

## Tracking

In TRACK the tracking filter starts from the aligned code. Its fast gear steps one LSB every LATENCY cycles, and after a 64-decision window with enough sign changes and at most 4 LSB of excursion it drops into the slow gear (a ±SLOW_K accumulator). The slow gear makes the sequencer go to LOCKED, which asserts `locked` and arms both monitors. TRACK_LIMIT cycles in TRACK without the slow gear give CAL_FAIL.

A slot that alignment got wrong reads one sign only, so the fast gear walks away from the start code instead of settling. When it is more than twice the offset (half the edge span) from where TRACK started, the sequencer goes back to INJECT with the offset added to that start code and aligns again by holds. The TRACK_LIMIT count starts again with each entry into TRACK.

## Cold start

With WARM clear the sequencer searches the band with injection off and the code at 512. Each count waits SETTLE_WAIT cycles after a band or code change and then counts 1.25 GHz cycles over 64 clk_logic cycles (256 reference cycles), so the target is 1024 and one count is about 4.9 MHz at the output. A count above 1024 means the band is too fast and the search goes to a higher band number. Three counts of a binary search over bands 0 to 7 (starting at band 3) leave two neighbouring bands, one of which is still uncounted, and a fourth count takes it. The band whose count came nearest 1024 is kept.

Fine acquisition then moves the code by secant steps, the first one FINE_GAIN LSB per count of error (16 by default) and later ones from the slope of the last two counts, until a count lies within 1 of 1024. Four counts that never get there, or a code clamped at 0 or 1023 whose count is still out, give CAL_FAIL. A count within 1 of target still leaves the oscillator anywhere within ±4.9 MHz, which is as large as the alignment offset itself, so one more count is taken over 128 clk_logic cycles (target 2048, 2.44 MHz a count). The sequencer moves the code by that count's residual through the acquisition's slope, which leaves the code within about 2.5 MHz of target, and offsets it from there. The band and that code are written into BAND and CODE, and the sequence goes on through INJECT and ALIGN as in a warm start.

With CTRL.CENTRE set, a cold start centres the code and trims the replica after the first alignment. Tracking is frozen. Each edge search starts 1.5 offsets (0.75 fL_min) from the aligned code's centre, above it for the upper edge and below it for the lower one, and looks at the decisions for up to 32 cycles after LOCK_WAIT + DECISION_WAIT. Above the centre the decisions read late in lock and below it early, so a look of the side's own sign only is inside the lock range and arms the side. Once the side is armed, the first decision of the other sign is the beat, which ends the look at once. An unarmed look has to run its 32 decisions, because near the flop's zero a locked oscillator can dither, and any decision of the other sign makes it outside. The search steps out by 16 LSB while inside and in by 16 while outside until the edge is bracketed, then halves the bracket to 8 and 4 LSB and takes the edge in the middle of the last one.

Every look that is outside lets the oscillator slip, and the slip leaves the divider in any slot. The sequencer therefore goes back to ALIGN after such a look, waits 2 (LOCK_WAIT + DECISION_WAIT) cycles for the lock, finds the slot by holds and only then sets the code of the next look. Until the upper edge is known the holds are made at the centre code plus the offset, as in the first alignment. From then on they are made halfway between the centre code and the upper edge, where the right slot reads late by a third of the lock range's angle at every corner, so a first alignment that ended a slot off cannot carry into the lower search. Once both edges are known, the centre code is their midpoint moved by half their span times CENTRE_ANGLE / 128, the offset becomes a quarter of the span, and the slot is aligned once more. The trim then steps one at a time towards the flip of the decision at the centre code. The trim and the code are written into TRIM and CODE, and TRACK follows. CENTRE_LIMIT cycles in CENTRE give CAL_FAIL.

For example, with bench model's tt set at 306.75 MHz from slot 0 the fine code is 544 and the offset 25 codes. The upper search looks inside at 581, 597, 613 and 629, outside at 645, inside at 637 and outside at 641, so the upper edge is 639. The slot is aligned again at 591, halfway to that edge, and the lower search looks inside from 507 down to 459, outside at 443, inside at 451 and outside at 447, so the lower edge is 449. The centre code is 544 and the offset becomes 47 codes. This start locks at 17.98 us.

CENTRE_ANGLE corrects for the oscillator's amplitude. In-phase injection lifts the tank's amplitude, and a tank whose frequency moves with amplitude by S locks over a range whose midpoint sits at the angle θc = atan(2Q·S/f0), not at zero. Half the span times sin θc is the distance in codes from the midpoint to the zero angle, where the flop's zero belongs. Software writes sin θc in 128ths from the slope that bench model measures; the reset value of 0 makes no correction.

The hold path's tails are only needed while holds can come. `hold_en` is high in INJECT, ALIGN and CENTRE (the realignments within centring included) and low in every other state, so the path is off in TRACK and LOCKED. The transistor decks have no enable pin on cml_div23 yet, so `hold_en` is not wired there.

## Monitors

In LOCKED the frequency counter runs back-to-back windows of 4096 reference cycles (target 16384). An error of more than 2 counts ends lock.

The reference monitor watches a flop that clk_logic toggles every cycle. Its div_i side resynchronizes the toggle and counts div_i cycles between toggles. In lock a toggle arrives every 4 div_i cycles. After 11 quiet cycles beyond the synchronizer the flag rises, 15 div_i cycles after the last clk_logic edge in the monitor testbench. The flag clears `locked`, sets `lock_lost` and drops `inj_en` directly, since the sequencer has no clock while the reference is gone.

A slot slip is a different kind of loss. A reference phase hit, or a supply step near the lock edge, can move the divider to a neighbouring slot while the oscillator stays locked, so the output is still exactly 16 fref and no count sees it. The flop then reads one sign only, and the slow gear would walk the code towards the lock edge with `locked` high until the oscillator slips there. lock_detect therefore also counts clk_logic cycles of one retimed decision. In lock the slow gear turns the decision over at least every few SLOW_K cycles: the longest run we found in the model's cold starts and 1 ms thermal ramps with the tt, slow and fast sets is 2 SLOW_K + 12 cycles (396 at the default SLOW_K of 192), and the logic bench's holds of lock agree (394 at most, in the rising ramp). A run of more than 4 SLOW_K + 64 cycles (832 by default, 10.6 us at 312.5 MHz) is taken as a slip. The sequencer then clears `locked`, sets `lock_lost`, counts the slip in STATUS.SLIPS and goes to INJECT with the alignment offset added to the tracked code, as a warm start does, so ALIGN finds the slot again by holds and TRACK continues from the tracked code. No band search or count is needed.

For example, in the logic bench at tt a hit that leaves the divider a slot ahead clears `locked` 8.8 us after the hit, and one hold brings lock back at 10.4 us. A slot behind reads late, so it needs nearly a whole turn of holds and relocks at 13.5 us. The bench holds every slip case to 848 cycles from the hit to `locked` low and 20 us to lock again.

Either the frequency monitor or the reference monitor makes the sequencer leave LOCKED for FINE in the current band, which first takes a count at code 512 and then proceeds as a cold start's fine acquisition. `lock_lost` stays set until LOCKED is reached again. CAL_FAIL drops injection and holds band and code until reset or a write of CTRL.START. Illegal state encodings go to RESET.

## Frequency counter

The counter's window is 64 clk_logic cycles for the band search and fine acquisition, 128 for the long count at the end of fine acquisition and 1024 for the monitor. The whole count is the number of div_i edges, kept in Gray code in the div_i domain and sampled by clk_logic together with div_i and div_q through two flops. The pair gives the fraction: after a rising edge of div_i it reads 10, 11, 01, 00 for 0 to 3 quarters. The rising-edge count changes while div_q is low, so a sample with div_q low takes the whole count from a second counter on div_i's falling edge instead (plus one while div_i is high). Each counter is therefore read half a div_i cycle away from its own edge, and a sample never pairs a new fraction with an old whole count.

## Known limits

The midpoint of the two lock-edge codes is not the frequency centre where the DAC's gain differs on the two sides (failure note "Centring steps the trim in a slot that the edge search has slipped"). The edges are known to 2 LSB after the halvings.

The long fine count still leaves up to about 2.5 MHz, and the slope behind the offset carries the count's quantization too. On bench model's three sets of 2026-12-21, over the 28 references and 16 slots in the model, the first alignment's offset lay between 4.6 and 10.2 MHz below target and every first alignment ended in the right slot, but at tt the right slot's lead came within 0.6 ps of the flop's zero, because the replica's error at the strapped trim 8 (+6.8 ps) took most of the stationary angle; the present sets (replica error +4.34 ps at trim 8 at tt) were not run for these figures. A first alignment that ends a slot off is put right by centring's realignments halfway to the upper edge, or with CTRL.CENTRE clear by TRACK's return to alignment.

DECISION_WAIT of 4 after a hold assumes the flop clock falls just after a clk_logic edge, as in the core, where both come from the same reference edge. A flop clock just before a clk_logic edge needs 5.

At LATENCY 9 the gear rule asks for 4 sign changes in 64 decisions, which a slow beat can also show. The frequency monitor is then the guard.

The slip limit rests on the model's frequency tables, which have no flat DAC stretch. On a stretch where one code barely moves the angle, or in a temperature ramp faster than the slow gear's slope, a run in lock can pass the limit. The sequencer then aligns a slot that was right all along, which costs a whole turn of holds (the first read is late) and `locked` is low for a few microseconds, but the slot is kept.

## Verification

| Check | Command | What it shows |
|---|---|---|
| RTL tests | `python3 -m pytest -q tests/test_rtl.py tests/test_registers.py` | track_filter cases, frequency counts at known periods and at fraction boundaries, reference stop, register reset values and read-back, header up to date, synthesis without latches |
| reset bench | `python3 benches/reset.py` | every sequencer state reached in Icarus with the behavioural plant of tests/rtl/plant.sv, reset asserted in each, outputs counted for x and z |
| d_cosim bench | `python3 benches/logic_cosim.py` | the co-simulated logic behind the kit's buffers against the same RTL alone in Icarus, cycle by cycle |
| logic bench | `python3 benches/logic.py` | the logic in Icarus around the model's plant with the tt, slow and fast sets: cold and warm starts, all 16 starting slots at every corner, the hold path off in lock, reference loss, frequency steps, thermal ramps, one-slot phase hits after lock, and the longest run of one decision in lock against the slip limit |
| loop bench | `python3 benches/loop.py` | the whole transistor loop at tt, warm start from the stored calibration and an operating point with the tank kicked |

The behavioural plant steps Adler's equation every 100 ps with a lock range of 19 MHz and 0.3 MHz per LSB, places the replica clock just after a clk_logic edge and swallows an output cycle 0.5 ns after a hold rises. It is a test fixture and carries none of the characterised figures.
