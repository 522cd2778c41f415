"""Record tables of the error model from the parameter files that benches/model.py leaves in its run folders.

usage: python3 -m model.records RUNS OUT
RUNS holds signoff sim output folders; every model_parameters.json below them is read.
"""

import json
import math
import sys
from pathlib import Path

from . import fit, reads
from .controller import Conditions, Controller, Overflow, Watchdog

SENSORS_PF = [2, 3, 4, 5, 6, 8, 10, 12, 15, 18, 20, 22, 25, 28, 30]
GRID_SUPPLIES = [0.9, 1.2, 1.5, 1.8]
RAMP = 10.0


def load(runs):
    """Parameter sets of every model run, and (run, failure) for each run that gave none."""
    found, failed = [], []
    for folder in sorted(Path(runs).glob("*/spec/model/*")):
        run = str(folder.relative_to(runs))
        path = folder / "model_parameters.json"
        if path.exists():
            measured = json.loads(path.read_text())
            measured["run"] = run
            found.append(measured)
            continue
        log = folder / "command.log"
        last = log.read_text().strip().split("\n")[-1] if log.exists() else "no command log"
        failed.append((run, last.replace(",", ";")))
    if not found:
        raise SystemExit(f"no model_parameters.json under {runs}")
    return found, failed


def outcome(function):
    """A read's figure, or the way it failed."""
    try:
        return f"{function():.4f}", ""
    except (Watchdog, Overflow, ValueError) as error:
        return "", f"{type(error).__name__}: {error}"


def linearity(measured):
    a, b = fit.oscillators(measured)
    cref, extra, vdd = measured["nets"]["cref"], measured["nets"]["cx_extra"], measured["vdd"]
    rows = []
    for sensor in SENSORS_PF:
        cx = sensor * 1e-12 + extra

        def error():
            _, count = reads.calibrated_read(a, b, cx, cref, vdd)
            return reads.error_pct(count, reads.PRESET, cx, cref)

        rows.append([measured["corner"], sensor, *outcome(error)])
    return rows


def spectrum(measured):
    a, b = fit.oscillators(measured)
    nets = measured["nets"]
    found = reads.sndr_figures(a, b, nets["cref"], nets["cx_extra"], measured["vdd"])
    rows = []
    for index, power in enumerate(found["powers"]):
        rows.append([measured["corner"], index, f"{10 * math.log10(power) if power > 0 else -400:.3f}"])
    return rows, found


def cross_read(calibrated, read, vdd_calibrate, vdd_read, chop, sensor=5e-12):
    """Calibrate with one parameter set and supply, read with another."""
    a, b = calibrated
    nets = read[2]
    cx, cref = sensor + nets["cx_extra"], nets["cref"]
    supply = {"vdd": vdd_calibrate}
    controller = Controller(a, b, Conditions(lambda time: supply["vdd"], lambda time: cx, cref))
    controller.calibrate()
    controller.a, controller.b = read[0], read[1]
    supply["vdd"] = vdd_read
    return reads.error_pct(controller.convert(reads.PRESET, chop), reads.PRESET, cx, cref)


def grid(runs):
    """Every pair of (run, supply) points: calibrate at one, read 5 pF at the other, plain and chopped."""
    sets = []
    for measured in runs:
        a, b = fit.oscillators(measured)
        sets.append((a, b, measured["nets"], measured))
    rows = []
    for first in sets:
        for second in sets:
            for vdd_calibrate in GRID_SUPPLIES:
                for vdd_read in GRID_SUPPLIES:
                    for chop in (False, True):
                        figure, failure = outcome(
                            lambda: cross_read(first[:2], second, vdd_calibrate, vdd_read, chop))
                        rows.append([first[3]["run"], vdd_calibrate, second[3]["run"], vdd_read, int(chop),
                                     figure, failure])
    return rows


