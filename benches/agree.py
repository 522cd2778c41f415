"""The model's Tx/Tref at 2, 5 and 30 pF and code 16 against the ratio decks', at one corner."""

import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

found = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(found)
found.loader.exec_module(bench)

# sensor, deck and the prefix of its printed figures; 5 pF keeps the plain names of model_agreement
DECKS = ((5e-12, "ratio", "ratio"), (2e-12, "ratio_2p", "ratio_2p"), (30e-12, "ratio_30p", "ratio_30p"))


def ratio_deck(header, netlist, name="ratio"):
    """A ratio deck of benches/ with the corner's header and netlist in place of its own includes."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    kept = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s+build/netlist/", line):
            continue
        if re.match(r"(?i)^\.include\s+spice/alswap_cdc\.spice", line):
            line = f'.include "{ROOT / "spice/alswap_cdc.spice"}"'
        kept.append(line)
    return "\n".join(kept)


def transistor_ratio(log):
    values, failed = bench.values_of(log), bench.failed_measures(log)
    tref, tx = bench.require(values, ["tref_us", "tx_us"], failed)
    if tref <= 0 or tx <= 0:
        raise bench.BenchError("ratio deck: a period is not positive")
    return tx / tref


def model_ratio(measured, sensor=5e-12):
    a, b = fit.oscillators(measured)
    vdd, nets = measured["vdd"], measured["nets"]
    return b.period(sensor + nets["cx_extra"], vdd, 16) / a.period(nets["cref"], vdd)


def difference_pct(model, transistors):
    return 100 * (model / transistors - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vaon = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VAON"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    measured = bench.parameters(folder, header, netlist, vdd, vaon)
    found = {}
    for sensor, name, prefix in DECKS:
        transistors = transistor_ratio(bench.run(folder, name, ratio_deck(header, netlist, name)))
        model = model_ratio(measured, sensor)
        found[f"{prefix}_model"] = model
        found[f"{prefix}_transistors"] = transistors
        found[f"{prefix}_diff_pct"] = difference_pct(model, transistors)
    print("agree: the transistor ratios are from the schematic core, because the extracted core is too slow "
          "for the ratio decks", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, fit.FitError) as error:
        sys.exit(f"agree bench: {error}")
