"""A on Cref, then B on Cref at codes 0, 16 and 31, in one transient of one mismatch sample."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

from spicerun import BenchError, failed_measures, pwl, require, run, values_of  # noqa: E402

CODES = (0, 16, 31)
SKIPPED = 1
TIMED = 1


def phases(vdd):
    """(name, start, stop, controls) in seconds; a phase lasts five slow periods."""
    slow_period = 2e-12 * vdd / 3 / 12e-9
    length = (SKIPPED + TIMED + 2) * slow_period
    start = 1e-3
    found = [("a", start, start + length, {"en_a": 1, "s_acref": 1, "code": 16})]
    for code in CODES:
        begin = found[-1][2]
        found.append((f"b{code}", begin, begin + length, {"en_b": 1, "s_bcref": 1, "code": code}))
    return found


def control_sources(steps, vaon):
    """A PWL source for each control pin, through 1 kOhm, from the phases' levels."""
    pins = ["en_a", "en_b", "s_acref", "s_acx", "s_bcref", "s_bcx", "t0", "t1", "t2", "t3", "t4"]
    lines = []
    for pin in pins:
        points = [(0.0, 0.0)]
        for _, begin, _, controls in steps:
            level = controls["code"] >> int(pin[1]) & 1 if pin.startswith("t") else controls.get(pin, 0)
            points.append((begin, level * vaon))
        lines += [f"vd_{pin} d_{pin} 0 pwl({pwl(points)})", f"rd_{pin} d_{pin} {pin} 1k"]
    return lines


def deck(header, netlist, vdd, vaon):
    steps = phases(vdd)
    half = vdd / 2
    lines = [
        "alswap-cdc trim range on cref",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/alswap_cdc.spice"}"',
        f"vvdd vdd 0 pwl(0 0 10u {vdd})",
        f"vvaon vaon 0 pwl(0 0 10u {vaon})",
        "csensor cx 0 5p",
        *control_sources(steps, vaon),
        "xdut vdd vaon 0 cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b alswap_cdc",
        "cosc_a osc_a 0 5f",
        "cosc_b osc_b 0 5f",
        ".save v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)",
        # at the default 1e-3 one ss_cold sample drove B's mirror feed to -0.7 V after a reset
        # and stopped the oscillator, a solver error that 1e-4 does not make (design notes)
        ".options reltol=1e-4",
        # 1 us, not 100 ns: an ss_cold sample read the same edges to six digits at both (design notes)
        f".tran 50n {steps[-1][2]:.9g} 0 1u",
    ]
    for name, begin, _, _ in steps:
        node = "rst_a" if name == "a" else "rst_b"
        for edge in (SKIPPED + 1, SKIPPED + 1 + TIMED):
            lines.append(f".meas tran {name}_edge{edge} when v(xdut.xcore.{node})={half:.6g} rise={edge} td={begin:.9g}")
    return "\n".join(lines + [".control", "set num_threads=1", "run", ".endc", ".end", ""])


def periods(log, vdd):
    """{phase: period in s} from an ngspice log; a missing, failed or late edge fails."""
    values, failed = values_of(log), failed_measures(log)
    found = {}
    for name, _, stop, _ in phases(vdd):
        names = [f"{name}_edge{SKIPPED + 1}", f"{name}_edge{SKIPPED + 1 + TIMED}"]
        first, last = require(values, names, failed)
        if not first < last <= stop:
            raise BenchError(f"phase {name}: edges at {first:.6g} s and {last:.6g} s fall outside the phase")
        found[name] = (last - first) / TIMED
    return found


def figures(period_a, period_b):
    """in_range, residual_pct and untrimmed_pct from A's period and B's at codes 0, 16 and 31.

    B's current is taken as linear in the code between 0 and 16 and between 16 and 31,
    so 1/period is interpolated piecewise and the best code is the nearest in current.
    """
    if any(value <= 0 for value in [period_a, *period_b.values()]):
        raise BenchError("a period is not positive")
    rate = {code: 1 / period_b[code] for code in CODES}
    target = 1 / period_a

    def rate_at(code):
        low, high = (0, 16) if code <= 16 else (16, 31)
        return rate[low] + (rate[high] - rate[low]) * (code - low) / (high - low)

    in_range = int(min(rate[0], rate[31]) <= target <= max(rate[0], rate[31]))
    best = min(range(32), key=lambda code: abs(rate_at(code) - target))
    residual = 100 * (target / rate_at(best) - 1)
    untrimmed = 100 * (period_b[16] / period_a - 1)
    return {"in_range": in_range, "best_code": best, "residual_pct": residual, "untrimmed_pct": untrimmed}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vaon = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VAON"])
    log = run(folder, "trim", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vaon))
    found = periods(log, vdd)
    result = figures(found["a"], {code: found[f"b{code}"] for code in CODES})
    print(f"tref_a_us = {found['a'] * 1e6:.6g}")
    for code in CODES:
        print(f"tref_b{code}_us = {found[f'b{code}'] * 1e6:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"trim bench: {error}")
