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
   * - 19
     - blocker
     - A fine string spanning only the steep part of C(V), with the coarse segments at the rails, leaves about 14 LSB (3.8 MHz) on one code at every segment boundary, and the loop dithers across that jump.
     - Every code moves the frequency by about the same step: taps spaced by C(V) along a rail-to-rail string, or a separate fine varactor over its whole C(V) with coarse steps that overlap by 30%.
     - Made: the varactors take the ctrl line on their sources and drains, with their gates biased at two staggered fixed levels, so that every line's C(V) is nearly straight over its gnd to 0.45 vdd_logic swing, and the fine string spans one coarse swing. Bench ``model`` composes the frequency at every code and holds the gain ratio (at most 3) and the largest step (at most twice the mean) as rows dac_gain_ratio and dac_step_ratio at tt, slow and fast.
   * - 20
     - blocker
     - The spur budget added its terms as powers, but they are tones at fref locked to the pulse and add as amplitudes at their worst phase (-35.9 dBc all in phase).
     - Terms add as amplitudes: slope, residual offset and output chain budgeted so, and bench ``locked`` fits the spur against fL and slope.
     - Not made yet: the slope, the pulse and the output chain are mended with the tuning element and the injector. Bench ``locked`` prints the spur at the stored calibration at every corner (-31.8 / -33.1 / -33.2 dBc at tt / slow / fast in the clean-clone run of commit 7ce32bd). Listed (spur).
   * - 21
     - blocker
     - Injection lifts the amplitude, so with a slope S the lock range's midpoint sits at θc = atan(2Q·S/f0), which neither the model nor the settling run carried, and a static offset read at a hand preset says nothing of the spur at the loop's equilibrium.
     - Whole-chain benches start from a stored calibration that ``scripts/calibration.py`` writes from a named run of benches ``locked``, ``cycles`` and ``model`` (row SR3 below), and bench ``locked`` prints the flop clock's folded lead on div_i (row flop_lead, at most 1.0 ps) and its slot error (row flop_slot), so a stale calibration fails. The amplitude state of the model and centring's θc correction are not made yet.
     - Bench ``locked`` at every corner (lead +1.72 / -201.9 / +2.88 ps at tt / slow / fast in the clean-clone run of commit 7ce32bd, missed and listed; at slow the provisional calibration's holds are one too many, row SR3; +1.72 / -0.68 / +2.88 ps at the generated calibration by hand). Bench ``settle`` at every corner (no slow gear by 1000 ns at any corner in the clean-clone run of commit 7ce32bd, nor by 2000 ns by hand, so no freq_error_ppm; lock_corners listed). Amplitude state and θc listed (model_amplitude_state).
   * - 22
     - major
     - A slot slip after locked keeps the output at exactly 16·fref, so no count sees it, and the slow gear walks the offset to the lock edge with locked high.
     - Made: lock_detect counts the clk_logic cycles in LOCKED over which the flop's decision keeps one sign, and a run longer than 4·SLOW_K + 64 cycles (832 at the default SLOW_K of 192, about twice the longest run of 396 found in lock in the model's cold starts and thermal ramps at tt, slow and fast) ends lock. The sequencer clears locked, sets lock_lost, and aligns the slot again by holds from the tracked code, with no band search; STATUS.SLIPS counts the slips. TRACK going back to alignment when the fast gear runs far from its start is not made (listed, align_offset).
     - Bench ``logic``: six slot_slip cases, a one-slot phase hit ahead and behind after locked at tt, slow and fast (locked falls within 848 cycles, alignment by holds ends on the right slot, SLIPS reads 1, lock again within 20 us); against the RTL before the change all six failed. ``tests/test_model_logic.py`` and the model's replay against the RTL through a slip (failure note on the slot slip held locked).
   * - 23
     - major
     - The CI budget added up to 217 CPU minutes, but the loop needs about 390 ns from reset through one hold and the 64-cycle window (about 44 minutes, not 32), and a settling run with transistor injector, replica, flop and DAC could not be assumed at 6 minutes.
     - Loop at 40 minutes. Settle measured at one corner before its share was fixed. The whole of CI near 225 CPU minutes, recorded in the datasheet's CPU table from a clean-clone run.
     - The datasheet's CPU table from the clean-clone run of ``.ci/run`` of commit 83e67f1 (144.4 CPU minutes of user time, 29.7 minutes on 8 cores). Bench ``loop`` takes 27.0 CPU minutes at tt in that run (46.7 by hand beside five other runs). Bench ``settle`` takes 10.5 to 11.3 CPU minutes a corner at 1000 ns in CI (29 to 41 by hand at 2000 ns before its runs held the bias lines, beside other runs).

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

