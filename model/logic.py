"""The ilcm logic, register for register on clk_logic, as rtl/ilcm_logic.sv builds it."""

import dataclasses

TARGET = 1024
MONITOR_TARGET = 16384
WINDOW = 64
MONITOR_WINDOW = 1024
# last fine count, twice the search's window: one count is 2.44 MHz at the output
REFINE_SCALE = 2
REFINE_TARGET = REFINE_SCALE * TARGET
REFINE_WINDOW = REFINE_SCALE * WINDOW
# a whole turn of the 16 slots and one more, as the RTL
MAX_HOLDS = 17
# half of fL_min (15 MHz) in sixteenths of a fine count (4.88 MHz at the output)
HALF_LOCK_RANGE = 25


@dataclasses.dataclass
class Registers:
    start_wait: int = 1
    centre_angle: int = 0
    settle_wait: int = 4
    fine_gain: int = 16
    lock_wait: int = 4
    decision_wait: int = 4
    centre: bool = True
    centre_limit: int = 1024
    latency: int = 9
    slow_k: int = 192
    track_limit: int = 1024


@dataclasses.dataclass
class Straps:
    cal_valid: bool = False
    cal_band: int = 3
    cal_code: int = 512
    cal_trim: int = 8


class TrackFilter:
    """track_filter, with its own reset synchronizer already released."""

    def __init__(self, latency=5, slow_k=192, window=64, max_excursion=4):
        self.latency = max(1, latency)
        self.slow_k = slow_k
        self.window = window
        self.max_excursion = max_excursion
        self.min_changes = (window + 2 * self.latency - 1) // (2 * self.latency)
        self.early_sync = [0, 0]
        self.enabled = 0
        self.pace = 0
        self.code_register = 512
        self.decisions = 0
        self.changes = 0
        self.previous = 0
        self.lowest = 512
        self.highest = 512
        self.slow_gear = 0
        self.accumulator = 0

    def output(self, enable, preset):
        return self.code_register if (enable and self.enabled) else preset

    def clock(self, early, enable, preset):
        decision = self.early_sync[1]
        active = enable and self.enabled
        slow_gear = self.slow_gear
        pace_end = self.pace == self.latency - 1

        if decision and self.code_register != 1023:
            code_moved = self.code_register + 1
        elif not decision and self.code_register != 0:
            code_moved = self.code_register - 1
        else:
            code_moved = self.code_register

        accumulator_next = self.accumulator + (1 if decision else -1)
        overflow = accumulator_next >= self.slow_k or accumulator_next <= -self.slow_k
        step = overflow if slow_gear else pace_end
        code_next = code_moved if step else self.code_register

        lowest_next = min(code_next, self.lowest)
        highest_next = max(code_next, self.highest)
        too_wide = highest_next - lowest_next > self.max_excursion
        window_end = self.decisions == self.window - 1
        changes_now = self.changes + (decision != self.previous)
        settled = window_end and not too_wide and changes_now >= self.min_changes

        # window and gear
        if not active:
            self.decisions = 0
            self.changes = 0
            self.previous = decision
            self.lowest = preset
            self.highest = preset
            self.slow_gear = 0
        elif not slow_gear:
            self.previous = decision
            if too_wide or window_end:
                self.decisions = 0
                self.changes = 0
                self.lowest = code_next
                self.highest = code_next
                self.slow_gear = 1 if settled else 0
            else:
                self.decisions += 1
                self.changes = changes_now
                self.lowest = lowest_next
                self.highest = highest_next

        # pace and accumulator
        self.pace = 0 if (not active or slow_gear or pace_end) else self.pace + 1
        if not active or not slow_gear or overflow:
            self.accumulator = 0
        else:
            self.accumulator = accumulator_next

        self.code_register = preset if not active else code_next
        self.early_sync = [early, self.early_sync[0]]
        self.enabled = enable


