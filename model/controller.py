"""The controller's calibration and reads, clock by clock, on modelled oscillator edges."""

import math
import random
from dataclasses import dataclass

CLOCK = 1e-6
SETTLE_CLOCKS = 1024
WATCHDOG_CLOCKS = 4095
GUARD_CLOCKS = 8
COUNTER_LIMIT = 4095
CALIBRATION_PERIODS = 32
FINE_PERIODS = 64
BRACKET_LIMIT = 2
REPEATS = 3


class Watchdog(Exception):
    """An edge did not come within 4095 clocks."""


class Overflow(Exception):
    """The up counter would pass 4095."""


@dataclass
class Conditions:
    """Supply and capacitances as functions of time in seconds."""

    vdd: object
    cx: object
    cref: float

    @classmethod
    def fixed(cls, vdd, cx, cref):
        return cls(lambda time: vdd, lambda time: cx, cref)


class Edges:
    """Rising edges of one oscillator from a start at a route change; the ramp starts from reset."""

    def __init__(self, oscillator, capacitance, conditions, start, code, rng):
        self.oscillator = oscillator
        self.capacitance = capacitance
        self.conditions = conditions
        self.code = code
        self.rng = rng
        self.time = start

    def next(self):
        ramp = self.oscillator.ramp(self.capacitance(self.time), self.conditions.vdd(self.time), self.code)
        self.time += ramp.period + self.oscillator.ramp_jitter(ramp) * self.rng.gauss(0.0, 1.0)
        return self.time

    def pull(self, time, kick):
        """The other oscillator's reset at this time lowers the shared vth by kick.

        A ramp whose trip lies less than kick/slope later crosses the lowered threshold at
        once, so its pending edge moves to this time plus its trip delay. Pulling only ever
        brings an edge earlier.
        """
        if kick <= 0:
            return
        capacitance, vdd = self.capacitance(time), self.conditions.vdd(time)
        delay = self.oscillator.delay
        crossing = self.time - delay
        if time <= crossing < time + kick / self.oscillator.slope(capacitance, vdd, self.code):
            self.time = time + delay


class Pair:
    """Edges of two running oscillators in time order, each reset pulling the other's ramp."""

    def __init__(self, first, second):
        self.edges = (first, second)
        self.pending = [first.next(), second.next()]

    def next(self):
        """(index, time) of the earlier pending edge; the other edge may be pulled by it."""
        index = 0 if self.pending[0] <= self.pending[1] else 1
        time, other = self.pending[index], 1 - index
        self.edges[other].pull(time, self.edges[index].oscillator.kick)
        self.pending[other] = self.edges[other].time
        self.pending[index] = self.edges[index].next()
        return index, time


def clock_of(time):
    """Clock at which the edge at this time leaves the second synchroniser flop."""
    return math.ceil(time / CLOCK) + 1


class Controller:
    """Clock-true sequence of calibration and conversion."""

    def __init__(self, oscillator_a, oscillator_b, conditions, seed=1):
        self.a = oscillator_a
        self.b = oscillator_b
        self.conditions = conditions
        self.rng = random.Random(seed)
        self.clock = 0
        self.code = 16
        self.valid = False
        self.log = []

    def edges(self, oscillator, net, code):
        if net == "cref":
            capacitance = lambda time: self.conditions.cref  # noqa: E731
        else:
            capacitance = self.conditions.cx
        return Edges(oscillator, capacitance, self.conditions, self.clock * CLOCK, code, self.rng)

    def wait_edge(self, edges, after):
        """Clock of the first synchronised edge later than clock after; the watchdog guards it."""
        while True:
            clock = clock_of(edges.next())
            if clock > after:
                if clock - after > WATCHDOG_CLOCKS:
                    raise Watchdog(f"no edge within {WATCHDOG_CLOCKS} clocks after clock {after}")
                return clock

    def measure(self, which, code, periods):
        """Clocks over a number of periods on Cref, after the settle wait and one discarded edge."""
        oscillator = self.a if which == "a" else self.b
        edges = self.edges(oscillator, "cref", code if which == "b" else None)
        begin = self.clock + SETTLE_CLOCKS
        first = self.wait_edge(edges, begin)
        clock = first
        for _ in range(periods):
            clock = self.wait_edge(edges, clock)
        self.clock = clock
        return clock - first

    def bracket(self, code, periods, previous):
        """DB at a code between two DA; a drifted bracket is repeated up to three times."""
        for repeat in range(REPEATS + 1):
            duration_b = self.measure("b", code, periods)
            following = self.measure("a", None, CALIBRATION_PERIODS)
            self.log.append(("bracket", code, periods, previous, duration_b, following))
            if abs(following - previous) <= BRACKET_LIMIT or repeat == REPEATS:
                return duration_b, previous, following
            previous = following
        raise AssertionError("unreachable")

    def calibrate(self):
        previous = self.measure("a", None, CALIBRATION_PERIODS)
        code = 0
        for bit in range(4, -1, -1):
            trial = code | 1 << bit
            periods = FINE_PERIODS if bit <= 1 else CALIBRATION_PERIODS
            duration_b, before, after = self.bracket(trial, periods, previous)
            if periods == FINE_PERIODS:
                keep = duration_b > before + after
            else:
                keep = 2 * duration_b > before + after
            if keep:
                code = trial
            previous = after

        candidates = sorted({min(31, max(0, code + step)) for step in (-1, 0, 1, 2)})
        best = None
        for candidate in candidates:
            duration_b, before, after = self.bracket(candidate, FINE_PERIODS, previous)
            score = abs(duration_b - (before + after))
            if best is None or score < best[0]:
                best = (score, candidate)
            previous = after
        self.code = best[1]
        self.valid = True
        return self.code

    def window(self, timed, counted, periods, timed_net, counted_net, code_timed, code_counted):
        """Counted edges while the timed oscillator makes a number of periods, after the guard.

        Both oscillators run together, so each reset may pull the other (Edges.pull).
        """
        after = self.clock + GUARD_CLOCKS
        pair = Pair(self.edges(timed, timed_net, code_timed), self.edges(counted, counted_net, code_counted))
        marks, counted_clocks = [], []
        # the timed oscillator's discarded edge, the opening edge and one edge a period
        while len(marks) < periods + 2:
            index, time = pair.next()
            clock = clock_of(time)
            if index == 1:
                counted_clocks.append(clock)
            elif clock > after:
                if clock - after > WATCHDOG_CLOCKS:
                    raise Watchdog(f"no edge within {WATCHDOG_CLOCKS} clocks after clock {after}")
                marks.append(clock)
                after = clock
        opening, closing = marks[1], marks[-1]
        # a counted edge later than the closing edge but in its clock is still counted
        while clock_of(pair.pending[1]) <= closing:
            index, time = pair.next()
            if index == 1:
                counted_clocks.append(clock_of(time))

        count = sum(opening < clock <= closing for clock in counted_clocks)
        if count > COUNTER_LIMIT:
            raise Overflow("up counter passed 4095")
        self.clock = closing
        return count

    def convert(self, preset, chop=False):
        """Count at a preset M after the calibration the sequence asks for."""
        if preset <= 0:
            raise ValueError("a preset of 0 is refused")
        if not self.valid:
            self.calibrate()
        if not chop:
            return self.window(self.b, self.a, preset, "cx", "cref", self.code, None)
        first = preset - preset // 2
        second = preset // 2
        count = self.window(self.b, self.a, first, "cx", "cref", self.code, None)
        if second:
            count += self.window(self.a, self.b, second, "cx", "cref", None, self.code)
        if count > COUNTER_LIMIT:
            raise Overflow("up counter passed 4095")
        return count
