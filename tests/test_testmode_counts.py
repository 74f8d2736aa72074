import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("testmode_counts", ROOT / "bench" / "testmode_counts.py")
testmode_counts = importlib.util.module_from_spec(specification)
specification.loader.exec_module(testmode_counts)

BIT = 1 / 16.384e6
FRAME_START = 945.1609121e-6
NA, NB = 4017, 3990

HEADER = "\n**** Results Data ****\n\nTime or Step\nsync_digital\nsdo_digital\n\n\n"
TRAILER = ("\n\n\n**** Messages ****\n\n\n**** Statistics ****\n\n"
           "Operating point analog/event alternations:  1\nTransient analysis load calls:              186781\n")


def frame_rows(words, sync_bits=32):
    """(time, sync, sdo) rows at every change, with SYNC high for sync_bits bit times (None: never falls)."""
    bits = "".join(f"{word:016b}" for word in words)
    ends = [FRAME_START + index * BIT for index in range(len(bits) + 1)]
    if sync_bits is not None:
        ends.append(FRAME_START + sync_bits * BIT)

    rows = [(0.0, "0", "0")]
    for time in sorted(set(ends)):
        position = round((time - FRAME_START) / BIT)
        sync = "1" if sync_bits is None or position < sync_bits else "0"
        sdo = bits[position] if position < len(bits) else "0"
        if (sync, sdo) != rows[-1][1:]:
            rows.append((time, sync, sdo))
    return rows


def listing(rows, strength="s"):
    lines = [f"{time:.9e}    {sync}{strength}    {sdo}{strength}" for time, sync, sdo in rows]
    return HEADER + "\n".join(lines) + TRAILER


def log(t0_us=15.3, t1_us=15.2):
    lines = ["No. of Data Rows : 33801", "rise7               =  2.040025e-04"]
    lines += [f"t0_us = {t0_us}"] if t0_us is not None else []
    lines += [f"t1_us = {t1_us}"] if t1_us is not None else []
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


class Files(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory(prefix="testmode_counts.")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def write(self, events=None, run_log=None):
        if events is not None:
            (self.folder / "testmode_events.txt").write_text(events)
        if run_log is not None:
            (self.folder / "run.log").write_text(run_log)

    def decode(self, events):
        self.write(events=events)
        return testmode_counts.decode_frame(testmode_counts.read_events(self.folder / "testmode_events.txt"))

    def main(self):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}):
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = testmode_counts.main()
        return status, output.getvalue(), errors.getvalue()


class Frame(Files):
    def test_phase0_longer(self):
        self.assertEqual(self.decode(listing(frame_rows([NA, NB]))), (NA, NB))
        expected, error = testmode_counts.count_error(NA, NB, 15.3e-6, 15.2e-6)
        self.assertAlmostEqual(expected, 26.2144, places=6)
        self.assertAlmostEqual(error, 0.7856, places=6)

    def test_phase1_longer(self):
        self.assertEqual(self.decode(listing(frame_rows([NB, NA]))), (NB, NA))
        expected, error = testmode_counts.count_error(NB, NA, 15.2e-6, 15.3e-6)
        self.assertAlmostEqual(expected, -26.2144, places=6)
        self.assertAlmostEqual(error, 0.7856, places=6)

    def test_bit_order(self):
        self.assertEqual(self.decode(listing(frame_rows([0x8001, 0x0002]))), (0x8001, 0x0002))

    def test_strengths(self):
        rows = frame_rows([NA, NB])
        self.assertEqual(self.decode(listing(rows, strength="r")), (NA, NB))
        first = listing(rows).replace("0.000000000e+00    0s    0s", "0.000000000e+00    0u    0s")
        self.assertEqual(self.decode(first), (NA, NB))

    def test_swapped_order_is_caught(self):
        count_a, count_b = self.decode(listing(frame_rows([NB, NA])))
        _, error = testmode_counts.count_error(count_a, count_b, 15.3e-6, 15.2e-6)
        _, right = testmode_counts.count_error(NA, NB, 15.3e-6, 15.2e-6)
        self.assertAlmostEqual(error, 53.2144, places=6)
        self.assertLess(right, 3)
        self.assertGreater(error, 3)


