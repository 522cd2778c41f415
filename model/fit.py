"""Oscillator parameters from the block measurements of benches/model.py."""

import math

from .oscillator import Oscillator, Supply

CHECK_SENSOR = 5e-12
CODES = (0, 16, 31)


class FitError(Exception):
    pass


def line(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    if count < 2:
        raise FitError("a line needs two points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise FitError("the points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def capacitance(point, nets):
    if point["net"] == "cref":
        return nets["cref"]
    return point["sensor"] + nets["cx_extra"]


def pick(points, **wanted):
    found = [point for point in points if all(point.get(key) == value for key, value in wanted.items())]
    if len(found) != 1:
        raise FitError(f"expected one measurement with {wanted}, found {len(found)}")
    return found[0]


def oscillator(name, measured):
    """One oscillator's equation parameters at the corner's supply, then at the other supplies."""
    nets, vdd = measured["nets"], measured["vdd"]
    points = [point for point in measured["points"] if point["oscillator"] == name]
    main = [point for point in points if point["vdd"] == vdd and point.get("code", 16) == 16]
    reference = pick(main, net="cref")
    fitted = [reference] + [point for point in main if point["net"] == "cx" and point["sensor"] != CHECK_SENSOR]
    if len(fitted) < 2 or max(point["sensor"] or 0 for point in fitted) < 10e-12:
        raise FitError(f"oscillator {name}: no period on a large sensor to fit Cd and td")

    inverse, intercept = line([capacitance(point, nets) for point in fitted], [1 / point["slope"] for point in fitted])
    if inverse <= 0:
        raise FitError(f"oscillator {name}: ramp time does not grow with capacitance")
    current = 1 / inverse
    node = intercept * current
    vth = reference["vth"]
    offset = reference["trip"] - reference["vth"]

    delays = [
        point["period"] - (capacitance(point, nets) + node) * (vth + offset) / current for point in fitted
    ]
    stretches = [reference["slope"] / point["slope"] - 1 for point in fitted]
    stretch, delay = line(stretches, delays)

    leakage = measured["leakage"][name]
    result = Oscillator(
        name=name,
        current=current + leakage,
        node_capacitance=node,
        delay=delay,
        delay_stretch=stretch,
        reference_slope=reference["slope"],
        leakage=leakage,
        jitter=measured["jitter"][name],
        supplies=[Supply(vdd, vth, offset, 1.0, 0.0)],
        kick=measured["kick"][name],
    )
    if name == "b":
        result.code_current = {
            code: pick(points, vdd=vdd, net="cref", code=code)["slope"] * (nets["cref"] + node) + leakage
            for code in CODES
        }

    for point in points:
        if point["vdd"] == vdd:
            continue
        load = capacitance(point, nets) + node
        scale = (point["slope"] * load + leakage) / result.charge_current(point.get("code"))
        supply = Supply(point["vdd"], point["vth"], point["trip"] - point["vth"], scale, 0.0)
        result.supplies.append(supply)
        if point["period"] is not None:
            predicted = result.period(capacitance(point, nets), point["vdd"], point.get("code"))
            supply.delay_shift = point["period"] - predicted
    return result


def oscillators(measured):
    return oscillator("a", measured), oscillator("b", measured)


def check_5p_pct(b, measured):
    """Model against the simulated period of B on 5 pF, which the fit never uses."""
    nets = measured["nets"]
    point = pick(measured["points"], oscillator="b", net="cx", sensor=CHECK_SENSOR, vdd=measured["vdd"])
    predicted = b.period(CHECK_SENSOR + nets["cx_extra"], measured["vdd"], 16)
    return 100 * (predicted / point["period"] - 1)


def ramp_jitter(noise, current, capacitance, period):
    """Period jitter from the comparator's input noise over the ramp slope and the mirror's charge noise.

    The charge noise integrates the mirror's current noise density through the window of one
    period, |sin(pi f T)/(pi f)|^2; the comparator term is its output noise over its low-frequency gain.
    """
    slope = current / capacitance
    comparator = noise["comparator_rms"] / slope
    charge = 0.0
    frequencies, densities = noise["frequency"], noise["current_density"]
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        middle = math.sqrt(low * high)
        window = (math.sin(math.pi * middle * period) / (math.pi * middle)) ** 2
        density = (densities[index - 1] ** 2 + densities[index] ** 2) / 2
        charge += density * window * (high - low)
    mirror = math.sqrt(charge) / current
    return math.sqrt(comparator**2 + mirror**2)
