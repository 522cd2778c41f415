"""Block runs of the converter at one corner and sample, then the error model's calibration and reads."""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import fit, reads  # noqa: E402
from spicerun import BenchError, failed_measures, pwl, require, run, values_of  # noqa: E402,F401

PINS = ["en_a", "en_b", "s_acref", "s_acx", "s_bcref", "s_bcx", "t0", "t1", "t2", "t3", "t4"]
SWITCHES = ["sw3", "sw25"]
SETTLE = 1e-3
GAP = 10e-6
SUPPLY_WAIT = 300e-6
PROBE_ENABLE = (390e-6, 406e-6)
PROBE_FORCE = (395e-6, 403e-6)
PROBE_READ = (399e-6, 403e-6)
MAX_STEP = 5e-6
# each supply ramp is written as points this far apart, so that the solver never crosses a
# ramp in one step of MAX_STEP: a 5 us step across the start-up ramp once threw the
# res_xhigh_po divider of cdc_vth onto its false solution at hundreds of volts
RAMP_POINT = 0.25e-6

def slow_period(vdd):
    """A bound on the reference period before any is measured: 2 pF to vdd/3 at 12 nA."""
    return 2e-12 * vdd / 3 / 12e-9


def other_supplies(vdd):
    return [supply for supply in (reads.SUPPLY_LOW, reads.SUPPLY_HIGH) if abs(supply - vdd) > 1e-6]


class Plan:
    """Control segments and timed windows of one transient.

    A segment holds its controls until the next one. Every window starts from a held reset,
    so its first edge ends one whole ramp and the second ends the timed period. A window that
    is not full ends at its first edge and gives the ramp alone.
    """

    def __init__(self, vdd):
        self.vdd = vdd
        self.time = SETTLE
        self.segments = [(0.0, vdd, {"s_acref": 1, "s_bcx": 1, "code": 16})]
        self.windows = []

    def hold(self, length, supply=None, sensor=(0, 0)):
        self.segments.append((self.time, supply or self.segments[-1][1], {"sw3": sensor[0], "sw25": sensor[1]}))
        self.time += length

    def run(self, length, controls, timed, sensor=(0, 0), full=True):
        supply = self.segments[-1][1]
        self.segments.append((self.time, supply, {**controls, "sw3": sensor[0], "sw25": sensor[1]}))
        for name, oscillator, net, capacitance, code in timed:
            self.windows.append((name, oscillator, net, capacitance, code, supply, self.time, self.time + length,
                                 full))
        self.time += length


SENSOR_STEPS = {2e-12: (0, 0), 5e-12: (1, 0), 30e-12: (1, 1)}


def plan(vdd, period=None):
    """The scout run times A on Cref; the main run sizes every window from that period."""
    found = Plan(vdd)
    if period is None:
        found.run(2.6 * slow_period(vdd), {"en_a": 1, "s_acref": 1, "code": 16}, [("ref", "a", "cref", None, 16)])
        found.hold(GAP)
        return found

    def length(sensor, supply=vdd):
        scale = (sensor or 2e-12) / 2e-12 * max(1.0, supply / vdd)
        return 2.6 * period * scale

    # A on Cref again, so that both oscillators are timed in one run: vth settles a few
    # millivolts apart in the scout and main runs
    found.hold(GAP)
    found.run(length(None), {"en_a": 1, "s_acref": 1, "code": 16}, [("aref", "a", "cref", None, 16)])

    for sensor in (2e-12, 5e-12, 30e-12):
        found.hold(GAP, sensor=SENSOR_STEPS[sensor])
        found.run(length(sensor), {"en_b": 1, "s_bcx": 1, "code": 16},
                  [(f"b{round(sensor * 1e12)}", "b", "cx", sensor, 16)], sensor=SENSOR_STEPS[sensor])

    # A on 30 pF while B steps through code 0 and each bit alone on Cref, each from a held reset
    found.hold(GAP, sensor=SENSOR_STEPS[30e-12])
    total = length(30e-12)
    begin = found.time
    found.windows.append(("a30", "a", "cx", 30e-12, 16, vdd, begin, begin + total, True))
    for code in (16, 0, 1, 2, 4, 8):
        found.segments.append((found.time, vdd, {"en_a": 1, "s_acx": 1, "s_bcref": 1, "code": code,
                                                 "sw3": 1, "sw25": 1}))
        found.time += GAP / 2
        full = code == 16
        found.run(length(None) if full else 0.6 * length(None), {"en_a": 1, "en_b": 1, "s_acx": 1, "s_bcref": 1,
                                                               "code": code},
                  [(f"c{code}", "b", "cref", None, code)], sensor=SENSOR_STEPS[30e-12], full=full)
    found.segments.append((found.time, vdd, {"en_a": 1, "s_acx": 1, "code": 16, "sw3": 1, "sw25": 1}))
    found.time = max(found.time, begin + total)
    found.hold(GAP)

    for supply in other_supplies(vdd):
        found.hold(SUPPLY_WAIT, supply=supply)
        tag = f"v{round(supply * 10)}"
        # whole periods, so the fit also takes the shift of td at this supply
        found.run(length(None, supply), {"en_a": 1, "en_b": 1, "s_acref": 1, "s_bcx": 1, "code": 16},
                  [(f"{tag}a", "a", "cref", None, 16), (f"{tag}b", "b", "cx", 2e-12, 16)])
        found.hold(GAP)
    return found


