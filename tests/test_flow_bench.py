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

specification = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow" / "run.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

# prints FAKE_<SCRIPT>[_<CORNER>] and exits with FAKE_STATUS
FAKE_OPENROAD = """#!/bin/sh
for last; do :; done
name=$(basename "$last" .tcl)${FLOW_CORNER:+_$FLOW_CORNER}
eval "printf '%s\\n' \\"\\$FAKE_$name\\""
exit ${FAKE_STATUS:-0}
"""

# writes FAKE_LYRDB to the report file and prints FAKE_DRC
FAKE_KLAYOUT = """#!/bin/sh
for word; do
    case $word in report_file=*) report=${word#report_file=} ;; esac
done
[ -n "${FAKE_LYRDB:-}" ] && printf '%s\\n' "$FAKE_LYRDB" > "$report"
printf '%s\\n' "$FAKE_DRC"
"""

CLEAN = {
    "timing_slow": "setup_slow_ns = 47.6\nhold_slow_ns = 0.39\nelectrical_slow = 0",
    "timing_fast": "setup_fast_ns = 48.2\nhold_fast_ns = 0.13\nelectrical_fast = 0",
    "checks": "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
              "placement_errors = 0\nunrouted_nets = 0",
    "DRC": "Number of DRC errors: 0",
    "LYRDB": "<report-database><items></items></report-database>",
}


def items(count):
    return "<report-database><items>" + "<item><category>'M1.b'</category></item>" * count + "</items></report-database>"


class Bench(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory(prefix="flow_bench.")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        tools = fake_tools.install(self.folder, {"openroad": FAKE_OPENROAD, "klayout": FAKE_KLAYOUT})

        self.results = self.folder / "results"
        self.reports = self.folder / "reports"
        self.results.mkdir()
        self.reports.mkdir()
        for name in ("6_final.odb", "6_final.gds"):
            (self.results / name).write_text("")
        (self.reports / "5_route_drc.rpt").write_text("")
        for name, value in (("RESULTS", self.results), ("REPORTS", self.reports)):
            patch = mock.patch.object(bench, name, value)
            patch.start()
            self.addCleanup(patch.stop)

        self.environment = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(self.folder / "run"),
                            "FLOW_HOME": "/noflow"}

    def main(self, **changes):
        output, errors = io.StringIO(), io.StringIO()
        fakes = {f"FAKE_{name}": text for name, text in (CLEAN | changes).items()}
        with mock.patch.dict(os.environ, self.environment | fakes):
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = bench.main()
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        return status, figures, errors.getvalue()

    def test_clean_layout(self):
        status, figures, errors = self.main()
        self.assertEqual(status, 0, errors)
        self.assertEqual((figures["slack_slow_ns"], figures["slack_fast_ns"]), ("0.3900", "0.1300"))
        self.assertEqual(figures["violations"], "0")

    def test_setup_is_the_worse(self):
        status, figures, _ = self.main(timing_fast="setup_fast_ns = -0.5\nhold_fast_ns = 0.13\nelectrical_fast = 0")
        self.assertEqual((status, figures["slack_fast_ns"]), (0, "-0.5000"))

    def test_violations_add_up(self):
        (self.reports / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\nviolation type: Cut spacing\n")
        checks = CLEAN["checks"].replace("Found 0 net", "Found 1 net").replace("unrouted_nets = 0", "unrouted_nets = 2")
        status, figures, _ = self.main(checks=checks, DRC="Number of DRC errors: 3", LYRDB=items(3))
        self.assertEqual(status, 0)
        self.assertEqual((figures["route_drc"], figures["drc_errors"], figures["antenna_nets"]), ("2", "3", "1"))
        self.assertEqual(figures["violations"], "8")

    def test_missing_hold(self):
        status, figures, errors = self.main(timing_slow="setup_slow_ns = 47.6\nelectrical_slow = 0")
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("no hold_slow_ns", errors)

    def test_openroad_fails(self):
        with mock.patch.dict(os.environ, {"FAKE_STATUS": "1"}):
            status, figures, errors = self.main()
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("timing_slow failed", errors)

    def test_error_in_log(self):
        status, figures, _ = self.main(checks=CLEAN["checks"] + "\n[ERROR ODB-0001] cannot read")
        self.assertEqual((status, figures), (1, {}))

    def test_no_antenna_count(self):
        status, figures, errors = self.main(checks="placement_errors = 0\nunrouted_nets = 0")
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("antenna", errors)

    def test_no_route_report(self):
        (self.reports / "5_route_drc.rpt").unlink()
        status, figures, errors = self.main()
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("route DRC report", errors)

    def test_drc_report_missing(self):
        status, figures, _ = self.main(LYRDB="")
        self.assertEqual((status, figures), (1, {}))

    def test_drc_count_disagrees(self):
        status, figures, errors = self.main(DRC="Number of DRC errors: 2", LYRDB=items(1))
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("1 items against 2", errors)

    def test_no_layout(self):
        (self.results / "6_final.odb").unlink()
        status, figures, errors = self.main()
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("make flow", errors)


if __name__ == "__main__":
    unittest.main()
