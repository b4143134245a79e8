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
     - Bench ``model`` in ``signoff run``, row cold_start: the model's sequencer mirrors the RTL and starts cold at 26 references from 306.25 to 318.75 MHz in 0.5 MHz steps, from each of 16 slots, at tt, slow and fast. Bench ``logic``: cold starts at 306.25, 312.5, 318.75, 309.1 and 316.3 MHz, references outside every band (cal_fail), and free-running steps of fL + 1, 25 and 40 MHz in lock. The residual cases of fL + 5, 45 and 75 MHz after band search are not run as such; the logic's fine acquisition counts every cold start to within one count. The reset bench reaches cal_fail with the reference outside every band.
   * - 5
     - blocker
     - Moving the oscillator between slots by detuning hunts and is recaptured in a wrong slot.
     - The divider moves instead. A hold on cml_div23 swallows one 5 GHz cycle (200 ps).
     - ``make hold`` shows one hold moving div_i by one output period from 8 edge positions at tt. Bench ``logic`` aligns from all 16 starting slots, and bench ``loop`` runs the logic's alignment on transistors at tt.
   * - 6
     - blocker
     - The replica started from an edge of the pulse copy while the injected harmonic follows the pulse centre, and a ripple /4 added a second clock-to-Q.
     - The replica starts at the pulse_centre tap. tspc_div4 is a synchronous Johnson counter with one clock-to-Q. tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's extreme and no gate delay has to equal a quarter period. The replica is built from copies of the same circuits.
     - Row replica_error in bench ``model`` at tt, slow and fast, at the trim code nearest zero (see L5).
   * - 7
     - major
     - The spur ties the offset. -40 dBc at 318.75 MHz needs abs(df) at most 3.2 MHz, which is 5 ps with fL = 20 MHz.
     - Offset budget of 5 ps with mismatch.
     - Bench ``locked`` at tt, slow and fast: static_offset, spur and soa from one run, and the static_offset_with_mismatch_ps goal. The spur misses at every corner although the pulse sits within a few ps of the trough, because the pulse itself makes the spur (listed). The centring step that the fix held in reserve is built, with a 4-bit replica trim.
   * - 8
     - major
     - A 6 mA tail gives 0.12 mA at the sixteenth harmonic and about half the lock range.
     - 12 mA peak tail, limited AM at clk_out through tank_buffer and the output stage.
     - Bench ``model`` in ``signoff run`` prints the differential sixteenth-harmonic current at tt, slow and fast (superseded by findings 14 and L2: the current is now sized against the oscillator's swing). The lock_range row comes with the model.
   * - 9
     - major
     - A 256-cycle lock monitor misses beats under 39 MHz, and nothing recovers lock after a reference step.
     - 4096-cycle monitor window, and a return to fine acquisition on lock_lost.
     - Bench ``logic``: free-running steps of fL + 1, 25 and 40 MHz after lock give lock_lost within one window; fL + 1 and 40 MHz relock, 25 MHz realigns one slot late and ends in cal_fail (a listed miss). ``make test`` runs the monitor testbench and the return to fine acquisition.
   * - 10
     - major
     - When the reference stops, clk_logic stops and locked stays high.
     - A reference monitor on div_out clears locked and drops injection.
     - Bench ``logic``: reference gaps of 10 us and of 4 cycles after lock, locked falling within 100 ns and relock in 5.7 and 3.1 us. ``make test`` shows locked cleared 15 div_i cycles after the reference stops. Bench ``reset`` asserts reset in all 10 sequencer states.
   * - 11
     - major
     - A gear change that waits for strictly alternating decisions never happens with 3 cycles of loop latency.
     - Replaced by finding 15: the fast gear steps once every L decisions, and the gear change needs 64/(2L) sign changes with an excursion of at most 4 LSB.
     - track_filter's Icarus testbench (``make test``) checks the gear change and its absence during beats of 25 to 55 MHz. Bench ``logic`` changes gear at the logic's L = 9 and at L + 1. No logic bench case forces a 40 MHz beat (listed).
   * - 12
     - major
     - The bench table under-costs CI, which comes to about 60 minutes with the faults.
     - One locked run a corner serves three rows, the loop is preset within one slot, and faults aim at short benches.
     - The datasheet's run table gives each bench's CPU minutes and the whole run's. The whole run exceeds the 200 CPU minutes that CI may take, and the settling bench is kept out of CI for its cost (listed).
   * - 13
     - minor
     - At K = 128 the slow gear's bandwidth is about 97 kHz.
     - K = 192 by default.
     - K is a register with 192 as the default. Bench ``model``: rows tracking_bandwidth, ramp_rise and ramp_fall at tt, slow and fast.
   * - 14
     - blocker
     - A 0.9 V differential swing needs about 4.2 mA a side and breaks the 25 mW row, while the first cut's I16 at the swing that 2 mA gives makes fL about 43 MHz.
     - The swing stays what 2 to 2.5 mA a side gives (about 0.27 V a side) and I16 is sized against it, about 0.14 mA.
     - Bench ``model`` in ``signoff run``: i16_ma, fl_mhz_estimate and swing_v at tt, slow and fast (rows injection_current, injection_lock_range and oscillator_swing). fl_mhz_estimate misses at slow and is listed.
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
     - fL from bench ``model`` (row injection_lock_range) and a transistor beat run (``make lock_range``, 18.72 MHz at tt). Bench ``locked`` measures static_offset and the spur.
   * - 18
     - major
     - A CMOS edge into a copy of tank_buffer cuts the copy off, and its delay follows the CMOS edge over corners.
     - The copy's first stage sees an edge shaped like the tank's, or a 3-bit trim set by a centring step.
     - Bench ``model`` in ``signoff run``, row replica_error, at the trim code nearest zero at tt, slow and fast. ``make replica`` prints the error at every trim code. The centring step in the sequencer sets the trim at a cold start.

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
     - Bench ``model`` in ``signoff run`` runs the injector bench at tt, slow and fast, row injection_current (i16_ma at least 0.07 mA), so a dead injector fails the run.
   * - L2
     - blocker
     - With the pulse restored the first cut gave fL near 34 MHz, over the 30.6 MHz that lock_range allows, because I16 was sized without the oscillator's measured Iosc.
     - I16 sized against Iosc = V0/Rp (0.27 V a side over 273 Ohm), with load capacitors on the width cells so that the pulse holds its width at fast: 0.148 mA at tt.
     - Row injection_lock_range (15 to 22 MHz) in bench ``model``; ``make injector`` gives 21.20 / 16.35 / 15.56 MHz at tt / slow / fast with Iosc at band 3, while bench ``model`` takes Iosc at the band nearest 16 fref and misses at slow (listed). ``make lock_range`` runs the oscillator 36 MHz off centre and reads fL from the beat's fastest and slowest phase rates: 18.72 MHz at tt.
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
     - Row replica_error (within 2 ps) in bench ``model``, at the trim code nearest zero. pulse_centre now comes from a tap ahead of both width windows and leads the injected current, the replica drives a full-size stage into bb_flop's clock, and a 4-bit trim of binary cap_cmim on the gate-driver node covers tt, slow and fast (``make replica``: codes 0, 11 and 4). The trim does not reach zero at the crossings (listed).
   * - L6
     - serious
     - The DAC settled with an 86 ns time constant, and the fast gear, stepping on every decision, never reached the gear change with one more cycle of latency.
     - Local MSB drivers and a string of 2 kOhm units, and a fast gear that steps once every L decisions.
     - Row dac_settling (25.6 ns) in bench ``model``, which runs the DAC bench at tt, slow and fast: 16.5 / 18.7 / 14.0 ns on the ctrl lines. The varactor gates behind the capbank's bias resistors take 27 / 32 / 23 ns, which is listed. track_filter testbench at latencies 3, L and L + 1, with L + 1 a listed miss. The logic's default L is 9, which counts the gates' lag, and bench ``logic`` changes gear at L and L + 1.
   * - L7
     - serious
     - The loop bench measured the lead in a side run and chose the number of holds itself, and the loop cost 89 CPU minutes.
     - The loop deck drives only supplies, the reference, the resets and the straps of a stored calibration (band, code and trim on tie cells). ilcm_logic in d_cosim does the warm start: injection, slot alignment by holds and tracking. No side runs.
     - Bench ``loop`` in ``signoff run``: 12.10 ppm at tt in the clean-clone run of commit 53dc2f2. It takes 59 to 69 CPU minutes against the 30 planned (listed), because the warm start reaches tracking 228 ns in and the 64-cycle window follows the offset's settling (failure note on CI over its CPU time).
   * - L8
     - serious
     - 26.9 mW at tt against 25: the hold path drew 2.2 mA at all times, the replica 2.3 mA, the Colpitts 2.5 mA a side.
     - The hold path of cml_div23 draws nothing between holds, and the clock gate is gone (the divider chain from 7.05 to 5.10 mA at tt in ``make divider``).
     - Bench ``loop``, row power: 24.23 mW at tt in the clean-clone run of commit 53dc2f2. The replica now draws 2.25 mA at tt (``make replica``). A power table by block from one run is not built.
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
     - Injection is differential now. Bench ``locked`` counts ngspice's own SOA reports and every MOS device from its terminal voltages against its model card's limits.
     - Bench ``locked``, row soa, at tt, slow and fast. Four MOS devices exceed a model card's drain-to-body limit at fast by up to 32 mV (listed).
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
