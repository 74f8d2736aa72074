#!/usr/bin/env python3
"""Average power with the test logic in reset: the timer and the logic run as two transients and are summed.

The logic is the routed netlist from the flow (build/flow). Its cells slow every time point of a transient,
and their inputs are static in normal mode, so the logic gets a short transient of its own instead of sharing the timer's."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_bench import compose, environment, write_spiceinit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"timer_nw": ROOT / "bench" / "power.spice", "logic_nw": ROOT / "bench" / "power_logic.spice"}
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?\s*$|no such vector", re.I | re.M)


def simulate(name, text, folder):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, errors="replace",
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or TROUBLE.search(log):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    values = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
    if len(values) != 1:
        raise RuntimeError(f"{name}: printed {len(values)} times")
    return float(values[0])


def main():
    try:
        folder, header, netlist, vdd, kit = environment()
    except KeyError as missing:
        print(f"power: {missing} is not set", file=sys.stderr)
        return 1
    write_spiceinit(folder, kit)

    try:
        timer = simulate("timer_nw", compose(DECKS["timer_nw"], header, netlist, {"vdd": vdd}), folder)
        logic = simulate("logic_nw", compose(DECKS["logic_nw"], header, kit / STANDARD_CELLS, {"vdd": vdd}), folder)
    except (OSError, RuntimeError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"timer_nw = {timer:.4f}")
    print(f"logic_nw = {logic:.4f}")
    print(f"power_nw = {timer + logic:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
