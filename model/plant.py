"""Oscillator, divider and sampling flop, advanced one reference cycle at a time."""

import math

TWO_PI = 2.0 * math.pi


class Plant:
    """Injection-locked oscillator with its divider and the flop, at one temperature.

    theta is the oscillator's phase against the sixteenth harmonic of the reference, in
    output radians (positive: the oscillator leads). The divider's position against the
    reference is theta / 2 pi minus the holds plus the starting slot, in output cycles,
    and the flop reads early while the divided edge (wrapped to half a reference period)
    leads the replica's clock by more than the flop's offset.
    """

    def __init__(self, params, temperature=None, slot=0, phase=0.0):
        self.params = params
        self.temperature = params.temperature_c if temperature is None else temperature
        self.fref = params.fref_hz
        self.fout = 16.0 * params.fref_hz
        self.period = 1.0 / params.fref_hz
        self.fl = params.lock_range_hz
        self.beta = TWO_PI * self.fl / self.fref
        self.table = params.frequency_table()
        self.replica = list(params.replica_error_s)
        self.flop_offset = params.flop_offset_s
        self.divider_delay = params.divider_delay_s

        # amplitude state: each pulse lifts the relative amplitude by 2Q fL/f0 cos(theta), it
        # decays with 2Q/w0 and moves the frequency by S times itself
        self.slope = params.amplitude_slope_hz
        tau = params.q / (math.pi * self.fout)
        self.decay = math.exp(-self.period / tau)
        self.lift = 2.0 * params.q * self.fl / self.fout
        self.amplitude_phase = 0.0 if self.slope is None else TWO_PI * self.slope * tau * (1.0 - self.decay)
        self.amplitude = 0.0

        self.theta = phase
        self.holds = 0
        self.start = float(slot)
        self.cycle = 0
        self.hold_level = 0
        self.inj_en = 0
        self.band = 0

        # DAC latency as a delay line of whole reference cycles
        self.delay = max(0, math.ceil(params.dac_settle_s * self.fref - 1e-9))
        self.pipe = [None] * self.delay
        self.pipe_index = 0
        self.code = None
        self.offset_hz = 0.0

    # state read by the logic and the benches

    @property
    def position(self):
        """Divider against the reference, output cycles (unwrapped)."""
        return self.theta / TWO_PI - self.holds + self.start

    @property
    def count(self):
        """1.25 GHz cycles counted by the divider since the start."""
        return math.floor((16 * self.cycle + self.position) / 4.0)

    @property
    def locked(self):
        return bool(self.inj_en) and abs(self.offset_hz) < self.fl

    def replica_error(self, trim):
        return self.replica[trim] + self.params.replica_drift_s(self.temperature)

    def lead(self, trim):
        """Divided edge ahead of the flop's clock, wrapped to half a reference period."""
        lead = self.position / self.fout + self.replica_error(trim)
        return lead - self.period * math.floor(lead / self.period + 0.5)

    def decision(self, trim):
        return 1 if self.lead(trim) > self.flop_offset else 0

    def free_running_hz(self, band, code):
        return self.table[band][code] + self.params.drift_hz(self.temperature)

    # stepping

    def advance(self, band, code, inj_en, hold, trim):
        """One reference cycle; returns the flop's decision at this cycle's edge."""
        if hold and not self.hold_level:
            self.holds += 1
        self.hold_level = hold

        if self.delay:
            applied = self.pipe[self.pipe_index]
            self.pipe[self.pipe_index] = code
            self.pipe_index = (self.pipe_index + 1) % self.delay
            if applied is None:
                applied = code
        else:
            applied = code
        self.code = applied
        self.band = band
        self.inj_en = inj_en

        lead = (self.theta / TWO_PI - self.holds + self.start) / self.fout + self.replica_error(trim)
        lead -= self.period * math.floor(lead / self.period + 0.5)
        early = 1 if lead > self.flop_offset else 0

        delta = self.temperature - self.params.temperature_c
        offset = (self.table[band][applied] + self.params.drift_hz_per_k * delta
                  + self.params.drift_hz_per_k2 * delta * delta - self.fout)
        self.offset_hz = offset
        step = TWO_PI * offset / self.fref
        if inj_en:
            step -= self.beta * math.sin(self.theta)
            if self.slope is not None:
                self.amplitude += self.lift * math.cos(self.theta)
        if self.slope is not None:
            # the phase that S a gathers until the next pulse
            step += self.amplitude_phase * self.amplitude
            self.amplitude *= self.decay
        self.theta += step
        self.cycle += 1
        return early

    def step(self, band, code, inj_en, hold, trim):
        """One reference cycle; returns (edges, early).

        edges lists the divider's quarter transitions in this cycle as (time, index):
        time in seconds from this cycle's reference edge, divider delay included, and
        index 0 for div_i rising, 1 div_q rising, 2 div_i falling, 3 div_q falling.
        """
        before = 16 * self.cycle + self.position
        early = self.advance(band, code, inj_en, hold, trim)
        after = 16 * self.cycle + self.position
        edges = []
        span = after - before
        if span > 0:
            quarter = math.floor(before / 4.0) + 1
            while 4 * quarter <= after:
                time = (4 * quarter - before) / span * self.period + self.divider_delay
                edges.append((time, quarter % 4))
                quarter += 1
        return edges, early

    def shift_reference(self, delay_s):
        """Delay the reference edges from now on by delay_s (a phase step)."""
        self.theta += TWO_PI * self.fout * delay_s


def stationary_angle(offset_hz, fl_hz):
    """Adler's stationary angle, or None where the oscillator slips."""
    if abs(offset_hz) > fl_hz:
        return None
    return math.asin(offset_hz / fl_hz)


def beat_hz(offset_hz, fl_hz):
    """Beat of the slipping phase, zero inside the lock range."""
    if abs(offset_hz) <= fl_hz:
        return 0.0
    return math.sqrt(offset_hz * offset_hz - fl_hz * fl_hz)
