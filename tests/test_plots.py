import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc/plots.py"
CASES = ROOT / "tests/cases/plots"
LARGEST = 60_000


def png_size(path):
    header = path.read_bytes()[:24]
    if header[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", header[16:24])


class PlotsTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for case in CASES.iterdir():
            shutil.copy(case, self.folder / case.name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_plot(self, *args):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)

    def commands(self):
        """Each plot with its inputs, as (command, inputs, output)."""
        folder = self.folder
        return [
            ("ratio", [folder / "values.csv", folder / "model_linearity.csv"], folder / "ratio.png"),
            ("trim", [folder / "trim_sweep.csv"], folder / "trim.png"),
            ("spectrum", [folder / "model_spectrum.csv"], folder / "spectrum.png"),
        ]

    def assert_fails(self, command, inputs, out, words):
        done = self.run_plot(command, *inputs, out)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertFalse(out.exists(), "a failed plot left a picture")

    # samples
    def test_samples_give_small_pictures(self):
        for command, inputs, out in self.commands():
            with self.subTest(command):
                done = self.run_plot(command, *inputs, out)
                self.assertEqual(done.returncode, 0, done.stderr)
                width, height = png_size(out)
                self.assertEqual((width, height), (600, 400))
                self.assertLess(out.stat().st_size, LARGEST)

    # missing inputs
    def test_missing_file_fails(self):
        for command, inputs, out in self.commands():
            for missing in inputs:
                with self.subTest(command, missing=missing.name):
                    self.assert_fails(command, [self.folder / "absent.csv" if path == missing else path
                                                for path in inputs], out, "no file")

    def test_missing_column_fails(self):
        cases = [
            ("values.csv", "value", "worth"),
            ("model_linearity.csv", "error_pct", "error"),
            ("model_spectrum.csv", "power_db", "power"),
            ("trim_sweep.csv", "best_code", "code"),
        ]
        for command, inputs, out in self.commands():
            for path in inputs:
                for name, column, other in cases:
                    if path.name != name:
                        continue
                    with self.subTest(name):
                        original = path.read_text()
                        path.write_text(original.replace(column, other, 1))
                        self.assert_fails(command, inputs, out, f"no column {column}")
                        path.write_text(original)

    # garbled lines
    def test_garbled_number_fails(self):
        cases = [
            ("values.csv", "ratio_5p,tt,-0.95", "ratio_5p,tt,-0.9.5"),
            ("model_linearity.csv", "tt,5,", "tt,five,"),
            ("model_spectrum.csv", "tt,5,", "tt,5.5,"),
            ("trim_sweep.csv", "2,67.6062,1.0115,1.2739,20,17,-0.1601,1", "2,67.6062,1.0115,1.2739,20,17,-0.16o1,1"),
        ]
        for command, inputs, out in self.commands():
            for path in inputs:
                for name, good, bad in cases:
                    if path.name != name:
                        continue
                    with self.subTest(name):
                        original = path.read_text()
                        self.assertIn(good, original)
                        path.write_text(original.replace(good, bad, 1))
                        self.assert_fails(command, inputs, out, name)
                        path.write_text(original)

    def test_short_line_fails(self):
        for command, inputs, out in self.commands():
            path = inputs[-1]
            with self.subTest(command):
                original = path.read_text()
                path.write_text(original + "tt,7\n")
                self.assert_fails(command, inputs, out, "fields against")
                path.write_text(original)

    # content the plots rely on
    def test_corner_without_signoff_figure_fails(self):
        values = self.folder / "values.csv"
        kept = [line for line in values.read_text().splitlines() if ",ff_hot," not in line]
        values.write_text("\n".join(kept) + "\n")
        command, inputs, out = self.commands()[0]
        self.assert_fails(command, inputs, out, "no ratio figure at ff_hot")

    def test_signoff_figure_without_netlist_fails(self):
        values = self.folder / "values.csv"
        values.write_text(values.read_text().replace("ratio_2p,tt,-0.01,%,schematic", "ratio_2p,tt,-0.01,%,"))
        command, inputs, out = self.commands()[0]
        self.assert_fails(command, inputs, out, "names no netlist")

    def test_model_corner_missing_fails(self):
        linearity = self.folder / "model_linearity.csv"
        kept = [line for line in linearity.read_text().splitlines() if not line.startswith("ss_cold,")]
        linearity.write_text("\n".join(kept) + "\n")
        command, inputs, out = self.commands()[0]
        self.assert_fails(command, inputs, out, "fewer than two points at ss_cold")

    def test_header_only_fails(self):
        spectrum = self.folder / "model_spectrum.csv"
        spectrum.write_text("corner,bin,power_db\n")
        command, inputs, out = self.commands()[2]
        self.assert_fails(command, inputs, out, "no data")

    def test_trim_table_without_source_fails(self):
        sweep = self.folder / "trim_sweep.csv"
        sweep.write_text(sweep.read_text().replace("from the schematic at sample", "at sample"))
        command, inputs, out = self.commands()[1]
        self.assert_fails(command, inputs, out, "schematic or an extracted layout")


if __name__ == "__main__":
    unittest.main()