def level_at(pin, controls):
    if pin.startswith("t") and pin[1:].isdigit():
        return controls.get("code", 0) >> int(pin[1]) & 1
    return controls.get(pin, 0)


def control_sources(steps, vaon, probe):
    """A PWL source for each pin through 1 kOhm, and one for each sensor switch.

    The sensor switches move in the gap before their window, while the cx net is held in reset.
    """
    segments = list(steps.segments)
    if probe:
        route = segments[0][2]
        segments[1:1] = [(PROBE_ENABLE[0], steps.vdd, {**route, "en_a": 1, "en_b": 1}),
                         (PROBE_ENABLE[1], steps.vdd, {})]
    lines = []
    for pin in PINS:
        text = pwl([(time, vaon * level_at(pin, controls)) for time, _, controls in segments])
        lines += [f"vd_{pin} d_{pin} 0 pwl({text})", f"rd_{pin} d_{pin} {pin} 1k"]
    for pin in SWITCHES:
        points = [(0.0, 0.0)] + [(time, 1.8 * controls.get(pin, 0)) for time, _, controls in segments[1:]]
        lines.append(f"v{pin} {pin} 0 pwl({pwl(points)})")
    return lines


def ramp(begin, start, length, end):
    """Points of a straight supply ramp, RAMP_POINT apart, that the solver steps along."""
    count = max(1, math.ceil(length / RAMP_POINT - 1e-9))
    return [(begin + length * k / count, start + (end - start) * k / count) for k in range(count + 1)]


def supply_source(steps):
    points = ramp(0.0, 0.0, 10e-6, steps.vdd)
    for time, supply, _ in steps.segments:
        if abs(supply - points[-1][1]) > 1e-9:
            points += ramp(time, points[-1][1], 20e-6, supply)
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


LEAKS = {
    "cx": ["@m.xdut.xcore.xswap.xmxcx.msky130_fd_pr__nfet_01v8[id]",
           "@m.xdut.xcore.xswap.xmhcx.msky130_fd_pr__nfet_01v8_lvt[id]"],
    "cref": ["@m.xdut.xcore.xswap.xmxcref.msky130_fd_pr__nfet_01v8[id]",
             "@m.xdut.xcore.xswap.xmhcref.msky130_fd_pr__nfet_01v8_lvt[id]"],
}


# windows whose first reset gives each oscillator's kick of vth: A on 30 pF while B runs on
# Cref, and B on Cref at code 16 while A runs on 30 pF
KICKS = {"a": "a30", "b": "c16"}


