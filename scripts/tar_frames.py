#!/usr/bin/env python3

import argparse
import re
import shlex
import sys

SIGNALS = ("sclk", "sdi", "sen", "rst_n")
UNITS = {"f": 1e-3, "p": 1, "n": 1e3, "u": 1e6, "m": 1e9, "": 1e12}
MIN_EDGE_PS = 1000


class FrameError(Exception):
    pass


def picoseconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise FrameError(f"'{text}' is not a time")
    value = float(match.group(1)) * UNITS[match.group(2)]
    if abs(value - round(value)) > 1e-6:
        raise FrameError(f"'{text}' is finer than 1 ps")
    return round(value)


def parse_event(text):
    # START:WORD[:BITS] writes a frame, START:reset pulses rst_n low
    fields = text.split(":")
    if len(fields) == 2 and fields[1].lower() == "reset":
        return {"start": picoseconds(fields[0]), "reset": True}
    if len(fields) not in (2, 3):
        raise FrameError(f"'{text}' is neither START:WORD[:BITS] nor START:reset")
    try:
        word = int(fields[1], 0)
        bits = int(fields[2]) if len(fields) == 3 else 16
    except ValueError:
        raise FrameError(f"'{text}' has no integer word or bit count")
    if bits < 1 or word < 0 or word >= 1 << bits:
        raise FrameError(f"'{text}': the word does not fit in {bits} bits")
    return {"start": picoseconds(fields[0]), "reset": False, "word": word, "bits": bits}


def levels(events, period, reset_time):
    """Logic level of each input from time 0, as (time_ps, level) steps."""
    steps = {name: [(0, 0)] for name in SIGNALS}
    steps["rst_n"].append((reset_time, 1))
    busy_until = reset_time

    for event in sorted(events, key=lambda item: item["start"]):
        start = event["start"]
        if start < busy_until:
            raise FrameError(f"the event at {start} ps starts before the previous one ends ({busy_until} ps)")

        # rst_n low for two periods
        if event["reset"]:
            steps["rst_n"] += [(start, 0), (start + 2 * period, 1)]
            busy_until = start + 3 * period
            continue

        # One slot a bit, MSB first: data and enable move at the slot start, sclk rises at its middle.
        for slot in range(event["bits"]):
            time = start + slot * period
            bit = (event["word"] >> (event["bits"] - 1 - slot)) & 1
            steps["sdi"].append((time, bit))
            steps["sen"].append((time, 1))
            steps["sclk"] += [(time + period // 2, 1), (time + period, 0)]

        # Frame end: one clock with sen low
        time = start + event["bits"] * period
        steps["sdi"].append((time, 0))
        steps["sen"].append((time, 0))
        steps["sclk"] += [(time + period // 2, 1), (time + period, 0)]
        busy_until = time + 2 * period

    for name in SIGNALS:
        merged = []
        for time, level in steps[name]:
            if merged and merged[-1][1] == level:
                continue
            merged.append((time, level))
        steps[name] = merged
    return steps, busy_until


def pwl(steps, edge, high):
    points = []
    for time, level in steps:
        value = high if level else "0"
        if not points:
            points.append((time, value))
            continue
        points += [(time, "0" if level else high), (time + edge, value)]
    pairs = [f"{time}p {value}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def deck(events, period, edge, reset_time, high, ground, resistance):
    if edge < MIN_EDGE_PS:
        raise FrameError(f"an edge of {edge} ps is faster than the 1 ns floor")
    if period < 8 * edge:
        raise FrameError("the period must be at least eight edges long")
    if reset_time < period:
        raise FrameError("the reset must last at least one period")
    steps, end = levels(events, period, reset_time)
    lines = []
    for name in SIGNALS:
        lines.append(f"v{name} {name}_drive {ground} pwl(\n+ {pwl(steps[name], edge, high)})")
        lines.append(f"r{name} {name}_drive {name} {resistance}")
    lines.append(f".param tar_frames_end={end}p")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="PWL sources that write frames into the test-access register.")
    parser.add_argument("events", nargs="+", help="START:WORD[:BITS] or START:reset, e.g. 2u:0x0013 or 8u:0x000d:15")
    parser.add_argument("--period", default="100n", help="sclk period")
    parser.add_argument("--edge", default="1n", help="rise and fall time of every input")
    parser.add_argument("--reset", default="1u", help="rst_n is low from 0 to this time")
    parser.add_argument("--high", default="{vccd}", help="high level, a number or a parameter expression")
    parser.add_argument("--ground", default="0", help="node that the sources return to")
    parser.add_argument("--resistance", default="1k", help="source resistance of every input")
    parser.add_argument("--output", help="file to write, standard output if absent")
    options = parser.parse_args(argv)
    try:
        events = [parse_event(event) for event in options.events]
        text = deck(events, picoseconds(options.period), picoseconds(options.edge),
                    picoseconds(options.reset), options.high, options.ground, options.resistance)
    except FrameError as error:
        print(f"tar_frames: {error}", file=sys.stderr)
        return 1
    text = f"* Written by scripts/tar_frames.py {shlex.join(argv)}\n" + text

    if options.output:
        with open(options.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
