"""The model's plant stepped once a clk_logic cycle against the harness around ilcm_logic."""

import math
from collections import deque
from dataclasses import dataclass

from cocotb.triggers import ValueChange

CYCLES_PER_TICK = 4
FLOP_INTERVAL = 8


@dataclass
class Drive:
    locked: int
    lock_lost: int
    cal_fail: int
    band: int
    code: int
    trim: int
    inj_en: int
    hold: int

    @classmethod
    def unpack(cls, word):
        return cls(locked=word >> 21 & 1, lock_lost=word >> 20 & 1, cal_fail=word >> 19 & 1,
                   band=word >> 16 & 7, code=word >> 6 & 1023, trim=word >> 2 & 15,
                   inj_en=word >> 1 & 1, hold=word & 1)


# what the plant takes until the logic's outputs are known
IDLE = Drive(locked=0, lock_lost=0, cal_fail=0, band=3, code=512, trim=8, inj_en=0, hold=0)


class Link:
    """Reads the logic's outputs at each tick and steps the plant four reference cycles.

    The plant takes the outputs of clk_logic edge n from reference cycle n on, as the
    model's own loop does. The harness plays the divider back one reference cycle
    late, because cycle n has begun when the tick reads the outputs; that delay moves
    no count and no decision. `extra_latency` holds every flop decision back that many
    clk_logic cycles.
    """

    def __init__(self, dut, plant, extra_latency=0):
        self.dut = dut
        self.ticks = 0
        self.unknown = 0
        self.drive = None
        self.delay = deque([-1] * extra_latency)
        self.watchers = []
        self.set_reference(True)
        self.use_plant(plant)
        self._phases = [dut.next_phase0, dut.next_phase1, dut.next_phase2, dut.next_phase3]
        self._tick = dut.tick
        self._word = dut.drive_word
        self._decision = dut.next_decision

    @property
    def time_us(self):
        return self.ticks * CYCLES_PER_TICK / self.fref * 1e6

    def use_plant(self, plant):
        """Switch to another plant, at its own reference frequency."""
        self.plant = plant
        self.fref = plant.fref
        self.dut.half_period_fs.value = round(0.5e15 / plant.fref)
        # whole div_out cycles ahead of the harness, so its divider never runs back
        self.base = math.floor(float(self.dut.phase_now.value)) + 1 - plant.cycle

    def set_reference(self, on):
        self.ref_on = on
        self.dut.ref_on.value = int(on)

    async def run(self, ticks, until=None):
        """Step `ticks` clk_logic cycles, or fewer once `until(link)` is true."""
        for _ in range(ticks):
            await ValueChange(self._tick)
            word = self._word.value
            if word >= 0:
                self.drive = Drive.unpack(word)
            elif self.dut.rst_n.value == 1:
                self.unknown += 1
            self._step(self.drive or IDLE)
            self.ticks += 1
            for watch in self.watchers:
                watch(self)
            if until is not None and self.drive is not None and until(self):
                return True
        return False

    def _step(self, drive):
        plant = self.plant
        # Without a reference there are no pulses to inject and no flop clock.
        inj_en = drive.inj_en if self.ref_on else 0
        decision = -1
        for k in range(CYCLES_PER_TICK):
            sampled = plant.cycle % FLOP_INTERVAL == 0
            early = plant.advance(drive.band, drive.code, inj_en, drive.hold, drive.trim)
            if sampled and self.ref_on:
                decision = 2 * k + early
            self._phases[k].value = self.base + plant.cycle + plant.position / 16.0
        if self.delay:
            self.delay.append(decision)
            decision = self.delay.popleft()
        self._decision.value = decision


async def reset(link, ticks=4):
    link.dut.rst_n.value = 0
    await link.run(ticks)
    link.dut.rst_n.value = 1
