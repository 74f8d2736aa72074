#!/usr/bin/env python3
"""Tests of the bench decks' measurements on waveforms with known answers,
and the unit tests of the benches' scripts in tests/test_*.py.

usage: python3 tests/measures.py [--keep] [CASE ...]
"""

import argparse
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KEPT = Path("build") / "measures"
MINUTES = 1

KEEP_CARDS = {".param", ".tran", ".save", ".meas", ".measure", ".option", ".options", ".temp", ".func", ".csparam"}
DROP_CARDS = {".include", ".inc", ".lib", ".model", ".ic", ".nodeset", ".global", ".end"}

# the stimulus is analog only, so listings of event nodes (the deck's own XSPICE outputs) have nothing to read
EVENT_COMMANDS = {"eprint", "eprvcd", "edisplay"}

CASE_KEYS = {"name", "bench", "about", "stimulus", "wave", "temp", "expect", "tolerance", "fails", "figures", "shows"}
WAVE_KEYS = {"node", "reference", "name", "kind", "low", "high", "edge_ns", "delay_us", "segments_us", "bits", "bit_ns", "after_us"}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# a measure may add its window (from= to=, at=) after the value
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=.*)?\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|no such variable|no such vector|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open input file|warning from checkvalid|^too (few|many) parameters", re.I)


class CannotRun(Exception):
    pass


# deck

def bench_lines(deck):
    """The title and the measurement part of a bench deck, without its circuit."""
    lines = deck.read_text().split("\n")
    title, body = lines[0], []
    logical = []
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("+") and logical:
            logical[-1][1] += " " + line[1:]
        else:
            logical.append([number, line])

    inside_control = inside_subcircuit = False
    for number, line in logical:
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if inside_control:
            if word not in EVENT_COMMANDS:
                body.append(line)
            inside_control = word != ".endc"
        elif inside_subcircuit:
            inside_subcircuit = word != ".ends"
        elif not word or word.startswith("*"):
            continue
        elif word == ".control":
            body.append(line)
            inside_control = True
        elif word == ".subckt":
            inside_subcircuit = True
        elif word in KEEP_CARDS:
            body.append(line)
        elif word in DROP_CARDS:
            continue
        elif word[0].isalpha():
            continue
        else:
            raise CannotRun(f"{deck.name}: cannot read line {number}: {line.strip()[:60]}")
    if inside_control or inside_subcircuit:
        raise CannotRun(f"{deck.name}: a .control or .subckt block is never closed")
    return title, body


# stimulus

def segments(wave):
    """[(level, seconds)] of a two-level waveform that starts low."""
    if "bits" in wave:
        found = [(0, wave.get("delay_us", 0) * 1e-6)]
        bit = wave["bit_ns"] * 1e-9
        for character in wave["bits"].replace(" ", "").replace("_", ""):
            if character not in "01":
                raise CannotRun(f"wave on {wave['node']}: '{character}' is not a bit")
            found.append((int(character), bit))
        if "after_us" in wave:
            found.append((0, wave["after_us"] * 1e-6))
        return found

    durations = []
    for item in wave["segments_us"]:
        if isinstance(item, dict):
            durations += list(item["each"]) * item["repeat"]
        else:
            durations.append(item)
    durations[0] += wave.get("delay_us", 0)
    return [(index % 2, value * 1e-6) for index, value in enumerate(durations)]


