import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import fake_tools

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("power", ROOT / "bench" / "power.py")
power = importlib.util.module_from_spec(specification)
specification.loader.exec_module(power)

# prints what the deck's name asks for: FAKE_<NAME> holds the log text, FAKE_STATUS the exit code
FAKE_NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
eval "printf '%s\\n' \\"\\$FAKE_$deck\\""
exit ${FAKE_STATUS:-0}
"""


class Scratch(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory(prefix="power.")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        tools = fake_tools.install(self.folder, {"ngspice": FAKE_NGSPICE})
        self.environment = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(self.folder),
                            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
                            "PDK_ROOT": "/nokit"}

    def main(self, **logs):
        output, errors = io.StringIO(), io.StringIO()
        fakes = {f"FAKE_{name}": text for name, text in logs.items()}
        with mock.patch.dict(os.environ, self.environment | fakes):
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = power.main()
        return status, output.getvalue(), errors.getvalue()


class Compose(unittest.TestCase):
    def test_core_without_its_blocks(self):
        text = power.compose(power.DECKS["timer_nw"], "/run/header.spice", "/run/cells.spice", {"vdd": "1.08"})
        lines = text.split("\n")
        self.assertEqual(lines[0], "cuatick average power of the timer")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(".subckt cuatick_core VDD VSS EN TEST PHT CLK TRIP", lines)
        self.assertFalse([line for line in lines if "cuatick_bias.spice" in line or "cuatick_timing.spice" in line])

    def test_corner_supply_wins(self):
        lines = power.compose(power.DECKS["timer_nw"], "h", "n", {"vdd": "1.08"}).rstrip("\n").split("\n")
        self.assertEqual(lines[-2:], [".param vdd=1.08", ".end"])
        self.assertLess(lines.index(".param vdd=1.2"), lines.index(".param vdd=1.08"))

    def test_routed_logic_by_absolute_path(self):
        text = power.compose(power.DECKS["logic_nw"], "h", "n", {"vdd": "1.2"})
        self.assertIn(f".include {ROOT / 'build' / 'flow' / 'cuatick_test_routed.spice'}\n", text)


class Main(Scratch):
    def test_sum_of_unequal_parts(self):
        status, output, errors = self.main(timer_nw="timer_nw = 384.5", logic_nw="logic_nw = 48.25")
        self.assertEqual(status, 0, errors)
        self.assertEqual(output, "timer_nw = 384.5000\nlogic_nw = 48.2500\npower_nw = 432.7500\n")

    def test_parts_not_swapped(self):
        status, output, _ = self.main(timer_nw="timer_nw = 40", logic_nw="logic_nw = 400")
        self.assertEqual(status, 0)
        self.assertTrue(output.startswith("timer_nw = 40.0000\nlogic_nw = 400.0000\n"))

    def test_missing_figure(self):
        status, output, errors = self.main(timer_nw="timer_nw = 384.5", logic_nw="no figure here")
        self.assertEqual((status, output), (1, ""))
        self.assertIn("logic_nw: printed 0 times", errors)

    def test_failed_measure(self):
        log = "rise5 failed!\ntimer_nw = 384.5"
        status, output, errors = self.main(timer_nw=log, logic_nw="logic_nw = 48")
        self.assertEqual((status, output), (1, ""))
        self.assertIn("timer_nw: ngspice failed", errors)

    def test_timestep_too_small(self):
        log = "doAnalyses: TRAN:  Timestep too small\ntimer_nw = 384.5"
        status, output, _ = self.main(timer_nw=log, logic_nw="logic_nw = 48")
        self.assertEqual((status, output), (1, ""))

    def test_exit_code(self):
        with mock.patch.dict(os.environ, {"FAKE_STATUS": "1"}):
            status, output, _ = self.main(timer_nw="timer_nw = 384.5", logic_nw="logic_nw = 48")
        self.assertEqual((status, output), (1, ""))

    def test_printed_twice(self):
        status, output, errors = self.main(timer_nw="timer_nw = 384.5\ntimer_nw = 380", logic_nw="logic_nw = 48")
        self.assertEqual((status, output), (1, ""))
        self.assertIn("printed 2 times", errors)

    def test_no_run_folder(self):
        del self.environment["SIGNOFF_DIR"]
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_DIR", None)
            status, output, errors = self.main(timer_nw="timer_nw = 384.5", logic_nw="logic_nw = 48")
        self.assertEqual((status, output), (1, ""))
        self.assertIn("SIGNOFF_DIR", errors)


if __name__ == "__main__":
    unittest.main()