class Error(unittest.TestCase):
    def test_short_count_is_a_magnitude(self):
        _, error = testmode_counts.count_error(4012, 3990, 15.3e-6, 15.2e-6)
        self.assertAlmostEqual(error, 4.2144, places=6)

    def test_opposite_sign_is_a_magnitude(self):
        expected, error = testmode_counts.count_error(3990, 4017, 15.3e-6, 15.2e-6)
        self.assertAlmostEqual(expected, 26.2144, places=6)
        self.assertAlmostEqual(error, 53.2144, places=6)


class Broken(Files):
    def test_sync_31_bits(self):
        with self.assertRaisesRegex(ValueError, "framed 31.000 bits"):
            self.decode(listing(frame_rows([NA, NB], sync_bits=31)))

    def test_sync_33_bits(self):
        with self.assertRaisesRegex(ValueError, "framed 33.000 bits"):
            self.decode(listing(frame_rows([NA, NB], sync_bits=33)))

    def test_no_sync(self):
        rows = [(time, "0", sdo) for time, _, sdo in frame_rows([NA, NB])]
        with self.assertRaisesRegex(ValueError, "never rose"):
            self.decode(listing(rows))

    def test_sync_never_falls(self):
        with self.assertRaisesRegex(ValueError, "never fell"):
            self.decode(listing(frame_rows([NA, NB], sync_bits=None)))

    def test_unknown_value(self):
        rows = frame_rows([NA, NB])
        time = f"{rows[5][0]:.9e}"
        events = listing(rows).replace(f"{time}    1s    {rows[5][2]}s", f"{time}    1s    Us")
        self.assertIn("Us", events)
        with self.assertRaisesRegex(ValueError, "unreadable"):
            self.decode(events)

    def test_no_events(self):
        with self.assertRaisesRegex(ValueError, "no events"):
            self.decode(HEADER + TRAILER)

    def test_missing_t0(self):
        self.write(run_log=log(t0_us=None))
        with self.assertRaisesRegex(ValueError, "lacks t0_us"):
            testmode_counts.read_half_periods(self.folder / "run.log")

    def test_empty_t0(self):
        self.write(run_log=log().replace("t0_us = 15.3", "t0_us = "))
        with self.assertRaisesRegex(ValueError, "lacks t0_us"):
            testmode_counts.read_half_periods(self.folder / "run.log")


class Main(Files):
    def test_passes(self):
        self.write(listing(frame_rows([NA, NB])), log())
        status, output, errors = self.main()
        self.assertEqual(status, 0, errors)
        for line in ("na = 4017", "nb = 3990", "count_difference = 27", "expected_difference = 26.214", "count_error = 0.786"):
            self.assertIn(line + "\n", output)

    def test_no_events_file(self):
        self.write(run_log=log())
        status, output, errors = self.main()
        self.assertEqual((status, output), (1, ""))
        self.assertIn("testmode_events.txt", errors)

    def test_no_log(self):
        self.write(events=listing(frame_rows([NA, NB])))
        status, output, errors = self.main()
        self.assertEqual((status, output), (1, ""))
        self.assertIn("run.log", errors)

    def test_missing_t1(self):
        self.write(listing(frame_rows([NA, NB])), log(t1_us=None))
        status, output, errors = self.main()
        self.assertEqual((status, output), (1, ""))
        self.assertIn("lacks t0_us or t1_us", errors)

    def test_bad_framing(self):
        self.write(listing(frame_rows([NA, NB], sync_bits=33)), log())
        status, output, errors = self.main()
        self.assertEqual((status, output), (1, ""))
        self.assertIn("SYNC framed 33.000 bits", errors)

    def test_unknown_value(self):
        self.write(listing(frame_rows([NA, NB])).replace("0s\n", "Us\n", 1), log())
        status, output, errors = self.main()
        self.assertEqual((status, output), (1, ""))
        self.assertIn("unreadable event line", errors)


if __name__ == "__main__":
    unittest.main()