class FreqCounter:
    """freq_counter: a window of 64, 256 or 1024 clk_logic cycles on the divider's count.

    The divider's count reaches clk_logic through two flops, so each sample is two
    cycles old. A start while busy begins a new window.
    """

    def __init__(self):
        self.samples = [0, 0]
        self.busy = False
        self.done = False
        self.cycles = 0
        self.window = WINDOW
        self.first = 0
        self.count = 0

    def clock(self, divider_count, start, window):
        total = self.samples[1]
        self.done = False
        if start:
            self.busy = True
            self.window = window
            self.cycles = 0
            self.first = total
        elif self.busy and self.cycles == self.window - 1:
            self.busy = False
            self.done = True
            self.count = (total - self.first) & 0xFFFF
        elif self.busy:
            self.cycles += 1
        self.samples = [divider_count, self.samples[0]]


class BandSearch:
    """band_search: binary search at code 512, one neighbour, then secant steps."""

    def __init__(self):
        self.phase = "IDLE"
        self.searching = False
        self.settle_left = 0
        self.band = 3
        self.code = 512
        self.low, self.high = 0, 7
        self.searches = 0
        self.counted = 0
        self.best_band = 3
        self.best_size = 0xFFFF
        self.best_error = 0
        self.have_search_count = False
        self.error = 0
        self.error_previous = 0
        self.code_previous = 512
        self.fine_counts = 0
        self.first_step = True
        self.clamped = False
        self.initial_count = False
        self.refine = False
        self.error_first = 0
        self.residual = 0
        self.divide_left = 0
        self.search_done = False
        self.fine_done = False
        self.fine_fail = False

    @property
    def count_start(self):
        return self.phase == "SETTLE" and self.settle_left == 0

    @property
    def count_window(self):
        return REFINE_WINDOW if self.refine else WINDOW

    # whole fine acquisition, for the sequencer's centre code and offset
    @property
    def code_span(self):
        return abs(self.code - 512)

    @property
    def count_span(self):
        """From the first fine count to the long one, in long counts."""
        return abs(REFINE_SCALE * self.error_first - self.residual) & 0x7FFFF

    def clock(self, search, fine, start_band, settle_wait, fine_gain, count_done, count):
        settle = settle_wait - 1 if settle_wait else 0
        self.search_done = False
        self.fine_done = False
        self.fine_fail = False

        if search:
            self.phase = "SETTLE"
            self.settle_left = settle
            self.searching = True
            self.band = 3
            self.code = 512
            self.low, self.high = 0, 7
            self.searches = 0
            self.counted = 0
            self.best_size = 0xFFFF
            self.have_search_count = False
            return

        if fine:
            self.searching = False
            self.code = 512
            self.code_previous = 512
            self.fine_counts = 0
            self.first_step = True
            self.clamped = False
            self.refine = False
            if self.have_search_count:
                self.band = self.best_band
                self.error = self.best_error
                self.have_search_count = False
                self.initial_count = False
                self.phase = "DECIDE"
            else:
                self.band = start_band
                self.initial_count = True
                self.phase = "SETTLE"
                self.settle_left = settle
            return

        phase = self.phase
        if phase == "SETTLE":
            if self.settle_left == 0:
                self.phase = "COUNT"
            else:
                self.settle_left -= 1

        elif phase == "COUNT":
            if not count_done:
                return
            error_now = count - TARGET
            size = abs(error_now)
            if self.refine:
                self.residual = count - REFINE_TARGET
                self.fine_done = True
                self.phase = "IDLE"
                return
            if not self.searching:
                self.error = error_now
                if self.initial_count:
                    self.initial_count = False
                else:
                    self.fine_counts += 1
                self.phase = "DECIDE"
                return
            better = size < self.best_size
            if better:
                self.best_band, self.best_size, self.best_error = self.band, size, error_now
            if self.searches == 3:
                self.phase = "IDLE"
                self.searching = False
                self.have_search_count = True
                self.search_done = True
                self.band = self.band if better else self.best_band
                return
            low_next = (self.band + 1) & 7 if count > TARGET else self.low
            high_next = self.high if count > TARGET else self.band
            counted_next = self.counted | (1 << self.band)
            if not counted_next & (1 << low_next):
                neighbour = low_next
            else:
                neighbour = 1 if low_next == 0 else low_next - 1
            self.band = neighbour if self.searches == 2 else (low_next + high_next) >> 1
            self.low, self.high, self.counted = low_next, high_next, counted_next
            self.searches += 1
            self.phase = "SETTLE"
            self.settle_left = settle

        elif phase == "DECIDE":
            if self.first_step:
                self.error_first = self.error
            if -FINE_WINDOW <= self.error <= FINE_WINDOW:
                self.refine = True
                self.phase = "SETTLE"
                self.settle_left = settle
            elif self.fine_counts == FINE_COUNTS or self.clamped:
                self.fine_fail = True
                self.phase = "IDLE"
            elif self.first_step or self.error == self.error_previous:
                self._set_code(self.code + fine_gain * self.error, settle)
                self.first_step = False
            else:
                self.phase = "DIVIDE"
                self.divide_left = DIVIDE_CYCLES

        elif phase == "DIVIDE":
            if self.divide_left:
                self.divide_left -= 1
            else:
                numerator = self.error * (self.code - self.code_previous)
                denominator = self.error - self.error_previous
                quotient = abs(numerator) // abs(denominator)
                negative = (numerator < 0) != (denominator < 0)
                if quotient >= 1 << 26:
                    target = 2047 if negative else -2047
                else:
                    target = self.code + quotient if negative else self.code - quotient
                self._set_code(target, settle)

    def _set_code(self, target, settle):
        self.clamped = not 0 <= target <= 1023
        self.code_previous = self.code
        self.error_previous = self.error
        self.code = min(1023, max(0, target))
        self.phase = "SETTLE"
        self.settle_left = settle