def ramp(measured, start, slope):
    """Calibration while vdd moves at slope V/s from start; 5 pF read at the supply reached."""
    a, b = fit.oscillators(measured)
    nets = measured["nets"]
    cx, cref = 5e-12 + nets["cx_extra"], nets["cref"]
    state = {"held": None}

    def vdd(time):
        if state["held"] is not None:
            return state["held"]
        return start + slope * time

    controller = Controller(a, b, Conditions(vdd, lambda time: cx, cref))
    try:
        code = controller.calibrate()
    except (Watchdog, Overflow) as error:
        return [measured["run"], start, slope, "", "", f"{type(error).__name__}: {error}"]
    state["held"] = vdd(controller.clock * 1e-6)
    figure, failure = outcome(
        lambda: reads.error_pct(controller.convert(reads.PRESET), reads.PRESET, cx, cref))
    return [measured["run"], start, slope, code, figure, failure]


def cross_seeds(runs):
    rows = []
    for measured in runs:
        a, b = fit.oscillators(measured)
        nets = measured["nets"]
        figure, failure = outcome(lambda: reads.cross_supply_pct(a, b, 30e-12 + nets["cx_extra"], nets["cref"]))
        rows.append([measured["run"], figure, failure])
    return rows


def write(path, header, comment, rows):
    lines = [f"# {comment}", ",".join(header)] + [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(runs_folder, out_folder):
    runs, failed = load(runs_folder)
    out = Path(out_folder)
    source = "written by model/records.py (make model-records) from benches/model.py runs on the schematic"
    main_runs = [measured for measured in runs
                 if measured["run"].startswith("corners/") and measured["run"].endswith("_sample_1")]

    write(out / "model_runs.csv", ["run", "parameters", "failure"],
          f"{source}, every run folder of make model-records",
          [[measured["run"], 1, ""] for measured in runs] + [[run, 0, failure] for run, failure in failed])

    write(out / "model_linearity.csv", ["corner", "cx_pf", "error_pct", "failure"],
          f"{source}, sample 1 of each corner, calibrated plain read at M = 128 against Cx/Cref of the nets",
          [row for measured in main_runs for row in linearity(measured)])

    typical = [measured for measured in main_runs if measured["corner"] == "tt"]
    if typical:
        rows, found = spectrum(typical[0])
        write(out / "model_spectrum.csv", ["corner", "bin", "power_db"],
              f"{source}, tt sample 1, {found['sndr_conversions']} conversions at M = 128 over "
              f"{found['sndr_window_ms']:.1f} ms, signal in bin {found['sndr_signal_bin']}, "
              f"SNDR {found['sndr_db']:.2f} dB, power in counts squared",
              rows)

    grid_runs = [measured for measured in runs if measured["run"].startswith("grid/")
                 and measured["run"].endswith("_sample_1")]
    write(out / "model_grid.csv",
          ["calibrated_run", "calibrated_vdd", "read_run", "read_vdd", "chopped", "error_pct", "failure"],
          f"{source}, 5 pF at M = 128, calibrated with one run's parameters and supply and read with another's",
          grid(grid_runs))

    write(out / "model_supply_ramp.csv", ["run", "start_vdd", "slope_v_per_s", "code", "error_pct", "failure"],
          f"{source}, calibration while vdd moves at 10 mV/ms, then 5 pF read at the supply reached",
          [ramp(measured, start, slope) for measured in main_runs
           for start, slope in ((0.9, RAMP), (1.8, -RAMP), (1.2, RAMP), (1.2, -RAMP))])

    seeds = [measured for measured in runs if measured["run"].startswith("seeds/")]
    if seeds:
        write(out / "model_cross_supply.csv", ["run", "error_pct", "failure"],
              f"{source}, ss_cold, {len(seeds)} mismatch samples, chopped 30 pF read, worse of calibration "
              "at 1.8 V read at 0.9 V and the reverse",
              cross_seeds(seeds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
