"""Running an ngspice deck from a command bench and reading its printed values.

signoff gives every command bench SPICE_USERINIT_DIR, whose .spiceinit sets one thread and
ngbehavior=hsa, so a deck run here needs no start-up file of its own.
"""

import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def run(folder, name, text):
    """Write NAME.sp in folder, run it in batch mode and keep NAME.log; an exit code or an error line fails."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {name}.log")
    if re.search(r"(?im)^\s*error\s*(:|on line)", log):
        raise BenchError(f"ngspice reported an error; see {name}.log")
    return log


def values_of(log):
    """Every 'name = number' line of a log, by lower-case name; a later line wins."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log):
        found[name.lower()] = float(value)
    return found


def failed_measures(log):
    """Names of the measures that ngspice reports as failed; it keeps their old values."""
    return set(name.lower() for name in re.findall(r"(?im)^\s*meas\s+\w+\s+(\w+)\b.*\bfailed", log))


def require(values, names, failed):
    missing = [name for name in names if name in failed or name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in the log")
    return [values[name] for name in names]


def pwl(points, edge=5e-9):
    """PWL text that holds each level until the next point and moves to it in one edge."""
    found = [points[0]]
    for time, volts in points[1:]:
        if found[-1][1] != volts:
            found += [(time, found[-1][1]), (time + edge, volts)]
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in found)
