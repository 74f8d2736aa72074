#!/usr/bin/env python3
"""Slack at the slow and fast corners and the violation count of the routed test logic.

Every figure comes from the flow's final database and GDS, timed and checked afresh here."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/cuatick_test/base"
REPORTS = ROOT / "build/flow/reports/ihp-sg13g2/cuatick_test/base"
SDC = ROOT / "flow/cuatick_test.sdc"

# Liberty and RC scale of each corner. Parasitics are taken at max RC for slow and at min RC for fast,
# about 11% either side of the flow's extraction rules, as signoff takes them for IHP.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

DRC_DECK = "drc/sg13g2_maximal.lydrc"
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")


class Broken(Exception):
    pass


def run(name, command, folder, environment=None):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                          env=dict(os.environ, **(environment or {})))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"^\[ERROR|^Error", log, re.M):
        raise Broken(f"{name} failed, see {name}.log")
    return log


def figures(name, log, names):
    found = {}
    for key, value in FIGURE.findall(log):
        if key in found:
            raise Broken(f"{name}: {key} printed twice")
        found[key] = float(value)
    missing = [key for key in names if key not in found]
    if missing:
        raise Broken(f"{name}: no {', '.join(missing)}")
    return found


def timing(corner, platform, folder):
    library, scale = CORNERS[corner]
    log = run(f"timing_{corner}", ["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "timing.tcl")], folder, {
        "FLOW_CORNER": corner,
        "FLOW_WORK": str(folder),
        "FLOW_ODB": str(RESULTS / "6_final.odb"),
        "FLOW_LIB": str(platform / "lib" / library),
        "FLOW_SDC": str(SDC),
        "FLOW_RCX_RULES": str(platform / "rcx_patterns.rules"),
        "FLOW_RC_FACTOR": str(scale),
    })
    return figures(f"timing_{corner}", log, [f"setup_{corner}_ns", f"hold_{corner}_ns", f"electrical_{corner}"])


def checks(folder):
    log = run("checks", ["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "checks.tcl")], folder,
              {"FLOW_ODB": str(RESULTS / "6_final.odb")})
    found = figures("checks", log, ["placement_errors", "unrouted_nets"])
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        counts = re.findall(rf"\[INFO {code}\] Found (\d+) {kind} violations", log)
        if len(counts) != 1:
            raise Broken(f"checks: the antenna check printed {len(counts)} {kind} counts")
        found[f"antenna_{kind}s"] = int(counts[0])
    return found


def route_drc():
    # the router's own report, which is empty when it ended clean
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise Broken(f"no route DRC report at {report}")
    return len(re.findall(r"(?m)^\s*violation type:", report.read_text()))


def layout_drc(platform, folder):
    report = folder / "drc.lyrdb"
    report.unlink(missing_ok=True)

    # The global density rules are left to the chip's own fill, which a block of this size cannot meet alone.
    log = run("drc", ["klayout", "-zz", "-r", str(platform / DRC_DECK), "-rd", f"in_gds={RESULTS / '6_final.gds'}",
                      "-rd", f"report_file={report}", "-rd", "densityRules=false", "-rd", "threads=1"], folder)
    printed = re.findall(r"(?m)^Number of DRC errors: (\d+)", log)
    if len(printed) != 1 or not report.is_file():
        raise Broken("drc: KLayout printed no count or wrote no report")
    items = len(ElementTree.parse(report).getroot().findall("./items/item"))
    if items != int(printed[0]):
        raise Broken(f"drc: the report holds {items} items against {printed[0]} printed")
    return items


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"

    try:
        for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.gds"):
            if not needed.is_file():
                raise Broken(f"{needed} is missing; run make flow")
        found = {}
        for corner in CORNERS:
            found |= timing(corner, platform, folder)
        found |= checks(folder)
        found["route_drc"] = route_drc()
        found["drc_errors"] = layout_drc(platform, folder)
    except (OSError, ElementTree.ParseError, Broken) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_{corner}_ns = {found[f'{check}_{corner}_ns']:.4f}")
        print(f"slack_{corner}_ns = {min(found[f'setup_{corner}_ns'], found[f'hold_{corner}_ns']):.4f}")
        print(f"electrical_{corner} = {found[f'electrical_{corner}']:.0f}")
    counted = ["route_drc", "drc_errors", "antenna_nets", "antenna_pins", "unrouted_nets", "placement_errors"]
    for name in counted:
        print(f"{name} = {found[name]:.0f}")
    print(f"violations = {sum(found[name] for name in counted):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
