"""Decode the test-mode frame that bench/testmode.spice writes, and compare it with the normal-mode half periods."""

import os
import re
import sys
from pathlib import Path

TCLK_HZ = 16.384e6
COUNT_BITS = 16


def read_events(path):
    """(time, sync, sdo) for every line of an eprint listing of sync then sdo."""
    events = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and re.fullmatch(r"[-+0-9.eE]+", words[0]):
            if not all(re.fullmatch(r"[01][sruz]", word) for word in words[1:]):
                raise ValueError(f"unreadable event line: {line!r}")
            events.append((float(words[0]), words[1][0] == "1", words[2][0] == "1"))
    if not events:
        raise ValueError(f"{path} holds no events")
    return events


def level_at(events, time, column):
    value = None
    for when, *levels in events:
        if when > time:
            break
        value = levels[column]
    return value


def decode_frame(events):
    """NA and NB from the first SYNC window, which must frame exactly 32 TCLK bits."""
    bit_time = 1 / TCLK_HZ
    rises = [when for (when, sync, _), (_, before, _) in zip(events[1:], events) if sync and not before]
    if not rises:
        raise ValueError("SYNC never rose, so no frame came")
    start = rises[0]
    falls = [when for (when, sync, _), (_, before, _) in zip(events[1:], events) if before and not sync and when > start]
    if not falls:
        raise ValueError("SYNC rose but never fell")
    bits = (falls[0] - start) / bit_time
    if abs(bits - 2 * COUNT_BITS) > 0.1:
        raise ValueError(f"SYNC framed {bits:.3f} bits, not {2 * COUNT_BITS}")

    word = 0
    for position in range(2 * COUNT_BITS):
        word = 2 * word + int(level_at(events, start + (position + 0.5) * bit_time, 1))
    return word >> COUNT_BITS, word & (2**COUNT_BITS - 1)


def read_half_periods(log):
    found = dict(re.findall(r"(?m)^(t[01]_us) = ([-+0-9.eE]+)\s*$", Path(log).read_text()))
    if set(found) != {"t0_us", "t1_us"}:
        raise ValueError(f"{log} lacks t0_us or t1_us")
    return float(found["t0_us"]) * 1e-6, float(found["t1_us"]) * 1e-6


def count_error(count_a, count_b, t0, t1):
    """Magnitude of the counted difference against 16 ramps of each phase at TCLK."""
    expected = 16 * TCLK_HZ * (t0 - t1)
    return expected, abs((count_a - count_b) - expected)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        count_a, count_b = decode_frame(read_events(folder / "testmode_events.txt"))
        t0, t1 = read_half_periods(folder / "run.log")
    except (OSError, ValueError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    expected, error = count_error(count_a, count_b, t0, t1)
    print(f"na = {count_a}")
    print(f"nb = {count_b}")
    print(f"count_difference = {count_a - count_b}")
    print(f"expected_difference = {expected:.3f}")
    print(f"count_error = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
