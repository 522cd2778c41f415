"""Calibrated reads, the SNDR record and the cross-supply case."""

import math

from .controller import Conditions, Controller
from .spectrum import coherent_bin, power_bins, sndr_db

PRESET = 128
SUPPLY_LOW = 0.9
SUPPLY_HIGH = 1.8


def error_pct(count, preset, cx, cref):
    return 100 * (count / (preset * cx / cref) - 1)


def calibrated_reads(a, b, sensors, cref, vdd, preset=PRESET, seed=1, chop=False, read_vdd=None):
    """One calibration at vdd, then a read of each capacitance in turn at read_vdd (vdd when
    not given); returns (code, [counts])."""
    state = {"cx": sensors[0], "vdd": vdd}
    conditions = Conditions(lambda time: state["vdd"], lambda time: state["cx"], cref)
    controller = Controller(a, b, conditions, seed)
    code = controller.calibrate()
    if read_vdd is not None:
        state["vdd"] = read_vdd
    counts = []
    for cx in sensors:
        state["cx"] = cx
        counts.append(controller.convert(preset, chop))
    return code, counts


def calibrated_read(a, b, cx, cref, vdd, preset=PRESET, chop=False, seed=1, read_vdd=None):
    """calibrated_reads of one capacitance; returns (code, count)."""
    code, counts = calibrated_reads(a, b, [cx], cref, vdd, preset, seed, chop, read_vdd)
    return code, counts[0]


def worse(first, second):
    """The value of larger magnitude, either sign."""
    return first if abs(first) >= abs(second) else second


def cross_supply_pct(a, b, cx, cref, seed=1):
    """Worse error of a chopped read at one supply limit after calibration at the other."""
    errors = []
    for calibrate_at, read_at in ((SUPPLY_HIGH, SUPPLY_LOW), (SUPPLY_LOW, SUPPLY_HIGH)):
        _, count = calibrated_read(a, b, cx, cref, calibrate_at, chop=True, seed=seed, read_vdd=read_at)
        errors.append(error_pct(count, PRESET, cx, cref))
    return worse(*errors)


def sine_record(a, b, cref, extra, vdd, conversions=256, cycles=7, low=2e-12, high=30e-12, seed=1):
    """Codes of back-to-back conversions of a sensor sine held during each conversion.

    The sensor runs from low to high pad capacitance; extra is the on-chip part of the cx net.
    Returns (codes, signal bin, window in seconds).
    """
    signal_bin = coherent_bin(conversions, cycles)
    middle, amplitude = (high + low) / 2, (high - low) / 2
    state = {"cx": middle + extra}
    conditions = Conditions(lambda time: vdd, lambda time: state["cx"], cref)
    controller = Controller(a, b, conditions, seed)
    controller.calibrate()
    begin = controller.clock
    codes = []
    for index in range(conversions):
        state["cx"] = middle + amplitude * math.sin(2 * math.pi * signal_bin * index / conversions) + extra
        codes.append(controller.convert(PRESET))
    window = (controller.clock - begin) * 1e-6
    return codes, signal_bin, window


def sndr_figures(a, b, cref, extra, vdd, conversions=256, seed=1):
    codes, signal_bin, window = sine_record(a, b, cref, extra, vdd, conversions, seed=seed)
    return {
        "sndr_db": sndr_db(codes, signal_bin),
        "sndr_conversions": conversions,
        "sndr_signal_bin": signal_bin,
        "sndr_window_ms": window * 1e3,
        "powers": power_bins(codes),
    }
