"""Ramp-and-reset oscillator periods from the block simulations."""

from dataclasses import dataclass, field


@dataclass
class Supply:
    """What changes with vdd, at one simulated supply."""

    vdd: float
    vth: float
    offset: float
    current_scale: float
    delay_shift: float


@dataclass
class Oscillator:
    """T = (C + Cd)·(vth + Vos)/I + td(slope), with I = I(code) - Ileak."""

    name: str
    current: float
    node_capacitance: float
    delay: float
    delay_stretch: float
    reference_slope: float
    leakage: float
    jitter: float
    supplies: list
    code_current: dict = field(default_factory=dict)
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
                        for name in ("vth", "offset", "current_scale", "delay_shift")
                    ),
                )
        raise ValueError(f"no supply bracket for {vdd} V")

    def slope(self, capacitance, vdd, code=None):
        """dV/dt of the ramp, I/(C + Cd)."""
        supply = self.at_supply(vdd)
        current = self.charge_current(code) * supply.current_scale - self.leakage
        return current / (capacitance + self.node_capacitance)

    def trip_delay(self, capacitance, vdd, code=None):
        """Time from the ramp's crossing of its threshold to the reset edge."""
        return self.ramp_delay(self.slope(capacitance, vdd, code)) + self.at_supply(vdd).delay_shift

    def period(self, capacitance, vdd, code=None):
        supply = self.at_supply(vdd)
        return (supply.vth + supply.offset) / self.slope(capacitance, vdd, code) + self.trip_delay(
            capacitance, vdd, code
        )

    def ramp_delay(self, slope):
        """td at the reference slope, growing linearly with the ramp's time per volt."""
        return self.delay + self.delay_stretch * (self.reference_slope / slope - 1)


def trim_current(code_current, code):
    """Charge current at a trim code, linear between the currents at codes 0, 16 and 31.

    The trim array is thermometer-coded, one unit a step, so each half is a straight line.
    """
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0 to 31")
    low, high = (0, 16) if code <= 16 else (16, 31)
    share = (code - low) / (high - low)
    return code_current[low] + share * (code_current[high] - code_current[low])