class LockDetect:
    """lock_detect: back-to-back long counts while armed, each within 2 of 16384, and a
    slip after a run of one decision longer than slip_limit(slow_k) cycles."""

    def __init__(self):
        self.waiting = False
        self.lost = False
        self.run = 0
        self.previous = 0
        self.slipped = False

    def count_start(self, arm):
        return arm and not self.waiting

    def clock(self, arm, count_done, count, decision=0, slow_k=192):
        start = arm and not self.waiting
        self.lost = False
        if not arm:
            self.waiting = False
        elif start:
            self.waiting = True
        elif self.waiting and count_done:
            self.waiting = False
            self.lost = abs(count - MONITOR_TARGET) > 2

        # slot slip
        self.slipped = False
        if not arm or decision != self.previous:
            self.run = 0
        elif self.run == slip_limit(slow_k):
            self.run = 0
            self.slipped = True
        else:
            self.run += 1
        self.previous = decision


def slip_limit(slow_k):
    """Cycles of one decision after the first that end lock: about twice the longest run
    in lock, 2 K + 12, over the model's cold starts and thermal ramps."""
    return 4 * slow_k + 64


FINE_COUNTS = 4
FINE_WINDOW = 1
DIVIDE_CYCLES = 28
SEARCH_LIMIT = 4095
# edge search: coarse steps, then two halvings
COARSE_STEP = 16
FINE_STEP = 4
# A slope over fewer long counts than this is too coarse, because the first count is only
# known to one short count, and FINE_GAIN stands in.
SPAN_COUNTS = 6 * REFINE_SCALE
STATES = ("RESET", "START", "BAND_SEARCH", "FINE", "INJECT", "ALIGN", "CENTRE", "TRACK",
          "LOCKED", "CAL_FAIL")


def _wait_load(cycles):
    return cycles - 1 if cycles else 0


def _clamp(code):
    return min(1023, max(0, code))


