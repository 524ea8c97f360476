#!/usr/bin/env python3
# Tests of scripts/stress.py

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "stress.py")
CASES = os.path.join(ROOT, "tests", "cases", "stress")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import stress  # noqa: E402


def run(devices, raw):
    """Run the script on one listing and one raw file: exit status, stdout, figures, worst line."""
    result = subprocess.run([sys.executable, SCRIPT, "--devices", devices, "--raw", raw],
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    worst = re.search(r"^stress: worst (.*)$", result.stdout, re.MULTILINE)
    return result.returncode, result.stdout + result.stderr, figures, worst.group(1) if worst else ""


def case(name):
    return os.path.join(CASES, name)


class Stress(unittest.TestCase):

    def setUp(self):
        print(f"stress test: {self._testMethodName}", flush=True)

    def check(self, devices, raw, volts, device, pair, time_us):
        status, output, figures, worst = run(devices, raw)
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["stress_v"], volts, delta=0.002, msg=output)
        self.assertAlmostEqual(figures["stress_time_us"], time_us, delta=1e-4, msg=output)
        self.assertEqual(worst.split()[:2], [device, pair], output)
        print(f"  {worst}", flush=True)
        return output

    def test_boosted_switch_passes(self):
        # Simulate the small deck: its gate is 3.0 V above the substrate, its oxide sees 1.75 V
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed, so the boosted-switch case cannot run")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(case("boost.sp"), folder)
            simulation = subprocess.run(["ngspice", "-b", "boost.sp"], cwd=folder,
                                        capture_output=True, text=True)
            self.assertEqual(simulation.returncode, 0, simulation.stdout + simulation.stderr)
            devices = os.path.join(folder, "stress_devices.txt")
            raw = os.path.join(folder, "stress.raw")
            output = self.check(devices, raw, 1.75, "xsw.xm", "Vgs", 0.006)
            self.assertIn("0 devices above 1.98 V", output)
            names, data = stress.read_raw(raw)
            self.assertGreater(data[:, names.index("v(gate)")].max(), 2.99)

            # Cut the binary raw file short: it must fail, not give a figure
            with open(raw, "rb") as whole:
                body = whole.read()
            with open(raw, "wb") as cut:
                cut.write(body[:len(body) - 100])
            status, output, figures, _ = run(devices, raw)
            self.assertNotEqual(status, 0, output)
            self.assertNotIn("stress_v", figures, output)
            print("  binary raw cut short: refused", flush=True)

    def test_planted_overstress_is_named(self):
        output = self.check(case("overstress.lst"), case("overstress.raw"),
                            2.10, "xadc.xcdn.xmshn", "Vgs", 1.5)
        self.assertIn("1 devices above 1.98 V", output)
        self.assertIn("over: xadc.xcdn.xmshn  Vgs 2.1000 V at 1.5000 us", output)

    def test_worst_in_both_orders(self):
        # Listed worst first and worst last; values swapped between devices and between times.
        # order_first.lst has a deck title beginning with m, which is no device.
        for listing in ("order_first.lst", "order_last.lst"):
            self.check(case(listing), case("order.raw"), 1.85, "xb", "Vds", 0.002)
            self.check(case(listing), case("order_swap.raw"), 1.85, "xa", "Vds", 0.001)
        status, output, _, _ = run(case("order_last.lst"), case("order.raw"))
        self.assertIn("xa  Vgd 1.6000 V at 0.0010 us", output)

    def test_missing_or_garbled_input_fails(self):
        broken = [
            ("missing listing", case("absent.lst"), case("overstress.raw")),
            ("missing raw file", case("overstress.lst"), case("absent.raw")),
            ("listing with no MOS", case("nomos.lst"), case("overstress.raw")),
            ("node not in the raw file", case("badnode.lst"), case("overstress.raw")),
            ("raw file cut short", case("overstress.lst"), case("short.raw")),
            ("value not a number", case("overstress.lst"), case("nan.raw")),
            ("log in place of a raw file", case("overstress.lst"), case("garbled.raw")),
        ]
        for label, devices, raw in broken:
            status, output, figures, _ = run(devices, raw)
            self.assertNotEqual(status, 0, f"{label}: {output}")
            self.assertNotIn("stress_v", figures, f"{label}: {output}")
            print(f"  {label}: refused", flush=True)


if __name__ == "__main__":
    unittest.main(verbosity=2)
