"""Writes the model's known-answer inputs, worked out by hand from ideal ramps.

The ramp cases are the lines that the model bench's scout and main runs would print for straight
ramps of a given trip offset and delay. In offset_first A's offset is the larger and B's delay
the longer, in delay_first the reverse.
"""

import importlib.util
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
found = importlib.util.spec_from_file_location("model_bench", HERE.parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(found)
found.loader.exec_module(bench)

CURRENT, NODE, THRESHOLD, OFFSET, DELAY, REST = 20e-9, 10e-15, 0.3, 3e-3, 150e-9, 100e-9
CREF, EXTRA, VDD = 2.1e-12, 30e-15, 0.9
CODES = (0, 1, 2, 4, 8, 16)
NOISE = {"comparator_rms": 1e-4, "frequency": [10.0 ** (1 + index / 10) for index in range(71)],
         "current_density": [1e-15] * 71}

# offset and delay of A and B in each ramp case
RAMP_CASES = {
    "offset_first": {"a": (3e-3, 150e-9), "b": (0.5e-3, 600e-9)},
    "delay_first": {"a": (0.5e-3, 600e-9), "b": (3e-3, 150e-9)},
}
OTHER_SUPPLY = 1.8
OTHER_SCALE = 1.1


def code_current(code):
    return CURRENT * (144 + code) / 160


def ideal_point(oscillator, net, sensor, code):
    current = code_current(code) if oscillator == "b" else CURRENT
    load = (CREF if net == "cref" else sensor + EXTRA) + NODE
    return {
        "oscillator": oscillator, "net": net, "sensor": sensor, "code": code, "vdd": VDD,
        "period": load * (THRESHOLD + OFFSET) / current + REST + DELAY, "slope": current / load,
        "vth": THRESHOLD, "peak": THRESHOLD + OFFSET + DELAY * current / load,
    }


def measured_case():
    points = [ideal_point("a", "cref", None, 16), ideal_point("a", "cx", 2e-12, 16),
              ideal_point("a", "cx", 30e-12, 16)]
    points += [ideal_point("b", "cref", None, code) for code in CODES]
    points += [ideal_point("b", "cx", sensor, 16) for sensor in (2e-12, 5e-12, 30e-12)]
    return {
        "about": "written by tests/cases/make_model_measured.py",
        "vdd": VDD,
        "nets": {"cref": CREF, "cx_extra": EXTRA},
        "points": points,
        "leakage": {"a": 0.0, "b": 0.0},
        "kick": {"a": 0.0, "b": 0.0},
        "noise": NOISE,
    }


def window_lines(window, offset, delay):
    """Figure lines of one window for a straight ramp that starts REST after each reset edge."""
    name, oscillator, net, sensor, code, supply, begin, stop, full = window
    current = code_current(code) if oscillator == "b" else CURRENT
    threshold = supply / 3
    if supply != VDD:
        current *= OTHER_SCALE
    load = (CREF if net == "cref" else sensor + EXTRA) + NODE
    slope = current / load
    trip_level = threshold + offset
    rise = trip_level / slope

    first_start = begin + REST
    e1 = first_start + rise + delay
    start = e1 + REST if full else first_start
    values = {
        "e1": e1,
        "vth": threshold,
        "low": start + 0.2 * threshold / slope,
        "high": start + 0.8 * threshold / slope,
        "peak": trip_level + slope * delay,
        "vthpeak": threshold,
        "leak0": 0.0,
        "leak1": 0.0,
    }
    if full:
        values["e2"] = start + rise + delay
    if values.get("e2", e1) > stop:
        raise SystemExit(f"window {name}: the ramp case does not fit its window")
    lines = [f"{name}_{key:<16}= {value:.9e}" for key, value in values.items()]
    if name in bench.KICKS.values():
        lines += [f"{name}_kick_high = {threshold + 1e-4:.9e}", f"{name}_kick_low = {threshold:.9e}"]
    return lines


def ramp_logs(case):
    """Scout and main logs of one ramp case."""
    scout = [
        f"* ideal ramps of tests/cases/make_model_measured.py, case {case}",
        f"probe_cx_start = {0.0:.9e}",
        f"probe_charge_cx_start = {0.0:.9e}",
        f"probe_cx_end = {0.95 * VDD / 3:.9e}",
        f"probe_charge_cx_end = {(2e-12 + EXTRA) * 0.95 * VDD / 3 / 1e-12:.9e}",
        f"probe_cref_start = {0.0:.9e}",
        f"probe_charge_cref_start = {0.0:.9e}",
        f"probe_cref_end = {0.95 * VDD / 3:.9e}",
        f"probe_charge_cref_end = {CREF * 0.95 * VDD / 3 / 1e-12:.9e}",
        f"probe_rst_a = {0.0:.9e}",
        f"probe_rst_b = {0.0:.9e}",
        f"probe_vth = {VDD / 3:.9e}",
    ]
    offsets = RAMP_CASES[case]
    for window in bench.plan(VDD).windows:
        scout += window_lines(window, *offsets[window[1]])
    period = CREF + NODE
    period = period * (VDD / 3 + offsets["a"][0]) / CURRENT + REST + offsets["a"][1]
    main = [f"* ideal ramps of tests/cases/make_model_measured.py, case {case}"]
    for window in bench.plan(VDD, period).windows:
        main += window_lines(window, *offsets[window[1]])
    return "\n".join(scout) + "\n", "\n".join(main) + "\n"


def noise_rows():
    """Flicker corner at 1 kHz over a floor of 1 fA/sqrt(Hz), ten points a decade from 10 Hz."""
    frequencies = [10.0 ** (1 + index / 10) for index in range(71)]
    return [f" {frequency:.10e}  {1e-15 * (1 + 1e3 / frequency) ** 0.5:.10e} " for frequency in frequencies]


def main():
    (HERE / "model_measured.json").write_text(json.dumps(measured_case(), indent=1) + "\n")
    rows = noise_rows()
    (HERE / "model_noise_good").mkdir(exist_ok=True)
    (HERE / "model_noise_good" / "current_noise.txt").write_text("\n".join(rows) + "\n")
    rows[30] = rows[30] + " 3"
    (HERE / "model_noise_garbled").mkdir(exist_ok=True)
    (HERE / "model_noise_garbled" / "current_noise.txt").write_text("\n".join(rows) + "\n")
    for case in RAMP_CASES:
        scout, main_log = ramp_logs(case)
        (HERE / f"model_ramp_{case}_scout.log").write_text(scout)
        (HERE / f"model_ramp_{case}_main.log").write_text(main_log)


if __name__ == "__main__":
    main()