def fine_result(search_code, code_span, count_span, residual, fine_gain):
    """Centre code and alignment offset after fine acquisition, as the sequencer works them out.

    The slope is the whole acquisition's, from the first count at code 512 to the long count,
    in codes per long count; the long count's residual moves the code onto target and half of
    fL_min (25 sixteenths of a short count) sets the offset.
    """
    span_half = (HALF_LOCK_RANGE * REFINE_SCALE * code_span) // (16 * count_span) if count_span else 0
    if count_span >= SPAN_COUNTS and span_half:
        half = span_half
        shift = (abs(residual) * code_span) // count_span
    else:
        half = fine_gain * HALF_LOCK_RANGE >> 4
        shift = (abs(residual) * fine_gain) // REFINE_SCALE
    centre = _clamp(search_code + shift if residual > 0 else search_code - shift)
    return centre, min(1023, max(1, half))


def start_distance(offset):
    """Edge search's first look, 0.75 fL_min from the centre."""
    return min(1023, offset + (offset >> 1))


def angle_shift(span, centre_angle):
    """Codes from the lock edges' midpoint to the zero angle: half the span times sin(theta_c),
    with CENTRE_ANGLE in 128ths."""
    size = (span * abs(centre_angle)) >> 8
    return -size if centre_angle < 0 else size


