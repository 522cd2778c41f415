"""Oscillator parameters from the block measurements of benches/model.py."""

from .oscillator import BITS, Noise, Oscillator, Supply, ramp_jitter  # noqa: F401

CHECK_SENSOR = 5e-12
CODES = (0,) + BITS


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


def noise_of(measured):
    noise = measured.get("noise")
    if not noise:
        return Noise(0.0, [], [])
    return Noise(noise["comparator_rms"], noise["frequency"], noise["current_density"])


def oscillator(name, measured):
    """One oscillator's equation parameters at the corner's supply, then at the other supplies."""
    nets, vdd = measured["nets"], measured["vdd"]
    points = [point for point in measured["points"] if point["oscillator"] == name]
    main = [point for point in points if point["vdd"] == vdd and point.get("code", 16) == 16]
    reference = pick(main, net="cref")
    fitted = [reference] + [point for point in main if point["net"] == "cx" and point["sensor"] != CHECK_SENSOR]
    if len(fitted) < 2 or max(point["sensor"] or 0 for point in fitted) < 10e-12:
        raise FitError(f"oscillator {name}: no period on a large sensor to fit Cd and td")

    # ramp time per volt against the net: (C + Cd)/I
    inverse, intercept = line([capacitance(point, nets) for point in fitted], [1 / point["slope"] for point in fitted])
    if inverse <= 0:
        raise FitError(f"oscillator {name}: ramp time does not grow with capacitance")
    current = 1 / inverse
    node = intercept * current

    # the ramp goes on rising for td after its trip, so its peak over vth is Vos + k·td
    delay, offset = line([point["slope"] for point in fitted], [point["peak"] - point["vth"] for point in fitted])
    if delay <= 0:
        raise FitError(f"oscillator {name}: the ramp's peak does not grow with its slope, so no trip delay")
    vth = reference["vth"]

    # what the ramp to the trip and the trip delay leave of the period
    stretches = [reference["slope"] / point["slope"] - 1 for point in fitted]
    rests = [
        point["period"] - delay - (capacitance(point, nets) + node) * (vth + offset) / current for point in fitted
    ]
    rest_stretch, rest = line(stretches, rests)

    leakage = measured["leakage"][name]
    result = Oscillator(
        name=name,
        current=current + leakage,
        node_capacitance=node,
        delay=delay,
        rest=rest,
        rest_stretch=rest_stretch,
        reference_slope=reference["slope"],
        leakage=leakage,
        supplies=[Supply(vdd, vth, offset, 1.0, 0.0)],
        noise=noise_of(measured),
        kick=measured["kick"][name],
    )
    if name == "b":
        result.code_current = {
            code: pick(points, vdd=vdd, net="cref", code=code)["slope"] * (nets["cref"] + node) + leakage
            for code in CODES
        }

    # other supplies: threshold, offset and current, with td as at the corner's supply, and the
    # shift of the rest
    for point in points:
        if point["vdd"] == vdd:
            continue
        load = capacitance(point, nets) + node
        scale = (point["slope"] * load + leakage) / result.charge_current(point.get("code"))
        supply_offset = point["peak"] - point["vth"] - point["slope"] * delay
        supply = Supply(point["vdd"], point["vth"], supply_offset, scale, 0.0)
        result.supplies.append(supply)
        if point["period"] is not None:
            net, code = capacitance(point, nets), point.get("code")
            supply.rest_shift = point["period"] - result.period(net, point["vdd"], code)
    return result


def oscillators(measured):
    return oscillator("a", measured), oscillator("b", measured)


def check_5p_pct(b, measured):
    """Model against the simulated period of B on 5 pF, which the fit never uses."""
    nets = measured["nets"]
    point = pick(measured["points"], oscillator="b", net="cx", sensor=CHECK_SENSOR, vdd=measured["vdd"])
    predicted = b.period(CHECK_SENSOR + nets["cx_extra"], measured["vdd"], 16)
    return 100 * (predicted / point["period"] - 1)