def wave_lines(wave, index):
    """A PWL source for a two-level waveform with finite edges."""
    kind = wave.get("kind", "v")
    name = wave.get("name", f"{kind}wave{index}")
    levels = [str(wave.get("low", 0)), str(wave.get("high", "{vdd}"))]
    edge = wave.get("edge_ns", 5) * 1e-9

    merged = []
    for level, seconds in segments(wave):
        if seconds < 0:
            raise CannotRun(f"wave on {wave['node']}: negative duration")
        if merged and merged[-1][0] == level:
            merged[-1] = (level, merged[-1][1] + seconds)
        elif seconds > 0:
            merged.append((level, seconds))

    if any(seconds <= edge for _, seconds in merged[1:-1]):
        raise CannotRun(f"wave on {wave['node']}: a segment is no longer than its edge")

    points = [(0.0, levels[merged[0][0]])]
    time = 0.0
    for (level, seconds), (following, _) in zip(merged, merged[1:]):
        time += seconds
        points += [(time, levels[level]), (time + edge, levels[following])]

    pairs = [f"{time:.12g} {level}" for time, level in points]
    text = [f"{name} {wave['node']} {wave.get('reference', 0)} pwl("]
    for start in range(0, len(pairs), 8):
        text.append("+ " + " ".join(pairs[start:start + 8]))
    text.append("+ )")
    return text


def build_deck(case):
    deck = ROOT / "bench" / f"{case['bench']}.spice"
    if not deck.is_file():
        raise CannotRun(f"no deck bench/{case['bench']}.spice")
    title, body = bench_lines(deck)

    stimulus = case.get("stimulus", "")
    stimulus = stimulus.split("\n") if isinstance(stimulus, str) else list(stimulus)
    for index, wave in enumerate(case.get("wave", [])):
        stimulus += wave_lines(wave, index)

    control = [line for line in body if line.strip().lower().startswith(".control")]
    start = body.index(control[0]) if control else len(body)
    text = [title, f".temp {case.get('temp', 27)}", *body[:start], *stimulus, *body[start:], ".end"]
    return "\n".join(text) + "\n"


# run

def simulate(deck_text, folder):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CannotRun("ngspice is not on the path")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    command = [ngspice, "-b", "deck.sp"]
    if shutil.which("stdbuf"):
        # without it a message on stderr can land in the middle of a printed number
        command = ["stdbuf", "-oL", *command]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, text=True, errors="replace", timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise CannotRun(f"ngspice ran longer than {MINUTES} minute")
    (folder / "run.log").write_text(done.stdout)
    if done.returncode < 0:
        raise CannotRun(f"ngspice crashed (signal {-done.returncode})")
    return done.stdout, done.returncode


def read_log(text):
    figures, failed, errors = {}, [], []
    for line in text.split("\n"):
        if match := FAILED_MEASURE.match(line):
            failed.append((match[1] or match[2]).lower())
        elif ERROR.search(line):
            errors.append(line.strip())
        elif match := FIGURE.match(line):
            value = match[2]
            number = float(value) if NUMBER.fullmatch(value) else math.nan
            if value.lower() == "failed":
                failed.append(match[1].lower())
            figures.setdefault(match[1].lower(), []).append(number)
    return figures, failed, errors


# judge

def within(value, expected, tolerance):
    if isinstance(tolerance, str) and tolerance.endswith("%"):
        return abs(value - expected) <= abs(expected) * float(tolerance[:-1]) / 100
    return abs(value - expected) <= float(tolerance)


def judge(case, text, returncode):
    figures, failed, errors = read_log(text)
    trouble = [f"measure {name} failed" for name in dict.fromkeys(failed)] + errors

    if case.get("fails"):
        if not re.search(case["shows"], text, re.M):
            return f"the log never shows /{case['shows']}/"
        for name in case["figures"]:
            printed = [value for value in figures.get(name.lower(), []) if not math.isnan(value)]
            if printed and not trouble and returncode == 0:
                return f"{name} = {printed[-1]:g} was printed from a broken input"
        return None

    if trouble:
        return "; ".join(trouble[:2])
    if returncode:
        return f"ngspice exit code {returncode}"
    tolerances = case.get("tolerance", 0)
    for name, expected in case["expect"].items():
        tolerance = tolerances.get(name, 0) if isinstance(tolerances, dict) else tolerances
        values = figures.get(name.lower())
        if not values:
            return f"{name} not printed"
        expected = expected if isinstance(expected, list) else [expected] * len(values)
        if len(values) != len(expected):
            return f"{name} printed {len(values)} times, not {len(expected)}"
        for value, wanted in zip(values, expected):
            if math.isnan(value) or not within(value, wanted, tolerance):
                return f"{name} = {value:g}, not {wanted:g} within {tolerance}"
    return None


