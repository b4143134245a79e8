Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, working concrete cases by hand; nothing was simulated in the review. The table keeps each failing case, the fix, and the run that covers it. Where the part that a finding concerns is not built yet, the table says so and the item stands on ``signoff/pending``.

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
     - ``make divider`` prints each HBT's VCE and VBC and checks toggling at 5.1 GHz at slow and slow_cold and 4.9 GHz at fast. Every transistor bench counts ngspice's SOA warnings; the flop deck prints none.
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
     - ``make hold`` shows one hold moving div_i by one output period from 8 edge positions at tt. The loop deck applies a fixed count of holds; the logic's slot search is not built yet.
   * - 6
     - blocker
     - The replica started from an edge of the pulse copy while the injected harmonic follows the pulse centre, and a ripple /4 added a second clock-to-Q.
     - The replica starts at the pulse_centre tap. tspc_div4 is a synchronous Johnson counter with one clock-to-Q. tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's extreme and no gate delay has to equal a quarter period. The replica is built from copies of the same circuits.
     - ``replica`` bench in ``signoff run``, row replica_error, at tt, slow and fast. It misses (see L5).
   * - 7
     - major
     - The spur ties the offset. -40 dBc at 318.75 MHz needs abs(df) at most 3.2 MHz, which is 5 ps with fL = 20 MHz.
     - Offset budget of 5 ps with mismatch.
     - Not built yet: the ``locked`` bench (static_offset, spur, soa) comes with the corners.
   * - 8
     - major
     - A 6 mA tail gives 0.12 mA at the sixteenth harmonic and about half the lock range.
     - 12 mA peak tail, limited AM at clk_out through tank_buffer and the output stage.
     - ``injector`` bench in ``signoff run`` prints the differential sixteenth-harmonic current at tt, slow and fast (superseded by findings 14 and L2: the current is now sized against the oscillator's swing). The lock_range row comes with the model.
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
     - Replaced by finding 15: the fast gear steps once every L decisions, and the gear change needs 64/(2L) sign changes with an excursion of at most 4 LSB.
     - track_filter's Icarus testbench (``make test``) checks the gear change and its absence during beats of 25 to 55 MHz.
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
   * - 14
     - blocker
     - A 0.9 V differential swing needs about 4.2 mA a side and breaks the 25 mW row, while the first cut's I16 at the swing that 2 mA gives makes fL about 43 MHz.
     - The swing stays what 2 to 2.5 mA a side gives (about 0.27 V a side) and I16 is sized against it, about 0.14 mA.
     - ``injector`` bench in ``signoff run``: i16_ma and fl_mhz_estimate at tt, slow and fast (rows injection_current and injection_lock_range); bench ``osc`` swing_v (row oscillator_swing).
   * - 15
     - blocker
     - With a decision latency of about 5 cycles a fast gear that steps on every decision dithers in runs of 2L-1, so the fixed 12 sign changes never come.
     - The fast gear steps once every L decisions, and the gear change needs 64/(2L) sign changes with an excursion of at most 4 LSB.
     - track_filter testbench (``make test``) at loop latencies 3, L and L+1. The L+1 case is a listed miss.
   * - 16
     - serious
     - A larger swing puts the trough near 0.62 V, so a sinking injector saturates and the core's VCE passes 1.6 V.
     - The lower swing of 14, the pulse current set by degenerated sinks mirrored from ib_inj, and differential injection.
     - ``injector`` bench prints the pair's peak VBC and VCE with the pulse on the trough at every corner.
   * - 17
     - major
     - The spur budget is in frequency (3.06 MHz at 306.25 MHz), and the T0/4 term is 1.0 ps, not 0.5.
     - fL designed at 15 to 22 MHz, replica 2.0 ps, centre 1.0 ps.
     - Not built yet: the ``locked`` bench (static_offset, spur).
   * - 18
     - major
     - A CMOS edge into a copy of tank_buffer cuts the copy off, and its delay follows the CMOS edge over corners.
     - The copy's first stage sees an edge shaped like the tank's, or a 3-bit trim set by a centring step.
     - ``make replica`` prints replica_error_ps at tt, slow and fast. The shaped first stage is built; the error still misses (see L5).

Review of the first loop
------------------------

The first whole transistor loop did not lock at tt. It was read as a designer reads a loop at a review (netlists, benches, waveforms and documents), and the plan was revised after it (findings 14 to 18 above come from one more reading of the revised plan). Each row below gives the failing case, the repair that was made, and the run that covers it. Where a repair is not made yet, the row says so, and the item stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Repair
     - Test or run
   * - L1
     - blocker
     - The injector gave no pulse. A pulse_centre inverter on the weak first stage of the width-setting line turned the pulse into a runt, so I16 was zero and the lock range as built was zero.
     - The injector was designed again (differential sinks mirrored from ib_inj, foot-starved width and spacing cells). pulse_centre is a buffered tap with dummy loads, so no tap loads the width-setting line.
     - ``injector`` bench in ``signoff run`` at tt, slow and fast, row injection_current (i16_ma at least 0.07 mA), so a dead injector fails the run.
   * - L2
     - blocker
     - With the pulse restored the first cut gave fL near 34 MHz, over the 30.6 MHz that lock_range allows, because I16 was sized without the oscillator's measured Iosc.
     - I16 sized against Iosc = V0/Rp (0.27 V a side over 273 Ohm): 0.133 mA at tt.
     - ``injector`` bench, row injection_lock_range (15 to 22 MHz): 19.2 / 16.2 / 13.6 MHz at tt / slow / fast, so fast misses and is listed. Hand runs of the loop deck at codes 440 to 560 (tracking off, replica before its trim capacitor) show the divided edge moving 0.49 ps per LSB near the centre, which matches fL of about 19 MHz at tt. A run past the lock edge that shows the beat was not made.
   * - L3
     - serious
     - A sinking injector locks with its collector at the tank_p trough, where the first cut's HBT saturated, and its current came from a switch in triode that doubled fL over corners.
     - Degenerated NMOS sinks mirrored from ib_inj under an npn13G2 pair whose base sits at 0.9 vdd, and one pulse into each side. The bench puts the pulse on the tank_p trough at the oscillator's swing.
     - ``injector`` bench: pair VBC peak 0.23 / 0.13 / 0.25 V and VCE peak 1.32 / 1.18 / 1.39 V at tt / slow / fast. The sinks run partly in triode (failure note on switch headroom), which is listed.
   * - L4
     - serious
     - The divider bench timed the chain from the tank_p peak while the chain toggles at the trough, so its delays carried half an output cycle, and the replica bench wrapped its error into one slot.
     - ``measure/timing.py`` takes the troughs of the tank's fundamental; the replica bench no longer wraps.
     - ``tests/test_timing.py`` feeds a sine of known phase, which the old timing fails. ``make divider``: 387.3 / 504.8 / 297.1 ps at tt / slow / fast.
   * - L5
     - serious
     - The replica cannot track the divider over corners: +33 ps at slow and -20 ps at fast before the loop trim.
     - The copy's first stage now sees an edge shaped like the tank's, and the latch copies run at the real cells' densities. The replica's copy of the first-cut injector's NOR was removed, and a fixed trim capacitor (CTRIM) was set at tt by hand runs of the loop deck.
     - ``replica`` bench in ``signoff run``, row replica_error (within 2 ps). It misses at every corner and is listed; the injector's pulse_centre now comes after the injected current, which no copy of the path can follow over corners.
   * - L6
     - serious
     - The DAC settled with an 86 ns time constant, and the fast gear, stepping on every decision, never reached the gear change with one more cycle of latency.
     - Local MSB drivers and a string of 2 kOhm units, and a fast gear that steps once every L decisions.
     - ``dac`` bench in ``signoff run``, row dac_settling (25.6 ns): 16.5 / 18.7 / 14.0 ns at tt / slow / fast on the ctrl lines. The varactor gates behind the capbank's bias resistors take 27 / 32 / 23 ns, which is listed. track_filter testbench at latencies 3, L and L + 1, with L + 1 a listed miss.
   * - L7
     - serious
     - The loop bench measured the lead in a side run and chose the number of holds itself, and the loop cost 89 CPU minutes.
     - The loop deck drives only supplies, the reference, reset and constants: band, a code written in the deck, and a fixed count of holds. The tracking filter does the rest. No side runs.
     - Bench ``loop`` in ``signoff run``: 28.2 CPU minutes at tt.
   * - L8
     - serious
     - 26.9 mW at tt against 25: the hold path drew 2.2 mA at all times, the replica 2.3 mA, the Colpitts 2.5 mA a side.
     - The hold path of cml_div23 draws nothing between holds, and the clock gate is gone (the divider chain from 7.05 to 5.10 mA at tt in ``make divider``).
     - Bench ``loop``, row power: 25.71 mW at tt. The replica still draws 3.3 mA (``make replica``), which is listed. A power table by block from one run is not built.
   * - L9
     - moderate
     - tank_buffer's sense stage was biased at the sense capacitor's peak current, so it cut off at large swing.
     - Biased at 0.4 mA, twice the peak at the largest swing.
     - ``make divider`` prints the smallest sense VBE: 0.786 / 0.697 / 0.846 V at tt / slow / fast, and the buffer delay moves 1.5 ps from 0.20 to 0.35 V a side.
   * - L10
     - moderate
     - The latch tails saturated at slow_cold (VCE 0.08 V, VBC 0.78 V).
     - NMOS tails mirrored from ib_cml in both dividers.
     - ``ILCM_CORNER=slow_cold make divider``: lowest HBT VCE 0.40 V, highest VBC 0.44 V, divides at 5.1 GHz. ``make hold`` at slow_cold still misses its 2 ps phase check while hold is high, which is listed.
   * - L11
     - moderate
     - Bank switches of 18.6 / 32.3 / 11.7 Ohm give a start-up gain of 1.24 at slow against 2.
     - Not made yet: the capbank is the block that is drawn next, and its switches are resized there.
     - Listed on ``signoff/pending``.
   * - L12
     - moderate
     - The single-ended pulse pushed the core's VCE near 1.6 V, and MOS devices were left out of the SOA count.
     - Injection is differential now. The MOS count from terminal voltages belongs to the locked bench, which is not built yet.
     - Listed on ``signoff/pending``. The cell benches check peak MOS terminal voltages from their waveforms.
   * - L13
     - style
     - No schematic had a wire, and four were written by Python scripts.
     - All 14 leaf schematics are drawn by hand in signal-flow order with wires, and the schematic writers are deleted.
     - Eight redrawn cells netlist to the same devices and nets as before; the others changed with their repairs.
   * - L14
     - serious
     - Measurement code had no tests, and nine of 26 mutations of measure/ survived.
     - One crossings function and one netlist reader in measure/, and every function there has a known-answer, both-orders and garbled-input test.
     - ``make test``. 57 hand-made mutations of measure/ and the flop post script were each caught by a test (mutants kept outside the repository).
   * - L15
     - moderate
     - Documents quoted block figures from older netlists, ``make plots`` lacked matplotlib, the README named missing folders, and the CI aim was not recorded.
     - Figures are from runs of the committed netlists and name the run; matplotlib is in requirements.txt; the run table gives each bench's CPU time.
     - README and datasheet.