def deck(header, netlist, vdd, vaon, period=None):
    """The scout run (no period given) probes the nets and times A on Cref, which sizes the main
    run's windows; the main run times every point that the model takes."""
    steps = plan(vdd, period)
    probe = period is None
    lines = [
        "alswap-cdc model parameters: periods, ramps and peaks" + (", net capacitance" if probe else ""),
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/alswap_cdc.spice"}"',
        f"vvdd vdd 0 pwl({supply_source(steps)})",
        f"vvaon vaon 0 pwl(0 0 10u {vaon})",
        *control_sources(steps, vaon, probe),
        "xdut vdd vaon 0 cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b alswap_cdc",
        "cosc_a osc_a 0 5f",
        "cosc_b osc_b 0 5f",
        "",
        "* sensor of 2 pF; 3 pF and 25 pF are switched on while the cx net is held in reset",
        "csensor cx 0 2p",
        "s3 cx c3 sw3 0 sensor_switch",
        "c3 c3 0 3p",
        "s25 cx c25 sw25 0 sensor_switch",
        "c25 c25 0 25p",
        ".model sensor_switch sw vt=0.9 vh=0.1 ron=1 roff=1e15",
    ]
    saves = ["v(xdut.vth)", "v(cx)", "v(xdut.xcore.cref)", "v(xdut.xcore.rst_a)", "v(xdut.xcore.rst_b)"]
    saves += LEAKS["cx"] + LEAKS["cref"]
    if probe:
        # both nets and the lines on them follow 95% of vth; the charge is integrated on 1 pF
        lines += [
            f"vgate gate 0 pwl(0 0 {PROBE_FORCE[0]:.9g} 0 {PROBE_FORCE[0] + 10e-9:.9g} 1 "
            f"{PROBE_FORCE[1]:.9g} 1 {PROBE_FORCE[1] + 10e-9:.9g} 0)",
            "vshape shape 0 pwl(0 0 400u 0 402u 1)",
            "blevel level 0 v = 0.95*v(xdut.vth)*v(shape)",
        ]
        # switches, not behavioural sources: gated sources slowed the start-up at ff_hot tenfold
        for name, node in (("cx", "cx"), ("cref", "xdut.xcore.cref")):
            lines += [
                f"vq_{name} level q_{name} 0",
                f"sq_{name} q_{name} {node} gate 0 probe_switch",
                f"fq_{name} 0 charge_{name} vq_{name} 1",
                f"cq_{name} charge_{name} 0 1p",
                f"rdc_{name} charge_{name} 0 1e12",
            ]
        for line_name in ("chg_a", "sns_a", "chg_b", "sns_b"):
            lines += [f"vq_{line_name} level q_{line_name} 0",
                      f"sq_{line_name} q_{line_name} xdut.xcore.{line_name} gate 0 probe_switch"]
        lines.append(".model probe_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15")
        saves += ["v(charge_cx)", "v(charge_cref)"]
    lines += [".save " + " ".join(saves), f".tran 50n {steps.time:.9g} 0 {MAX_STEP:.3g}", ".control",
              "set num_threads=1", "run"]

    if probe:
        for name, node in (("cx", "v(cx)"), ("cref", "v(xdut.xcore.cref)")):
            for label, at in (("start", PROBE_READ[0]), ("end", PROBE_READ[1])):
                lines.append(f"meas tran probe_{name}_{label} find {node} at={at:.9g}")
                lines.append(f"meas tran probe_charge_{name}_{label} find v(charge_{name}) at={at:.9g}")
        for oscillator in "ab":
            lines.append(f"meas tran probe_rst_{oscillator} max v(xdut.xcore.rst_{oscillator}) "
                         f"from={PROBE_READ[0]:.9g} to={PROBE_READ[1]:.9g}")
        lines.append(f"meas tran probe_vth find v(xdut.vth) at={PROBE_READ[1]:.9g}")

    # periods, ramps and the level each ramp reaches at its reset
    for name, oscillator, net, _, _, supply, begin, _, full in steps.windows:
        half = supply / 2
        node = "xdut.xcore.cref" if net == "cref" else "cx"
        last = "e2" if full else "e1"
        start = f"$&{name}_e1" if full else f"{begin:.9g}"
        lines += [f"meas tran {name}_e1 when v(xdut.xcore.rst_{oscillator})={half:.6g} rise=1 td={begin:.9g}"]
        if full:
            lines.append(f"meas tran {name}_e2 when v(xdut.xcore.rst_{oscillator})={half:.6g} rise=2 td={begin:.9g}")
        lines += [
            f"meas tran {name}_vth find v(xdut.vth) at=$&{name}_{last}",
            f"let level = 0.2*{name}_vth",
            f"meas tran {name}_low when v({node})=$&level rise=1 td={start}",
            f"let level = 0.8*{name}_vth",
            f"meas tran {name}_high when v({node})=$&level rise=1 td={start}",
            f"meas tran {name}_peak max v({node}) from=$&{name}_high to=$&{name}_{last}",
            f"meas tran {name}_vthpeak find v(xdut.vth) at=$&{name}_high",
            f"let {name}_middle = ({name}_low + {name}_high)/2",
        ]
        for index, vector in enumerate(LEAKS[net]):
            lines.append(f"meas tran {name}_leak{index} find {vector} at=$&{name}_middle")
        if name in KICKS.values():
            # the largest step of vth within 1 us of this oscillator's reset, as the pair bench takes it
            lines += [
                f"let kick_from = {name}_e1 - 1u",
                f"let kick_to = {name}_e1 + 1u",
                f"meas tran {name}_kick_high max v(xdut.vth) from=$&kick_from to=$&kick_to",
                f"meas tran {name}_kick_low min v(xdut.vth) from=$&kick_from to=$&kick_to",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_output(netlist):
    """Net of the comparator's first stage in cdc_osc: the drain of the threshold-side input MI1."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cdc_osc"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == "xmi1" and len(words) > 1:
            return words[1].lower()
    raise BenchError(f"no device XMI1 in subcircuit cdc_osc of {netlist}")


def noise_deck(header, netlist, vdd):
    """Bias, threshold and one oscillator with its mirror and pinned units, ramp node held at vth."""
    decision = f"xosc.{comparator_output(netlist)}"
    return "\n".join([
        "alswap-cdc comparator and mirror noise",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vvdd vdd 0 {vdd}",
        "xbias vdd 0 vpb vpt vnb cdc_bias",
        "xvth vdd 0 vth vcas cdc_vth",
        f"ven en 0 {vdd}",
        "xosc vdd 0 vpb vpt vth vcas en isum chg sns rst out cdc_osc",
        "xtrim vdd 0 vpb isum cdc_trim_pinned",
        "* the sense input and the charge line are held at one level; hcur turns the line current into volts",
        f"vforce level 0 dc {vdd / 3:.6g} ac 1",
        "rsns level sns 1",
        "eslave copy 0 level 0 1",
        "vchg copy chg 0",
        "hcur current 0 vchg 1",
        ".control",
        "set num_threads=1",
        "op",
        "let vt = v(vth)",
        "alter vforce dc = $&vt",
        "op",
        "print vt",
        "ac dec 5 10 1e8",
        f"meas ac gain find vm({decision}) at=10",
        f"noise v({decision}) vforce dec 10 10 1e8",
        "print onoise_total",
        "noise v(current) vforce dec 10 10 1e8",
        "setplot noise4",
        "wrdata current_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def nets_of(log, vdd):
    """Net capacitances from the scout run's probe; a net that did not follow fails."""
    values, failed = values_of(log), failed_measures(log)
    (vth_probe,) = require(values, ["probe_vth"], failed)
    found = {}
    for name in ("cx", "cref"):
        start, end, charge_start, charge_end = require(
            values, [f"probe_{name}_start", f"probe_{name}_end", f"probe_charge_{name}_start",
                     f"probe_charge_{name}_end"], failed)
        if end - start < 0.8 * vth_probe:
            raise BenchError(f"net probe: {name} did not follow the level")
        found[name] = 1e-12 * (charge_end - charge_start) / (end - start)
    for oscillator in "ab":
        (high,) = require(values, [f"probe_rst_{oscillator}"], failed)
        if high > 0.25 * vdd:
            raise BenchError(f"net probe: the reset of {oscillator} was high")
    return {"cref": found["cref"], "cx_extra": found["cx"] - 2e-12}


def points_of(log, steps):
    """Periods, slopes and peaks of every window; a missing, late or disordered edge fails."""
    values, failed = values_of(log), failed_measures(log)
    points, leakage = [], {}
    for name, oscillator, net, sensor, code, supply, begin, stop, full in steps.windows:
        keys = ["e1", "vth", "low", "high", "peak", "vthpeak", "leak0", "leak1"] + (["e2"] if full else [])
        found = dict(zip(keys, require(values, [f"{name}_{key}" for key in keys], failed)))
        last = found["e2"] if full else found["e1"]
        start = found["e1"] if full else begin
        if not begin < found["e1"] <= last <= stop or (full and found["e1"] == last):
            raise BenchError(f"window {name}: edges at {found['e1']:.6g} s and {last:.6g} s "
                             f"fall outside {begin:.6g} to {stop:.6g} s")
        if not start < found["low"] < found["high"] < last:
            raise BenchError(f"window {name}: ramp out of order")
        if not 0.8 * found["vth"] < found["peak"] < 1.2 * found["vth"]:
            raise BenchError(f"window {name}: the ramp peaked at {found['peak']:.6g} V against vth {found['vth']:.6g} V")
        points.append({
            "oscillator": oscillator, "net": net, "sensor": sensor, "code": code, "vdd": supply,
            "period": found["e2"] - found["e1"] if full else None,
            "slope": 0.6 * found["vth"] / (found["high"] - found["low"]),
            "vth": found["vthpeak"], "peak": found["peak"],
        })
        if supply == steps.vdd and (oscillator, net, sensor) in (("a", "cref", None), ("b", "cx", 30e-12)):
            leakage[oscillator] = found["leak0"] + found["leak1"]
    return points, leakage


def kicks_of(log):
    """{oscillator: step of vth in V at its reset}; a missing or negative step fails."""
    values, failed = values_of(log), failed_measures(log)
    found = {}
    for oscillator, name in KICKS.items():
        high, low = require(values, [f"{name}_kick_high", f"{name}_kick_low"], failed)
        if high < low:
            raise BenchError(f"window {name}: vth's maximum lies below its minimum")
        found[oscillator] = high - low
    return found


def noise_of(log, folder):
    """Comparator input noise and the current noise spectrum; a missing or garbled output fails."""
    values, failed = values_of(log), failed_measures(log)
    gain, output = require(values, ["gain", "onoise_total"], failed)
    if gain <= 1:
        raise BenchError(f"comparator gain {gain:.6g} at 10 Hz is too low for a trip")
    path = folder / "current_noise.txt"
    if not path.exists():
        raise BenchError("no current noise spectrum written")
    frequency, density = [], []
    for row in path.read_text().split("\n"):
        fields = row.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            frequency.append(float(fields[0]))
            density.append(float(fields[1]))
        except ValueError:
            raise BenchError(f"current noise spectrum: unparsed line {row!r}") from None
    if len(frequency) < 10 or any(value < 0 or math.isnan(value) for value in density):
        raise BenchError("current noise spectrum is short or garbled")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise BenchError("current noise spectrum: frequencies out of order")
    return {"comparator_rms": output / gain, "frequency": frequency, "current_density": density}


def scout_period(scout_log, vdd):
    """A's period on Cref in the scout run, which sizes the main run's windows."""
    points, _ = points_of(scout_log, plan(vdd))
    return points[0]["period"]


def measurements(scout_log, main_log, noise, vdd):
    """Everything the model takes, from the logs of the scout and main runs and the noise run."""
    nets = nets_of(scout_log, vdd)
    points, leakage = points_of(main_log, plan(vdd, scout_period(scout_log, vdd)))
    if set(leakage) != {"a", "b"}:
        raise BenchError("no leakage reading for both nets")
    return {"vdd": vdd, "nets": nets, "points": points, "leakage": leakage, "kick": kicks_of(main_log),
            "noise": noise}


def parameters(folder, header, netlist, vdd, vaon):
    """Block runs at the corner and sample: noise, scout and main."""
    header_noise = folder / "header_noise.spice"
    text = Path(header).read_text()
    # KLU breaks .noise, so the noise deck's copy of the header leaves it out
    header_noise.write_text(re.sub(r"(?im)^(\.options?\b.*?)\s+klu\b", r"\1", text))
    noise = noise_of(run(folder, "noise", noise_deck(header_noise, netlist, vdd)), folder)

    scout_log = run(folder, "scout", deck(header, netlist, vdd, vaon))
    period = scout_period(scout_log, vdd)
    main_log = run(folder, "model", deck(header, netlist, vdd, vaon, period))
    return measurements(scout_log, main_log, noise, vdd)


def figures(measured, seed=1):
    a, b = fit.oscillators(measured)
    vdd, nets = measured["vdd"], measured["nets"]
    cref, extra = nets["cref"], nets["cx_extra"]
    found = {}

    # one power-up calibration, then reads in turn: 2.5 Cref (the specification's 5 pF against
    # its 2 pF reference, which read_5p counts) and the 2, 5 and 30 pF sensors on the cx net
    sensors = [2.5 * cref] + [sensor * 1e-12 + extra for sensor in (2, 5, 30)]
    code, counts = reads.calibrated_reads(a, b, sensors, cref, vdd, seed=seed)
    found["read_5p_counts"] = counts[0]
    found["calibrated_code"] = code
    for sensor, cx, count in zip((2, 5, 30), sensors[1:], counts[1:]):
        found[f"read_{sensor}p_err_pct"] = reads.error_pct(count, reads.PRESET, cx, cref)
    found["cross_supply_err_pct"] = reads.cross_supply_pct(a, b, 30e-12 + extra, cref, seed=seed)
    spectrum = reads.sndr_figures(a, b, cref, extra, vdd, seed=seed)
    for key in ("sndr_db", "sndr_conversions", "sndr_signal_bin", "sndr_window_ms"):
        found[key] = spectrum[key]
    found["period_5p_check_pct"] = fit.check_5p_pct(b, measured)

    # parameters, and the rest of the period and the jitter on Cref and on 30 pF
    sensor = 30e-12 + extra
    for oscillator in (a, b):
        tag = oscillator.name
        code = 16 if tag == "b" else None
        found[f"current_{tag}_na"] = oscillator.current * 1e9
        found[f"cd_{tag}_ff"] = oscillator.node_capacitance * 1e15
        found[f"td_{tag}_ns"] = oscillator.delay * 1e9
        found[f"tr_{tag}_ns"] = oscillator.rest_time(cref, vdd, code) * 1e9
        found[f"tr_{tag}_30p_ns"] = oscillator.rest_time(sensor, vdd, code) * 1e9
        found[f"vos_{tag}_mv"] = oscillator.supplies[0].offset * 1e3
        found[f"leak_{tag}_pa"] = oscillator.leakage * 1e12
        found[f"jitter_{tag}_ns"] = oscillator.jitter(cref, vdd, code) * 1e9
        found[f"jitter_{tag}_30p_ns"] = oscillator.jitter(sensor, vdd, code) * 1e9
        found[f"kick_{tag}_mv"] = oscillator.kick * 1e3
        for supply in oscillator.supplies[1:]:
            found[f"vos_{tag}_{int(round(supply.vdd * 10))}_mv"] = supply.offset * 1e3
    found["comparator_noise_uv"] = a.noise.comparator * 1e6
    for code in fit.CODES + (31,):
        found[f"current_b{code}_na"] = b.charge_current(code) * 1e9
    found["cref_net_pf"] = cref * 1e12
    found["cx_extra_ff"] = extra * 1e15
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vaon = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VAON"])
    measured = parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vaon)
    measured["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    (folder / "model_parameters.json").write_text(json.dumps(measured, indent=1))
    for name, value in figures(measured).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError) as error:
        sys.exit(f"model bench: {error}")