class Logic:
    """ilcm_logic; one call of clock() is one rising edge of clk_logic.

    The reference never stops in the model, so the reference monitor is left out, and
    the register block is the Registers and Straps given (no bus writes).
    """

    def __init__(self, registers=None, straps=None):
        self.registers = registers or Registers()
        self.straps = straps or Straps()
        registers = self.registers
        straps = self.straps

        self.reset_sync = 2
        self.early_sync = [0, 0]
        self.band_register = straps.cal_band
        self.code_register = straps.cal_code
        self.trim_register = straps.cal_trim
        self.warm = bool(straps.cal_valid)

        self.counter = FreqCounter()
        self.search = BandSearch()
        self.filter = TrackFilter(registers.latency, registers.slow_k)
        self.detect = LockDetect()

        # sequencer registers
        self.state = "RESET"
        self.timer = 0
        self.pause = 0
        self.band_held = 0
        self.code_held = 512
        self.code_base = 512
        self.trim_held = 0
        self.cold = False
        self.edges_found = False
        self.trimmed = False
        self.seen_early = False
        self.centre_phase = "UP"
        self.look = 0
        self.seen_opposite = False
        self.step = COARSE_STEP
        self.have_inside = False
        self.have_outside = False
        self.inside_code = 0
        self.outside_code = 0
        self.look_code = 512
        self.align_code = 512
        self.edge_up = 0
        self.first_read = True
        self.first_decision = 0
        self.offset = 0
        self.search_pulse = False
        self.fine_pulse = False
        self.inj_en = 0
        self.hold_en = 0
        self.hold = 0
        self.locked = 0
        self.lock_lost = 0
        self.cal_fail = 0
        self.holds = 0
        self.slips = 0
        self._outputs()

    # combinational outputs of the sequencer

    @property
    def tracking(self):
        return self.state in ("TRACK", "LOCKED")

    @property
    def monitor_arm(self):
        return self.state == "LOCKED"

    @property
    def slow_gear(self):
        return self.filter.slow_gear

    def _outputs(self):
        state = self.state
        if state in ("RESET", "START"):
            self.band = self.band_register
            self.trim = self.trim_register
            self.dac_code = self.code_register if self.warm else 512
        elif state in ("BAND_SEARCH", "FINE"):
            self.band = self.search.band
            self.trim = self.trim_held
            self.dac_code = self.search.code
        else:
            self.band = self.band_held
            self.trim = self.trim_held
            if state in ("TRACK", "LOCKED"):
                self.dac_code = self.filter.output(1, self.code_held)
            else:
                self.dac_code = self.code_held

    # one edge

    def clock(self, early, divider_count):
        if self.reset_sync:
            self.reset_sync -= 1
            self._outputs()
            return
        registers = self.registers
        decision = self.early_sync[1]
        tracking = self.tracking
        arm = self.monitor_arm
        filter_code = self.filter.output(tracking, self.code_held)
        counter_start = self.search.count_start or self.detect.count_start(arm)
        window = MONITOR_WINDOW if arm else self.search.count_window
        count_done = self.counter.done
        count = self.counter.count
        search_done = self.search.search_done
        fine_done = self.search.fine_done
        fine_fail = self.search.fine_fail
        search_band = self.search.band
        search_code = self.search.code
        frequency_lost = self.detect.lost
        slipped = self.detect.slipped
        slow_gear = self.filter.slow_gear

        self._sequence(decision, search_done, fine_done, fine_fail, search_band,
                       search_code, slow_gear, filter_code, frequency_lost, slipped)
        self.search.clock(self._search_in, self._fine_in, self._start_band_in,
                          registers.settle_wait, registers.fine_gain,
                          count_done and not arm, count)
        self.counter.clock(divider_count, counter_start, window)
        self.detect.clock(arm, count_done, count, decision, registers.slow_k)
        self.filter.clock(early, tracking, self._preset_in)
        self.early_sync = [early, self.early_sync[0]]
        self._outputs()

    def _sequence(self, decision, search_done, fine_done, fine_fail, search_band,
                  search_code, slow_gear, filter_code, frequency_lost, slipped):
        registers = self.registers
        state = self.state
        pause = self.pause
        hold = self.hold

        # inputs of the other modules, as they stand before this edge
        self._search_in = self.search_pulse
        self._fine_in = self.fine_pulse
        self._start_band_in = self.band_held
        self._preset_in = self.code_held

        code_wait = registers.lock_wait + registers.decision_wait - 1
        relock_wait = 2 * (registers.lock_wait + registers.decision_wait) - 1
        limit = {"CENTRE": registers.centre_limit, "TRACK": registers.track_limit}.get(state, SEARCH_LIMIT)
        over_limit = state in ("BAND_SEARCH", "FINE", "ALIGN", "CENTRE", "TRACK") and self.timer >= limit
        centre = self.cold and registers.centre

        align_read = state == "ALIGN" and not hold and pause == 0
        align_done = align_read and not decision and self.seen_early
        align_fail = align_read and not align_done and self.holds == MAX_HOLDS

        # Edge looks. Above the centre the decisions read late in lock and below it early.
        # A side is armed by a look of its own sign only, after which the first decision of
        # the other sign is the beat and ends the look; an unarmed look has to run its 32
        # decisions, because near the flop's zero a locked oscillator can dither.
        up = self.centre_phase == "UP"
        searching = state == "CENTRE" and self.centre_phase != "TRIM" and pause == 0
        opposite = bool(decision) if up else not decision
        any_opposite = self.seen_opposite or opposite
        look_end = self.look == 31
        beat_now = self.have_inside and opposite
        look_done = searching and (beat_now or look_end)
        outside = beat_now or any_opposite

        direction = 1 if up else -1
        inside_next = self.inside_code if outside else self.code_held
        outside_next = self.code_held if outside else self.outside_code
        have_inside = self.have_inside or not outside
        have_outside = self.have_outside or outside
        at_end = self.code_held == (1023 if up else 0)
        side_done = False
        edge = 0
        step_next = self.step
        if not outside and at_end:
            side_done, edge = True, self.code_held
        elif self.step == COARSE_STEP and not (have_inside and have_outside):
            look_next = _clamp(self.code_held + direction * (COARSE_STEP if not outside else -COARSE_STEP))
        elif self.step > FINE_STEP:
            step_next = self.step // 2
            look_next = _clamp(inside_next + direction * step_next)
        else:
            side_done, edge = True, (inside_next + outside_next) >> 1
        edges_done = look_done and side_done and not up
        realign = look_done and outside and not edges_done

        first_read = self.first_read
        trim_read = state == "CENTRE" and self.centre_phase == "TRIM" and pause == 0
        trim_direction = decision if first_read else self.first_decision
        trim_end = self.trim_held == 0 if trim_direction else self.trim_held == 15
        trim_done = trim_read and ((not first_read and decision != self.first_decision) or trim_end)

        # offsets and codes
        gain_offset = min(1023, registers.fine_gain * HALF_LOCK_RANGE >> 4)
        search = self.search
        fine_centre, fine_offset = fine_result(search_code, search.code_span, search.count_span,
                                               search.residual, registers.fine_gain)
        span = self.edge_up - edge if self.edge_up > edge else 0
        span_offset = span >> 2
        midpoint = (self.edge_up + edge) >> 1
        centre_code = _clamp(midpoint + angle_shift(span, registers.centre_angle))
        runaway = state == "TRACK" and abs(filter_code - self.code_base) > 2 * self.offset

        following = state
        if state == "RESET":
            following = "START"
        elif state == "START":
            if pause == 0:
                following = "INJECT" if self.warm else "BAND_SEARCH"
        elif state == "BAND_SEARCH":
            if search_done:
                following = "FINE"
        elif state == "FINE":
            if fine_fail:
                following = "CAL_FAIL"
            elif fine_done:
                following = "INJECT"
        elif state == "INJECT":
            if pause == 0:
                following = "ALIGN"
        elif state == "ALIGN":
            if align_fail:
                following = "CAL_FAIL"
            elif align_done:
                following = "CENTRE" if centre and not self.trimmed else "TRACK"
        elif state == "CENTRE":
            if edges_done or realign:
                following = "ALIGN"
            elif trim_done:
                following = "TRACK"
        elif state == "TRACK":
            if slow_gear:
                following = "LOCKED"
            elif runaway:
                following = "INJECT"
        elif state == "LOCKED":
            if frequency_lost:
                following = "FINE"
            elif slipped:
                following = "INJECT"
        elif state != "CAL_FAIL":
            following = "RESET"
        if over_limit:
            following = "CAL_FAIL"

        # registers
        self.state = following
        self.timer = 0 if following != state else min(self.timer + 1, 0xFFFF)
        self.search_pulse = following == "BAND_SEARCH" and state != "BAND_SEARCH"
        self.fine_pulse = following == "FINE" and state != "FINE"
        self.hold = 0
        self.inj_en = 1 if following in ("INJECT", "ALIGN", "CENTRE", "TRACK", "LOCKED") else 0
        self.hold_en = 1 if following in ("INJECT", "ALIGN", "CENTRE") else 0
        self.locked = 1 if following == "LOCKED" else 0
        self.cal_fail = 1 if following == "CAL_FAIL" else 0
        if following in ("LOCKED", "RESET"):
            self.lock_lost = 0
        elif state == "LOCKED" and following != "LOCKED":
            self.lock_lost = 1
        if pause:
            self.pause = pause - 1

        if state == "RESET":
            self.pause = _wait_load(registers.start_wait)
            self.band_held = self.band_register
            self.code_held = self.code_register if self.warm else 512
            self.trim_held = self.trim_register
            self.cold = not self.warm
            self.offset = gain_offset
            self.edges_found = False
            self.trimmed = False
            self.centre_phase = "UP"
            self.holds = 0

        # The alignment offset goes on with injection, so the first read is fresh.
        elif state == "START":
            if pause == 0 and self.warm:
                self.pause = _wait_load(registers.lock_wait)
                self.code_base = self.code_held
                self.code_held = min(1023, self.code_held + self.offset)

        elif state == "FINE":
            if fine_fail:
                self.band_held = search_band
                self.code_held = search_code
            elif fine_done:
                self.band_held = search_band
                self.code_held = min(1023, fine_centre + fine_offset)
                self.code_base = fine_centre
                self.offset = fine_offset
                self.pause = _wait_load(registers.lock_wait)
                self.band_register = search_band
                self.code_register = fine_centre
                self.look_code = min(1023, fine_centre + start_distance(fine_offset))
                self.align_code = min(1023, fine_centre + fine_offset)
                self.centre_phase = "UP"
                self.step = COARSE_STEP
                self.have_inside = False
                self.have_outside = False

        elif state == "INJECT":
            if pause == 0:
                self.pause = _wait_load(registers.decision_wait)
                self.seen_early = False
                self.holds = 0

        elif state == "ALIGN":
            if hold:
                self.pause = _wait_load(registers.decision_wait)
            elif align_read:
                if decision:
                    self.seen_early = True
                if align_done:
                    self.code_held = self.code_base
                    self.look = 0
                    self.seen_opposite = False
                    self.first_read = True
                    self.pause = code_wait
                    if centre and not self.edges_found:
                        self.code_held = self.look_code
                    elif centre:
                        self.centre_phase = "TRIM"
                elif not align_fail:
                    self.hold = 1
                    self.holds += 1

        # lock edges, out from 0.75 fL_min by 16 LSB, then halved to 8 and 4
        elif state == "CENTRE" and pause == 0:
            if self.centre_phase != "TRIM":
                self.look += 1
                self.seen_opposite = any_opposite
                if look_done:
                    self.look = 0
                    self.seen_opposite = False
                    self.inside_code = inside_next
                    self.outside_code = outside_next
                    self.have_inside = have_inside
                    self.have_outside = have_outside
                    self.step = step_next
                    if side_done and up:
                        self.edge_up = edge
                        self.align_code = (self.code_base + edge) >> 1
                        self.centre_phase = "DOWN"
                        self.step = COARSE_STEP
                        self.have_inside = False
                        self.have_outside = False
                        self.look_code = max(0, self.code_base - start_distance(self.offset))
                        self.code_held = self.look_code
                        self.pause = relock_wait
                    elif side_done:
                        self.code_base = centre_code
                        self.edges_found = True
                    else:
                        self.look_code = look_next
                        self.code_held = look_next
                        self.pause = code_wait

            # trim towards the flip of the decision at the centre code
            else:
                self.first_read = False
                if first_read:
                    self.first_decision = decision
                if trim_done:
                    self.trimmed = True
                    self.code_register = self.code_base
                    self.trim_register = self.trim_held
                else:
                    self.trim_held = (self.trim_held - 1 if trim_direction else self.trim_held + 1) & 15
                    self.pause = _wait_load(registers.decision_wait)

        # A slip at an edge leaves the divider in any slot, so the holds find it again before
        # the next look: at the aligned code until the upper edge is known, and then halfway
        # to it, where the right slot reads late by a third of the lock range's angle.
        if realign:
            self.code_held = self.align_code
            self.pause = relock_wait
            self.seen_early = False
            self.holds = 0

        # last alignment at the centre code, with the offset from the edge span
        if edges_done:
            offset = span_offset or self.offset
            self.offset = offset
            self.code_held = min(1023, centre_code + offset)
            self.pause = relock_wait
            self.seen_early = False
            self.holds = 0

        if state in ("TRACK", "LOCKED") and following != state:
            self.code_held = filter_code

        # a slot slip aligns again from the tracked code, offset as in a warm start
        if state == "LOCKED" and following == "INJECT":
            self.code_base = filter_code
            self.code_held = min(1023, filter_code + self.offset)
            self.pause = _wait_load(registers.lock_wait)
            self.slips = min(7, self.slips + 1)

        # a fast gear that runs more than half the edge span has slipped a slot
        if state == "TRACK" and following == "INJECT":
            self.code_held = min(1023, self.code_base + self.offset)
            self.pause = _wait_load(registers.lock_wait)

        if following == "RESET" and state != "RESET":
            self.holds = 0
            self.slips = 0
            self.cal_fail = 0