Review of the calibrated loop
-----------------------------

The calibrated loop locked at tt and ran every row at three corners, but the spur, the lock range at slow, the flop's decisions at slow and fast and some cold starts missed. A second reading of it (netlists, benches, logic, model and pending list, with runs of the locked, injector, osc and agree decks and of the model's cold starts) traced these to the tuning element, the tank's frequency against amplitude, the injector's timing and the calibration, and found the benches too costly for CI. Rows R8 to R11 and R14 are mended here. The others are the next repairs, made before the capbank is drawn, and each stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Repair
     - Test or run
   * - R1
     - blocker
     - The varactor DAC barely tunes near every 64-code boundary: 0.05 MHz a code over codes 371 to 401 at slow band 0 against 0.30 to 0.36 elsewhere, 0.02 over 560 to 590 at fast band 7. The slow and fast presets sat there.
     - Made with finding 19: lines on the varactors' sources and drains over gnd to 0.45 vdd_logic, gates at staggered fixed biases, and string resistors that carry their bypass gates' on-resistance.
     - Bench ``model`` rows dac_gain_ratio and dac_step_ratio; ``make loop_corners`` (the whole transistor loop run to lock at slow and fast).
   * - R2
     - blocker
     - The tank's frequency falls with amplitude (-67 MHz per unit over the decay from +30%), set by the Colpitts divider shunted by the emitters' large-signal conductance. That sets most of the -31.7 dBc spur at tt.
     - Not made yet: feedback fraction, tail and divider capacitance together at every corner, with start-up gain kept.
     - Listed (spur, amplitude_slope).
   * - R3
     - major
     - Pulse width and p-to-n spacing follow gate delay (90 / 140 / 62 ps and 111 / 145 / 88 ps at tt / slow / fast), so fL is 11.3 MHz at slow.
     - Not made yet: both edges from the reference edge, width and spacing from starved cells biased by a DLL.
     - Listed (injection_lock_range, lock_range, pulse_dll).
   * - R4
     - major
     - tspc_div4 hangs on the injector's ref_clk, so ref_clk's delay repeats with period 4 (-38.9 dBc at fref/4).
     - Not made yet: ref_buffer gets a second output for the logic's divider. Bench ``locked`` now prints the fref/4 spurs.
     - Bench ``locked`` at every corner (-38.7 / -45.6 / -41.1 dBc in the clean-clone run of commit 7ce32bd). Listed (ref_div).
   * - R5
     - minor
     - The CML bias line dips 5.2 mV a reference period, and the single-ended chain after output_buffer turns amplitude into duty and phase.
     - Not made yet: own bias leg and decoupling, a differential limiter.
     - Listed (output_chain).
   * - R6
     - major
     - Supplies are ideal in the whole-chain benches.
     - Not made yet: a package model and drawn decoupling.
     - Listed (package_model).
   * - R7
     - major
     - Five MOS devices exceed the model card's 1.6 V at fast: the bank switches' level-shifter node carries RF, and the replica's LV device sees vdd.
     - Not made yet: series rppd at each switch gate, the replica's device moved to HV or cascoded.
     - Bench ``locked``, row soa (1 / 0 / 7 at tt / slow / fast in the clean-clone run of commit 7ce32bd). Listed (soa).
   * - R8
     - major
     - static_offset and spur were read at codes picked by hand runs. The flop clock led div_i by +9.3 / +5.1 / +0.2 ps at tt / slow / fast in the same runs, so the tracking's own equilibrium sat elsewhere.
     - Bench ``locked`` starts from the stored calibration, runs the chain alone at the stored code, and gives static_offset as the injection angle at the flop's zero (the angle less the flop clock's lead on div_i, plus half the limit cycle). It prints the lead for its own row (at most 1.0 ps), so a stale calibration fails.
     - Bench ``locked`` at every corner (static_offset 4.84 / 192.7 / 7.71 ps in the clean-clone run of commit 7ce32bd; at slow the provisional calibration leaves div_i one slot off, listed with the lead row).
   * - R9
     - major
     - lock_count bounds the frequency only to fref/10 over ten cycles.
     - Bench ``cycles`` prints the injection angle's drift over its ten cycles, held at 2 ps by its own row. The cause of the slow drift in bench ``locked`` is not found yet.
     - Bench ``cycles`` at every corner (4.56 / 2.58 / 1.36 ps in the clean-clone run of commit 7ce32bd, missed at tt and slow, listed). Listed (angle_drift).
   * - R10
     - blocker
     - CI took 364 CPU minutes (88 minutes on 8 cores) before the layout, the flow, the settling runs and three faults.
     - Whole-chain benches start from an operating point with the tank kicked, the replica's runs start from an operating point, ISF and .noise run at slow alone, bench ``locked`` drops the tracking filter, every bench runs its ngspice runs one after another, and every bench's ``minutes`` is at most twice its share.
     - The datasheet's CPU table from the clean-clone run of ``.ci/run`` of commit 83e67f1 (144.4 CPU minutes of user time, 29.7 minutes on 8 cores).
   * - R11
     - blocker
     - lock_corners did not run in CI, and the hand runs with a 5 GHz behavioural tank cost about 60 CPU minutes a corner and never settled.
     - Bench ``settle``: a phase-domain oscillator and dividers fitted in the bench's own runs at the corner, the injector, reference buffer, replica, flop and DAC as transistors, the logic in d_cosim, each corner's own trim.
     - Bench ``settle`` at tt, slow and fast (11.0 / 10.5 / 11.3 CPU minutes a corner with the bias lines held at their operating point, no slow gear by 1000 ns in the clean-clone run of commit 83e67f1, so no freq_error_ppm; lock_corners and settle_cpu listed, and rows S1 and S2 below).
   * - R12
     - blocker
     - Centring's down-edge look runs in whatever slot the up-edge's slip left, so some starts end in cal_fail (8 of 16 slots at fast, 309.75 MHz).
     - After every look that made the oscillator slip, the slot is aligned again by holds before the next look, and an armed look ends at the first beat decision.
     - Bench ``model``'s cold starts from all 16 slots over the reference grid and two references off it (448 starts a corner, none failed at tt, slow or fast, the clean-clone run of commit 980eb7a), and bench ``logic``'s slot cases at every corner's set.
   * - R13
     - blocker
     - The alignment offset is a fixed 32 LSB, about 11.6 MHz at slow against fL 11.3 MHz, and TRACK cannot leave a wrong slot.
     - The offset is half of fL_min through fine acquisition's slope before the edges are known, and a quarter of the edge span after. Fine acquisition ends with a 128-cycle count whose residual comes off the code first (a ±1-count residual of the short count had eaten the offset). TRACK goes back to alignment when the fast gear runs more than half the edge span.
     - Bench ``model``: cold_start and ramp_rise met at every corner (the clean-clone run of commit 980eb7a). Bench ``logic`` (87 cases, 0 failures, 0 listed misses).
   * - R14
     - major
     - The logic bench's slow and fast parameter sets were typed in from before the replica's trim, so every slow and fast cold start was a listed miss.
     - The tt, slow and fast sets come from ``tests/cases/logic_corners.json``, which ``scripts/logic_corners.py`` writes from a named run of bench ``model`` at each corner. Slow and fast cold starts are checked cases.
     - Bench ``logic`` (49 cases, 0 failures and 1 listed miss, the gear change at L + 1, with every slow and fast cold start checked, in the clean-clone run of commit 7ce32bd).
   * - R15
     - major
     - Centring's edge search takes most of the cold-start budget (worst 20.85 us over the grid at tt).
     - Each edge search starts 0.75 fL_min from the centre, steps 16 LSB, then halves to 8 and 4.
     - Bench ``model``'s cold_start (the clean-clone run of commit 980eb7a).
   * - R16
     - minor
     - Nothing switches the hold path's tails off after alignment.
     - The sequencer drives hold_en, high only in injection, alignment and centring. cml_div23's hold path draws nothing while hold is low, so no cell takes hold_en yet.
     - Bench ``logic`` checks hold_en low in lock. Listed (hold_path_off).

