Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, working concrete cases by hand; nothing was simulated in the review. A second reading of the plan later added five cases (R1 to R5). The table keeps each failing case, the fix, and the run that covers it. Where the part that a finding concerns is not built yet, the table says so and the item stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - blocker
     - Two stacked HBT levels do not fit under 1.425 V. A two-level CML latch leaves 0.16 V for the tail at tt and about -0.05 V cold at low supply, and emitter followers into a CML stage put its emitters below ground.
     - No cell stacks HBT pairs. Latches are single-level (HBT pairs over an NMOS clock pair and tail), and tank_buffer is coupled through cap_cmim with rppd bias. SOA warnings are switched on in every bench.
     - ``make divider`` prints each HBT's VCE and VBC and checks toggling at 5.1 GHz at slow and slow_cold and 4.9 GHz at fast and fast_hot_low. Every bench counts SOA warnings.
   * - 2
     - blocker
     - The coil had no centre tap, so the collectors had no DC path. A 100 Ohm feed drops the loaded Q to 3.9 and the start-up gain under 4 at slow.
     - coil_pi has a centre tap to vdd through its own bond wire and pad.
     - Bench ``osc`` prints collector_dc_mv (within 50 mV of vdd) and startup_ns at every corner.
   * - 3
     - blocker
     - Varactor gates on the tank's DC with wells on a 0 to 1.2 V control stay in accumulation, so the span is about 60 MHz against a 110 MHz band step and band_overlap is negative. Bank switches gated at 1.14 V reach a Con/Coff of only 1.6.
     - Varactor gates are coupled to the tank through cap_cmim and biased through rppd, so the control crosses the steep part of the C-V curve. Bank switch gates are driven from vdd through level shifters.
     - Bench ``osc``: range_low, range_high, band_overlap at every corner, and span_step_ratio_min (target at least 3).
   * - 4
     - blocker
     - A band-search residual of up to 75 MHz is outside the capture range, and about 40% of references never lock. No state times out.
     - Fine acquisition by count with injection off, to under fL/2, then injection. Every waiting state times out to cal_fail.
     - Not built yet: the sequencer, counters and the model's cold-start run come later.
   * - 5
     - blocker
     - Moving the oscillator between slots by detuning hunts and is recaptured in a wrong slot.
     - The divider moves instead. A hold on cml_div23 swallows one 5 GHz cycle (200 ps).
     - ``make hold`` shows one hold moving div_i by one output period from 8 edge positions. The logic's slot search is not built yet.
   * - 6
     - blocker
     - The replica started from an edge of the pulse copy while the injected harmonic follows the pulse centre, and a ripple /4 added a second clock-to-Q.
     - The replica starts at the pulse_centre tap. tspc_div4 is a synchronous Johnson counter with one clock-to-Q. The replica is built from copies of the same circuits.
     - ``make replica`` prints the replica delay minus (divider path plus injector delay) at tt, slow and fast.
   * - 7
     - major
     - The spur ties the offset. -40 dBc at 318.75 MHz needs abs(df) at most 3.2 MHz, which is 5 ps with fL = 20 MHz.
     - Offset budget of 5 ps with mismatch.
     - Not built yet: the ``locked`` bench (static_offset, spur, soa) comes with the corners.
   * - 8
     - major
     - A 6 mA tail gives 0.12 mA at the sixteenth harmonic and about half the lock range.
     - 12 mA peak tail, limited AM at clk_out through tank_buffer and the output stage.
     - ``make injector`` prints the differential sixteenth-harmonic current at tt, slow and fast. The lock_range row comes with the model.
   * - 9
     - major
     - A 256-cycle lock monitor misses beats under 39 MHz, and nothing recovers lock after a reference step.
     - 4096-cycle monitor window, and a return to fine acquisition on lock_lost.
     - Not built yet: lock_detect and its logic bench cases come later.
   * - 10
     - major
     - When the reference stops, clk_logic stops and locked stays high.
     - A reference monitor on div_out clears locked and drops injection.
     - Not built yet: ref_monitor and the Icarus reset test come later.
   * - 11
     - major
     - A gear change that waits for strictly alternating decisions never happens with 3 cycles of loop latency.
     - Gear change on at least 12 sign changes in 64 decisions with an excursion of at most 2(D+1) LSB.
     - track_filter's Icarus testbench (``make test``) checks the gear change and its absence during a slipping beat.
   * - 12
     - major
     - The bench table under-costs CI, which comes to about 60 minutes with the faults.
     - One locked run a corner serves three rows, the loop is preset within one slot, and faults aim at short benches.
     - The loop run's CPU time is recorded in the datasheet's run table. The whole run with faults is not built yet.
   * - 13
     - minor
     - At K = 128 the slow gear's bandwidth is about 97 kHz.
     - K = 192 by default.
     - track_filter takes K as an input with 192 as the default. The tracking_bandwidth and ramp rows come with the model.
   * - R1
     - blocker
     - No block supplies the quarter period between the pulse centre (on the tank's peak at zero angle) and the zero crossing that clocks the divider. Made up with gate delay, it moves 12 ps over corners.
     - tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's peak and no gate delay has to equal T0/4. The replica carries copies of the injector's gate and tail switch, and takes the injector's delay line after its first stage.
     - ``make divider`` prints the delay from the tank extreme to div_i, and ``make replica`` the replica's error, at tt, slow and fast. The loop bench prints the flop clock's residual lead on the locked edge at tt. The replica misses its 2 ps at slow and fast, which is listed on ``signoff/pending``.
   * - R2
     - major
     - A +fL/2 offset during slot alignment makes the right slot read early, so the search stops one slot late.
     - The offset must be -fL/2, after bringing abs(df) under fL/4 with a 512-cycle count.
     - Not built yet: the rule is in the sequencer's entry on ``signoff/pending``.
   * - R3
     - major
     - A hold pulse from the logic lasts 64 output cycles, and a modulus-level /2/3 swallows about 21.
     - One rising edge of hold swallows one input cycle, through a synchronizer and one-shot inside cml_div23.
     - ``make hold`` sweeps the hold edge over 8 positions of a divider cycle at tt.
   * - R4
     - major
     - The whole count and the div_i/div_q fraction change together, so a sample can read four counts low.
     - A second copy of the whole count on div_out's falling edge, selected by the sampled fraction.
     - Not built yet: the rule is in freq_counter's entry on ``signoff/pending``.
   * - R5
     - major
     - Slot alignment needs 16 holds when it starts in the right slot, and only 15 are allowed.
     - Allow 16 holds and run the logic bench from all 16 starting slots.
     - Not built yet: the rule is in the sequencer's entry on ``signoff/pending``.
