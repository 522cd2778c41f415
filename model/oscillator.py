"""Ramp-and-reset oscillator periods and jitter from the block simulations."""

import math
from dataclasses import dataclass, field
from typing import NamedTuple

BITS = (1, 2, 4, 8, 16)


@dataclass
class Supply:
    """What changes with vdd, at one simulated supply."""

    vdd: float
    vth: float
    offset: float
    current_scale: float
    rest_shift: float


class Ramp(NamedTuple):
    current: float
    load: float
    slope: float
    rest: float
    period: float


@dataclass
class Noise:
    """Comparator input noise in V rms and the mirror's current noise density in A/sqrt(Hz).

    Both come from .noise runs at a static bias, because ngspice has no periodic noise analysis,
    so the jitter built from them is an estimate.
    """

    comparator: float
    frequency: list
    current_density: list

    def __post_init__(self):
        self.charges = {}

    def charge(self, period):
        """rms charge of one ramp: the current noise through the window |sin(pi f T)/(pi f)|^2."""
        key = float(f"{period:.4g}")
        if key not in self.charges:
            self.charges[key] = math.sqrt(charge_variance(self.frequency, self.current_density, key))
        return self.charges[key]


@dataclass
class Oscillator:
    """T = (C + Cd)·(vth + Vos)/I + td + tr(k), with I = I(code) - Ileak and k = I/(C + Cd).

    vth + Vos is the ramp's level at the comparator's trip, td the time from the trip to the
    reset edge, and tr(k) = tr0 + ts·(kref/k - 1) the rest of the period: the reset pulse, the
    release and the ramp's departure from a straight line.
    """

    name: str
    current: float
    node_capacitance: float
    delay: float
    rest: float
    rest_stretch: float
    reference_slope: float
    leakage: float
    supplies: list
    code_current: dict = field(default_factory=dict)
    noise: Noise = field(default_factory=lambda: Noise(0.0, [], []))
    kick: float = 0.0  # step of vth at this oscillator's reset, which the other one sees

    def charge_current(self, code=None):
        if code is None or not self.code_current:
            return self.current
        return trim_current(self.code_current, code)

    def at_supply(self, vdd):
        """Supply parameters interpolated in vdd between the simulated supplies, held beyond them."""
        points = sorted(self.supplies, key=lambda supply: supply.vdd)
        if vdd <= points[0].vdd:
            return points[0]
        if vdd >= points[-1].vdd:
            return points[-1]
        for low, high in zip(points, points[1:]):
            if low.vdd <= vdd <= high.vdd:
                share = (vdd - low.vdd) / (high.vdd - low.vdd)
                return Supply(
                    vdd,
                    *(
                        getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                        for name in ("vth", "offset", "current_scale", "rest_shift")
                    ),
                )
        raise ValueError(f"no supply bracket for {vdd} V")

    def ramp(self, capacitance, vdd, code=None):
        """Current, load, slope, rest and period on a net at a supply and code."""
        supply = self.at_supply(vdd)
        current = self.charge_current(code) * supply.current_scale - self.leakage
        load = capacitance + self.node_capacitance
        slope = current / load
        rest = self.rest + self.rest_stretch * self.stretch(slope) + supply.rest_shift
        return Ramp(current, load, slope, rest, (supply.vth + supply.offset) / slope + self.delay + rest)

    def stretch(self, slope):
        """Ramp time per volt over the reference's, less one."""
        return self.reference_slope / slope - 1

    def slope(self, capacitance, vdd, code=None):
        return self.ramp(capacitance, vdd, code).slope

    def rest_time(self, capacitance, vdd, code=None):
        return self.ramp(capacitance, vdd, code).rest

    def period(self, capacitance, vdd, code=None):
        return self.ramp(capacitance, vdd, code).period

    def jitter(self, capacitance, vdd, code=None):
        return self.ramp_jitter(self.ramp(capacitance, vdd, code))

    def ramp_jitter(self, ramp):
        """rms period jitter of one ramp: comparator noise over the slope, charge noise over I."""
        return ramp_jitter(self.noise, ramp.current, ramp.load, ramp.period)


def trim_current(code_current, code):
    """Charge current at a trim code from code 0 and each bit alone: I(0) + sum of each set bit's step."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0 to 31")
    base = code_current[0]
    return base + sum(code_current[bit] - base for bit in BITS if code & bit)


def charge_variance(frequencies, densities, period, points_per_decade=200):
    """Integral of S(f)·|sin(pi f T)/(pi f)|^2 over the simulated band.

    The density is interpolated in log-log on a fine grid, and above f·T = 4 the window is
    taken at its mean 1/(2 pi^2 f^2), which a grid cannot follow through every lobe.
    """
    if len(frequencies) < 2:
        return 0.0
    low, high = math.log10(frequencies[0]), math.log10(frequencies[-1])
    count = max(2, int((high - low) * points_per_decade) + 1)
    grid = [10 ** (low + (high - low) * index / (count - 1)) for index in range(count)]
    logs = [math.log10(max(density, 1e-40)) for density in densities]
    total, place = 0.0, 0
    previous = None
    for frequency in grid:
        while place < len(frequencies) - 2 and frequencies[place + 1] < frequency:
            place += 1
        left, right = frequencies[place], frequencies[place + 1]
        share = (math.log10(frequency) - math.log10(left)) / (math.log10(right) - math.log10(left))
        density = 10 ** (logs[place] + share * (logs[place + 1] - logs[place]))
        if frequency * period < 4:
            window = (math.sin(math.pi * frequency * period) / (math.pi * frequency)) ** 2
        else:
            window = 1 / (2 * math.pi**2 * frequency**2)
        value = density**2 * window
        if previous is not None:
            total += (previous[1] + value) / 2 * (frequency - previous[0])
        previous = (frequency, value)
    return total


def ramp_jitter(noise, current, capacitance, period):
    """Period jitter from the comparator's input noise over the ramp slope and the mirror's charge noise."""
    slope = current / capacitance
    comparator = noise.comparator / slope
    mirror = noise.charge(period) / current
    return math.sqrt(comparator**2 + mirror**2)