Found in the settling runs
--------------------------

Bench ``settle`` runs the loop's logic on transistor injector, replica, flop and DAC round a phase-domain tank, so it shows where the tracking itself settles. Four faults came out of its runs. S1 was the bench's own and S3 the flop's, and both are mended. S2 is mended by the settling run's own prediction (row SR2 below). S4 is not, and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - blocker
     - The tracking settled at a lead of -14.2 ps at tt and -18.4 ps at fast, at codes 491 and 604, and from code 491 the 32-LSB alignment offset took bench ``loop`` out of lock (6 holds, no tracking by 520 ns). Read first as the flop deciding late on the replica's slow clock edge (104.6 ps from 20 to 80%). The cause was the bench's own: the phase-domain divider gave div_i a fixed 20.9 ps edge, while the transistor divider's div_i rises in 108.1 / 144.5 / 77.8 ps at tt / slow / fast, as slowly as replica_clk (106.8 / 142.8 / 79.2 ps).
     - Made: bench ``settle`` measures div_i's rise in its own divider run and gives the phase-domain div_i the same 20-80% rise. The clock-edge changes tried by hand were not kept.
     - ``make settle`` at tt, slow and fast at commits dc0a22a and 8d8a57d, bench ``locked`` and bench ``loop`` at tt at code 491 by hand, ``make settle`` at tt at commit ed9d90a (tracking from 487 towards 479, lead -5.1 ps at 1000 ns).
   * - S2
     - blocker
     - The fast gear walks several LSB instead of dithering one, so the window's 4-LSB excursion restarts it and no corner reaches the slow gear. At tt one code moves the phase about 0.5 ps, while the lead at one code varies by about ±0.7 ps between decisions. tspc_div4's load on ref_clk puts the injected phase kick on a four-cycle pattern (+3, 0, +7 and +11 millicycles, against an even +5 without it), and at slow and fast the code sits where the DAC barely tunes.
     - Not made yet: ref_buffer's second output for tspc_div4 (ref_div) and the DAC repair (dac_linearity). With S1 and S3 mended, the walk reaches the flop's zero and dithers at tt and slow (slow gear at 3377 and 2972 ns); at fast the zero lies more than 25 codes from the start where one code moves the phase about 0.3 ps, and no slow gear comes by 4000 ns.
     - Bench ``settle`` (2000 ns by hand at commit 7ce32bd, 1000 ns in CI), a lock run at a fixed code with and without tspc_div4 (300 ns, tt, by hand at commit dc0a22a), and ``make settle_long`` at commit 30de40f. The run now presets its code at the equilibrium it predicts and reaches the slow gear at every corner (row SR2 below); ref_div and the DAC repair stay listed (ref_div, dac_linearity).
   * - S3
     - blocker
     - The flop has about 2 ps of hysteresis: its SR latch loads the sense amplifier's outputs according to its state. Bench flop's deck at tt flips at +0.25 ps with d leading more each cycle and at -1.75 ps with d leading less. In the settling runs the fast gear overshot the flop's zero by two to three LSB each way, so no 64-decision window held four sign changes.
     - Made: an inverter pair (1 / 0.5 um) on each sense-amplifier output drives the SR latch; the deck flips at -0.25 ps both ways, and bench flop reads -0.50 ps at tt.
     - Bench flop's deck swept both ways at tt, by hand; ``make settle_long`` at tt, slow and fast at commits ed9d90a and 30de40f; bench ``flop`` in CI.
   * - S4
     - major
     - The settling run's zero lies off the transistor chain's. ``make settle_long`` reached the slow gear at code 468 at tt and 360 at slow, but from those codes bench ``locked`` reads a lead of +14 ps at both, and at tt bench ``agree`` misses its row (20.38% against 20) with the model's free-running offset at 12.8 MHz.
     - Not made yet: the cause is not found. The amplitude state's lift was checked and is not it (row SR1 below). The stored calibration now comes from the chain's own benches (row SR3 below), not from the settling run.
     - ``make settle_long`` at commit 30de40f; benches ``locked``, ``cycles`` and ``loop`` by hand on the tree of commit a3929c1; bench ``agree`` in the clean-clone run of commit 12a3b09. Listed (settle_agreement).

