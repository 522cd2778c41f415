"""Charge currents of both oscillators at every trim code, over fixed mismatch seeds."""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

from spicerun import NUMBER, BenchError, run  # noqa: E402

CELLS = ("cdc_bias", "cdc_vth", "cdc_osc", "cdc_trim", "cdc_trim_pinned")
CODES = range(32)
CENTRE = 16
SETTLE = 300e-6
DWELL = 10e-6
AVERAGE = 2e-6
COLUMNS = ("seed", "lsb_pa", "step_15_16", "worst_step", "worst_code", "monotonic", "best_code", "residual_pct",
           "in_range")


class SweepError(BenchError):
    pass


def corner(name, limits):
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SweepError(f"no corner {name} in {limits}")


def header(entry, seed, pdk, mismatch=True):
    """The kit's combined models for one corner, with mismatch on or off."""
    process, res, cap = entry["process"], entry.get("res"), entry.get("cap")
    library = Path(pdk) / "libs.tech/combined"
    parameters = f"res_{res or 'nom'}", f"cap_{cap or 'nom'}"
    rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        *(f"continuous/parameters_{name}.spice" for name in parameters),
        *(f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    draw = f"mismatch seed {seed}" if mismatch else "no mismatch"
    lines = [f"* {entry['name']}, {draw}", f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {library / name}" for name in files]
    lines += [f".option seed={seed} method=gear", f".temp {entry['temp']}"]
    return "\n".join(lines) + "\n"


def window(code):
    """Start and end of the average that closes the dwell at one code."""
    end = SETTLE + (code + 1) * DWELL
    return end - AVERAGE, end


def bit_sources(vaon, edge=5e-9):
    lines = []
    for bit in range(5):
        points = [(0.0, 0.0)]
        for code in CODES:
            volts = (code >> bit & 1) * vaon
            if points[-1][1] != volts:
                begin = SETTLE + code * DWELL
                points += [(begin, points[-1][1]), (begin + edge, volts)]
        text = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
        lines += [f"vd_t{bit} d_t{bit} 0 pwl({text})", f"rd_t{bit} d_t{bit} t{bit} 1k"]
    return lines


def deck(header_path, netlists, vdd, vaon):
    """Both oscillators enabled with their ramps held at vdd/6, B's code stepping 0 to 31."""
    lines = ["alswap-cdc trim sweep", f".include {header_path}"]
    lines += [f".include {path}" for path in netlists]
    lines += [
        f"vvdd vdd 0 pwl(0 0 10u {vdd})",
        f"vd_en d_en 0 pwl(0 0 {SETTLE / 2:.9g} 0 {SETTLE / 2 + 5e-9:.9g} {vaon})",
        "rd_en d_en en 1k",
        *bit_sources(vaon),
        "xbias vdd 0 vpb vpt vnb cdc_bias",
        "xvth vdd 0 vth vcas cdc_vth",
        "xosc_a vdd 0 vpb vpt vth vcas en isum_a chg_a ramp rst_a out_a cdc_osc",
        "xtrim_a vdd 0 vpb isum_a cdc_trim_pinned",
        "xosc_b vdd 0 vpb vpt vth vcas en isum_b chg_b ramp rst_b out_b cdc_osc",
        "xtrim_b vdd 0 vpb isum_b t0 t1 t2 t3 t4 cdc_trim",
        "* stand-ins for the macro's loads on vnb and on the oscillator outputs",
        "xsink vnb_load vnb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "vsink vdd vnb_load 0",
        "crst_a rst_a 0 20f",
        "crst_b rst_b 0 20f",
        "cout_a out_a 0 5f",
        "cout_b out_b 0 5f",
        "* ramp held at mid-swing, the sense input with it so the comparators stay quiet",
        f"vramp ramp 0 {vdd / 6:.6g}",
        "vprobe_a chg_a ramp 0",
        "vprobe_b chg_b ramp 0",
        ".save i(vprobe_a) i(vprobe_b)",
        f".tran 100n {window(CODES[-1])[1]:.9g} 0 1u",
    ]
    for code in CODES:
        begin, end = window(code)
        for side in "ab":
            lines.append(f".meas tran i{side}_{code} avg i(vprobe_{side}) from={begin:.9g} to={end:.9g}")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(log):
    """A's and B's charge current at each code, in amperes, from an ngspice log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(i[ab]_\d+)\s*=\s*({NUMBER})(?![\w.])", log):
        found[name.lower()] = float(value)
    missing = [f"i{side}_{code}" for code in CODES for side in "ab" if f"i{side}_{code}" not in found]
    if missing:
        raise SweepError(f"no value for {', '.join(missing[:4])} in the log")
    current_a = [found[f"ia_{code}"] for code in CODES]
    current_b = [found[f"ib_{code}"] for code in CODES]
    if any(not value > 0 for value in current_a + current_b):
        raise SweepError("a charge current is not positive")
    return current_a, current_b


def figures(current_a, current_b):
    """Steps in LSB, the worst step and the residual at the best code for one seed.

    Each code's current is taken against A's in the same dwell, so a slow drift of
    the bias cancels. The LSB is the mean step from code 0 to code 31.
    """
    ratio = [b / a for a, b in zip(current_a, current_b)]
    lsb = (ratio[-1] - ratio[0]) / (len(ratio) - 1)
    if not lsb > 0:
        raise SweepError("code 31 does not carry more current than code 0")
    steps = [(high - low) / lsb for low, high in zip(ratio, ratio[1:])]
    worst = max(range(len(steps)), key=lambda code: abs(steps[code] - 1))
    best = min(CODES, key=lambda code: abs(ratio[code] - 1))
    return {
        "lsb_pa": 1e12 * lsb * statistics.fmean(current_a),
        "steps": steps,
        "step_15_16": steps[15],
        "worst_step": steps[worst],
        "worst_code": worst,
        "monotonic": int(min(steps) > 0),
        "best_code": best,
        "residual_pct": 100 * (1 / ratio[best] - 1),
        "in_range": int(ratio[0] <= 1 <= ratio[-1]),
    }


def summary(rows):
    """Worst step over every seed, each step's mean and sigma across seeds, residual extremes."""
    if len(rows) < 2:
        raise SweepError("a spread needs two seeds or more")
    worst = max(rows, key=lambda row: abs(row["worst_step"] - 1))
    sigmas = [statistics.stdev(row["steps"][code] for row in rows) for code in range(len(rows[0]["steps"]))]
    widest = max(range(len(sigmas)), key=lambda code: sigmas[code])
    residuals = [row["residual_pct"] for row in rows]
    return {
        "worst_step": worst["worst_step"],
        "worst_seed": worst["seed"],
        "worst_code": worst["worst_code"],
        "mean_15_16": statistics.fmean(row["steps"][15] for row in rows),
        "sigma_15_16": sigmas[15],
        "sigma_widest": sigmas[widest],
        "widest_code": widest,
        "residual_min_pct": min(residuals),
        "residual_max_pct": max(residuals),
        "in_range": sum(row["in_range"] for row in rows),
        "monotonic": sum(row["monotonic"] for row in rows),
    }


def table(rows, total, note, nominal=()):
    lines = [f"# {note}", ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(fixed(row[name]) for name in COLUMNS))
    lines.append(f"# worst step {total['worst_step']:.3f} LSB (seed {total['worst_seed']}, "
                 f"code {total['worst_code']} to {total['worst_code'] + 1}), "
                 f"{total['monotonic']} of {len(rows)} seeds monotonic")
    lines.append(f"# step from 15 to 16 {total['mean_15_16']:.3f} LSB mean, sigma {total['sigma_15_16']:.3f} LSB, "
                 f"widest sigma {total['sigma_widest']:.3f} LSB from {total['widest_code']} to {total['widest_code'] + 1}")
    lines.append(f"# residual at the best code {total['residual_min_pct']:+.3f}% to {total['residual_max_pct']:+.3f}%, "
                 f"{total['in_range']} of {len(rows)} seeds in range")
    for name, row in nominal:
        lines.append(f"# without mismatch at {name}: step from 15 to 16 {row['step_15_16']:.3f} LSB, "
                     f"worst step {row['worst_step']:.3f} LSB (code {row['worst_code']} to {row['worst_code'] + 1})")
    return "\n".join(lines) + "\n"


def fixed(value):
    return str(value) if isinstance(value, int) else f"{value:.4f}"


def run_seed(seed, entry, folder, pdk, mismatch=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry, seed, pdk, mismatch))
    netlists = [ROOT / f"build/netlist/{cell}.spice" for cell in CELLS]
    vaon = entry.get("params", {}).get("vaon", entry["vdd"])
    # the sweep runs outside signoff, so it writes the start-up file that signoff gives its benches
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    try:
        row = figures(*currents(run(folder, "sweep", deck("header.spice", netlists, entry["vdd"], vaon))))
    except BenchError as error:
        raise SweepError(f"seed {seed}: {error}") from None
    return {"seed": seed, **row}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--nominal", default="", help="corners, with commas, also run once without mismatch")
    parser.add_argument("--build", default="build/trim_sweep")
    parser.add_argument("--out", default="doc/results/trim_sweep.csv")
    args = parser.parse_args()

    for cell in CELLS:
        if not (ROOT / f"build/netlist/{cell}.spice").is_file():
            raise SweepError(f"no netlist of {cell}; run make netlist")
    limits = ROOT / "signoff/alswap.limits.toml"
    entry = corner(args.corner, limits)
    plain = [corner(name, limits) for name in args.nominal.split(",") if name]
    pdk = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    seeds = range(1, args.seeds + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda seed: run_seed(seed, entry, ROOT / args.build / f"seed_{seed}", pdk), seeds))
        nominal = list(pool.map(lambda each: (each["name"], run_seed(0, each, ROOT / args.build / f"nominal_{each['name']}",
                                                                     pdk, mismatch=False)), plain))
    total = summary(rows)

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    note = (f"written by benches/trim_sweep.py (make trim-sweep) from the schematic at {commit.stdout.strip()}, "
            f"{args.corner}, seeds 1 to {args.seeds}, charge currents with the ramp held at vdd/6, "
            f"steps in LSB of each seed's mean step from code 0 to 31")
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table(rows, total, note, nominal))
    for name, value in total.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, row in nominal:
        print(f"step_15_16 without mismatch at {name} = {row['step_15_16']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"trim sweep: {error}")
