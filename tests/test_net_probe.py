import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "pair.sp")
DUT = os.path.join(ROOT, "tests", "cases", "net_probe_dut.sp")


def bench_probe():
    text = open(BENCH).read()
    netlist = re.search(r"^\* capacitor nets under the probe\..*?^rq_sns_b .*?$", text, re.S | re.M)
    control = re.search(r"^alterparam probe = 1\n.*?let void = net_capacitance_probe_failed\nend\n", text, re.S | re.M)
    if not netlist or not control:
        raise RuntimeError("probe sections not found in " + BENCH)
    return netlist.group(0), control.group(0)


def run_probe(netlist, control, rst_level="0"):
    deck = "\n".join([
        "net capacitance probe on a stand-in macro",
        ".include " + DUT,
        ".param probe = 0",
        ".param force = {1m + (1 - probe)*1e15}",
        "vvdd vdd 0 pwl(0 0 10u 1.2)",
        "vrst rst_level 0 " + rst_level,
        "csensor cx 0 5p",
        "xdut vdd cx rst_level probe_macro",
        netlist,
        ".control",
        control,
        "let cx_pf = c_cx*1e12",
        "let cref_pf = c_cref*1e12",
        "print cx_pf cref_pf",
        ".endc",
        ".end",
    ])
    folder = tempfile.mkdtemp()
    try:
        path = os.path.join(folder, "probe.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=300)
        return done.stdout + done.stderr
    finally:
        shutil.rmtree(folder)


def figure(log, name):
    found = re.findall(r"^%s\s*=\s*([-+\d.eE]+)" % name, log, re.M)
    if not found:
        raise AssertionError("%s not printed:\n%s" % (name, log[-2000:]))
    return float(found[-1])


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class NetProbe(unittest.TestCase):

    def test_known_nets(self):
        netlist, control = bench_probe()
        log = run_probe(netlist, control)
        self.assertNotIn("net_capacitance_probe_failed", log)
        self.assertAlmostEqual(figure(log, "cx_pf"), 5.027, delta=5.027e-5)
        self.assertAlmostEqual(figure(log, "cref_pf"), 2.013, delta=2.013e-5)

    def test_missing_line_voids(self):
        netlist, control = bench_probe()
        log = run_probe(netlist.replace("xdut.xcore.chg_b", "xdut.xcore.chg_x"), control)
        self.assertIn("net_capacitance_probe_failed", log)

    def test_closed_reset_voids(self):
        netlist, control = bench_probe()
        log = run_probe(netlist, control, rst_level="1.2")
        self.assertIn("net_capacitance_probe_failed", log)

    def test_bench_text_found(self):
        netlist, control = bench_probe()
        self.assertIn("fq_cx 0 charge_cx vq_cx 1", netlist)
        self.assertIn("tran 10n 404u 0 100n", control)


if __name__ == "__main__":
    unittest.main()