Review of the settling run
--------------------------

With CI inside its budget, the settling run still stopped before its slow gear and the stored calibration was still typed in, so lock_corners had no figure and static_offset read 192.7 ps at slow. A reading of the benches, the RTL, the model and the cells, with small AC runs of the tank and model runs, traced both to the causes below. Rows SR1 to SR5 and SM1 are mended here, and SR1 did not close the gap it was thought to explain. The review's findings on centring, the trim range at slow, the alignment offset and the cells are the repairs of the tuning element, the injector's timing and the calibration above (R1 to R7, R12, R13, R15, R16), and stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR1
     - blocker
     - The settling run's amplitude term overstates the pull at zero angle. Bench ``settle`` fitted slope and time constant from a free decay after a 400 fC kick, -263 MHz/V at tt (-143 MHz per unit at 0.54 V differential), against -67 MHz per unit over the decay from +30% of the swing. At code 468 its angle carried about 1.3 MHz of the 12.8 MHz offset and the amplitude term the rest, which put its zero about 7 codes above the chain's.
     - Made: the term is solved so that the phase block, under the settling run's own window, divider delay and trim, locks at the angle and swing of a 40 ns transistor oscillator-plus-injector lock at the fit code. The free-decay figures are still printed. At tt the solved term is -179.1 MHz/V and 0.777 ns against the decay's -268.0 MHz/V and 0.599 ns, and the lead deck locks at -15.39 ps and 0.2957 V against the transistor lock's -15.65 ps and 0.2958 V. The check the review asked for held: with the slope set to zero the lead at code 468 moved from -3.00 to +11.82 ps. But the decay's term already locked within 1.4 ps of the transistor's angle, and the solved term moved the zero by about one code, away from the chain's, so the gap between the two zeros is not the amplitude term (listed, settle_agreement).
     - Bench ``settle`` at tt, slow and fast by hand on the work tree of commit 062c537 (lead decks with the slope at zero at tt; failure notes on the transistor lock halted at its stop time and on the amplitude term solved under the wrong window); bench ``settle`` in CI.
   * - SR2
     - blocker
     - The slow gear came late because the run started far from its equilibrium. The fast gear steps once in 9 decisions (115 ns a code) and the gear changes after a 64-decision window with at most 4 LSB of excursion, so 19 LSB at tt took 3.38 us, and CI's 1000 ns run gave no figure.
     - Made: after the fits the bench runs two 100 ns lead decks, at the fit code and 16 codes towards the zero, with the settling run's window, divider delay and trim, and straps its code where the lead crosses zero, keeping the phase error. The run goes on to the slow gear and its 64-cycle window, capped at 2500 ns, and prints freq_error_ppm only when the slow gear is reached, with its predicted and final codes. The prediction misses the run's own equilibrium by +8 / +3 / -4 codes at tt / slow / fast, partly because replica_clk follows one cycle of tspc_div4's four-cycle pattern on ref_clk (listed, settle_cpu).
     - Bench ``settle`` by hand: slow gear at 1649 / 1052 / 1680 ns, codes 467 to 475, 361 to 364 and 573 to 569, 3.333 / 1.540 / 0.128 ppm, 19.96 / 15.01 / 22.17 CPU minutes at tt / slow / fast (failure notes on the lead decks' replica, the prediction stepped away from the zero and its miss); lock_corners in CI.
   * - SR3
     - blocker
     - The provisional calibration's holds at slow were one too many, not one short. Bench ``locked`` read a lead of -201.9 ps (slot -1 with two holds), and one hold moves div_i 200.0 ps (bench ``hold``), so static_offset read 192.7 ps and flop_lead -201.9 ps from the slot, not from the circuit.
     - Made: benches ``locked`` and ``cycles`` fold the lead by whole output periods into the slot nearest the flop's zero, hold flop_lead and static_offset on the folded lead, and print the slot error as its own figure, held at zero by row flop_slot. ``scripts/calibration.py`` writes ``benches/calibration.json`` from one named run of benches locked, cycles and model at tt, slow and fast: holds from the slot error, code from a secant on the chain's folded lead at the stored code and 15 LSB either side, trim from bench model. Its first run extrapolated slow to code 360 (lead +14.04 ps), and its second bracketed the zero at 374 (-0.68 ps). At fast the lead turns back on the DAC's flat stretch, so the stored code is kept and marked; at tt one code moves the lead 2.8 ps, so no code lies within 1.0 ps.
     - Benches ``locked`` and ``cycles`` at tt, slow and fast by hand in clean clones of commits 51bbda5, 25e6f14 and 6d1e248: slot error 0 at every corner, static_offset 4.84 / 5.22 / 7.71 ps, flop_lead +1.72 / -0.68 / +2.88 ps (listed at tt and fast); ``tests/test_fold_lead.py``, ``tests/test_calibration_generator.py`` (failure notes on the provisional holds, the lead step at tt and the secant over two rounds).
   * - SR4
     - major
     - About 4 to 5 ps of the gap between the settling run's zero and the chain's was timing. The run held the bias lines at an operating point solved with the replica and injector only (in the chain ib_cml also feeds tank_buffer, three dividers and output_buffer), and took the divider delay at a typed 0.27 V sine at every corner, against a swing of 0.271 / 0.307 / 0.260 V at tt / slow / fast.
     - Made: the bias lines come from an operating point of the whole chain's netlist at the fit band and code, and the divider delay is taken at the transistor lock's swing. Both moved little at tt (0.04 mV on the bias lines, 412.70 against 412.22 ps of divider delay).
     - Bench ``settle`` at tt by hand on the work tree of commit 062c537.
   * - SR5
     - major
     - A stale result could become the calibration. Bench ``settle`` wrote settle.json only when a run succeeded and never removed the old one, the generator checked neither the commit nor a modified tree, and the whole-chain benches took benches/calibration.json silently when present, tracked or not.
     - Made: bench ``settle`` removes its settle.json and benches ``locked``, ``cycles`` and ``model`` their run.json at their start; the generator refuses records of a modified tree, of several commits or of a commit other than HEAD; every whole-chain bench fails on a ``benches/calibration.json`` that git does not hold as committed at HEAD.
     - ``tests/test_calibration_store.py`` (a throw-away git repository with an untracked, a modified and a committed file), ``tests/test_calibration_generator.py`` (refusals).
   * - SM1
     - major
     - ``python3 -m model slow`` and ``fast`` ran typed-in parameter sets on which every cold start and both ramps fail, while bench ``model``'s measured sets lock.
     - Made: the model's command line takes bench ``model``'s measured sets from ``tests/cases/logic_corners.json`` by default, and the typed-in sets only by name (``--typed``), as the unit tests' sets.
     - ``tests/test_model.py`` (the measured set is the default, the typed set only by name, a missing set file fails); ``python3 -m model`` at tt, slow and fast at commit 062c537 (the model document, figures from the measured sets).
   * - SM2
     - blocker
     - A 27 C calibration left 23.9 ps of static offset at tt 125 C, because the replica's error rose 30 ps with temperature.
     - Made: the replica's front end follows the injector.
     - Bench ``drift`` in CI.