def load_cases():
    cases = []
    for path in sorted(CASES.glob("*.toml")):
        with path.open("rb") as handle:
            content = tomllib.load(handle)
        shared = {key: value for key, value in content.items() if key != "case"}
        for case in content.get("case", []):
            merged = shared | case
            if "stimulus" in shared and "stimulus" in case:
                merged["stimulus"] = shared["stimulus"] + "\n" + case["stimulus"]
            merged["wave"] = shared.get("wave", []) + case.get("wave", [])
            merged["name"] = f"{path.stem}.{case['name']}"
            cases.append(merged)
    return cases


def check(case, keep):
    unknown = set(case) - CASE_KEYS
    unknown |= {key for wave in case["wave"] for key in wave if key not in WAVE_KEYS}
    if unknown:
        raise CannotRun(f"unknown keys {', '.join(sorted(unknown))}")
    missing = [key for key in ("bench", "about") if key not in case]
    missing += [] if case.get("fails") else [key for key in ("expect",) if key not in case]
    missing += [key for key in ("shows", "figures") if case.get("fails") and key not in case]
    if missing:
        raise CannotRun(f"the case lacks {', '.join(missing)}")
    deck_text = build_deck(case)
    with tempfile.TemporaryDirectory(prefix="measures.") as scratch:
        text, returncode = simulate(deck_text, Path(scratch))
        if keep:
            target = ROOT / KEPT / case["name"]
            target.mkdir(parents=True, exist_ok=True)
            for name in ("deck.sp", "run.log"):
                shutil.copy(Path(scratch) / name, target / name)
    return judge(case, text, returncode)


# unit tests

def unit_tests():
    """Every test case in tests/test_*.py, a module that fails to load becoming one failing test."""
    found = unittest.TestLoader().discover(str(ROOT / "tests"), pattern="test_*.py", top_level_dir=str(ROOT / "tests"))
    pending, tests = [found], []
    while pending:
        item = pending.pop(0)
        if isinstance(item, unittest.TestSuite):
            pending[:0] = list(item)
        else:
            tests.append(item)
    return tests


def run_unit(test):
    result = unittest.TestResult()
    test.run(result)
    for _, trace in result.errors + result.failures:
        return trace.strip().split("\n")[-1]
    if result.skipped:
        return f"skipped: {result.skipped[0][1]}"
    if result.unexpectedSuccesses:
        return "passed where a failure was expected"
    return None


def main():
    parser = argparse.ArgumentParser(description="tests of the bench decks' measurements and scripts")
    parser.add_argument("names", nargs="*", help="case names or patterns (default: all)")
    parser.add_argument("--keep", action="store_true", help=f"keep each case's deck and log in {KEPT}/")
    arguments = parser.parse_args()

    try:
        cases = load_cases()
    except (tomllib.TOMLDecodeError, KeyError) as error:
        print(f"MISS cases: {error}")
        print("0 passed, 1 failed")
        return 1
    units = unit_tests()
    if arguments.names:
        cases = [case for case in cases if any(fnmatch.fnmatch(case["name"], name) for name in arguments.names)]
        # a module that failed to load stays in, because its tests are unknown
        units = [test for test in units
                 if test.id().startswith("unittest.loader.") or any(fnmatch.fnmatch(test.id(), name) for name in arguments.names)]

    passed = failed = 0
    for test in units:
        why = run_unit(test)
        if why:
            failed += 1
            print(f"MISS {test.id()}: {why}")
        else:
            passed += 1
            print(f"ok {test.id()}")

    for case in cases:
        try:
            why = check(case, arguments.keep)
        except (CannotRun, KeyError, TypeError, ValueError, OSError) as error:
            why = f"cannot run: {error}"
        if why:
            failed += 1
            print(f"MISS {case['name']}: {why}")
        else:
            passed += 1
            print(f"ok {case['name']}")

    if not cases and not units:
        failed += 1
        print("MISS no case found")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
