"""Writes model_measured.json: block measurements of an ideal pair worked from the period equation."""

import json
from pathlib import Path

CURRENT, NODE, THRESHOLD, OFFSET, DELAY = 20e-9, 10e-15, 0.3, 3e-3, 150e-9
CREF, EXTRA = 2.1e-12, 30e-15


def point(oscillator, net, sensor, code):
    current = CURRENT * (144 + code) / 160 if oscillator == "b" else CURRENT
    load = (CREF if net == "cref" else sensor + EXTRA) + NODE
    return {
        "oscillator": oscillator, "net": net, "sensor": sensor, "code": code, "vdd": 0.9,
        "period": load * (THRESHOLD + OFFSET) / current + DELAY, "slope": current / load,
        "vth": THRESHOLD, "trip": THRESHOLD + OFFSET,
    }


points = [point("a", "cref", None, 16), point("a", "cx", 2e-12, 16), point("a", "cx", 30e-12, 16)]
points += [point("b", "cref", None, code) for code in (0, 16, 31)]
points += [point("b", "cx", sensor, 16) for sensor in (2e-12, 5e-12, 30e-12)]
measured = {
    "about": "written by tests/cases/make_model_measured.py",
    "vdd": 0.9,
    "nets": {"cref": CREF, "cx_extra": EXTRA},
    "points": points,
    "leakage": {"a": 0.0, "b": 0.0},
    "kick": {"a": 0.0, "b": 0.0},
    "jitter": {"a": 0.0, "b": 0.0},
}
Path(__file__).with_name("model_measured.json").write_text(json.dumps(measured, indent=1) + "\n")
