#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
TC_BOUNDS = (25.0, 40.0)
# The production test's window of the chop step at 85 C, set on the tuning dies (doc/trim.md).
CHOP_WINDOW_MV = 80.0


class SummaryError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines that a bench printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{path}: {name} is not a number ({text})")
        if math.isnan(value) or math.isinf(value):
            raise SummaryError(f"{path}: {name} is {text}")
        figures[name] = value
    return figures


def read_samples(folder, log="command.log"):
    """Figures of every sample folder (NAME_sample_N) under folder, by sample number."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise SummaryError(f"{folder}: {error.strerror}")
    samples = {}
    for name in names:
        match = SAMPLE.search(name)
        if match:
            samples[int(match.group(1))] = read_figures(os.path.join(folder, name, log))
    if not samples:
        raise SummaryError(f"{folder}: no sample folders")
    expected = set(range(1, max(samples) + 1))
    if set(samples) != expected:
        raise SummaryError(f"{folder}: samples {sorted(expected - set(samples))} are missing")
    return samples


def statistics(values):
    if len(values) < 2:
        raise SummaryError("fewer than two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def column(samples, name):
    missing = [number for number, figures in sorted(samples.items()) if name not in figures]
    if missing:
        raise SummaryError(f"{name} is missing from samples {missing}")
    return [samples[number][name] for number in sorted(samples)]


def tc_line(label, values):
    mean, sigma, _, largest = statistics(values)
    over = [sum(value > bound for value in values) for bound in TC_BOUNDS]
    return (f"{label}: mean {mean:.2f}, sigma {sigma:.2f}, largest {largest:.2f} ppm/C, "
            f"over {TC_BOUNDS[0]:g}: {over[0]}, over {TC_BOUNDS[1]:g}: {over[1]} of {len(values)}")


def vref_line(label, values):
    mean, sigma, low, high = statistics(values)
    return (f"VREF at 27 C, {label}: mean {mean:.5f} V, sigma {sigma * 1e3:.2f} mV, "
            f"3 sigma {3 * sigma / mean * 100:.2f} %, {low:.5f} to {high:.5f} V")


def count_line(samples, name, label):
    values = column(samples, name)
    if any(value not in (0, 1) for value in values):
        raise SummaryError(f"{name} is not 0 or 1")
    return f"{label}: {int(sum(values))} of {len(values)}"


def summary(samples):
    lines = []
    names = set.union(*(set(figures) for figures in samples.values()))
    if "tc_untrimmed_ppm" in names:
        lines.append(tc_line("box TC at code 0", column(samples, "tc_untrimmed_ppm")))
    if "tc_ppm" in names:
        lines.append(tc_line("box TC after the one-insertion flow", column(samples, "tc_ppm")))
        codes = column(samples, "code")
        lines.append(f"knee codes of the one-insertion flow: {int(min(codes))} to {int(max(codes))}")
        lines.append(count_line(samples, "worse1", "dies that the one-insertion flow makes worse than at code 0"))
    if "tc2_ppm" in names:
        lines.append(tc_line("box TC after the two-insertion flow", column(samples, "tc2_ppm")))
        knees, slopes = column(samples, "knee2"), column(samples, "slope2")
        lines.append(f"codes of the two-insertion flow: knee {int(min(knees))} to {int(max(knees))}, "
                     f"slope {int(min(slopes))} to {int(max(slopes))}")
        lines.append(count_line(samples, "worse2", "dies that the two-insertion flow makes worse than at code 0"))
        lines.append(count_line(samples, "slope_check_failures", "dies whose check reading leaves the slope line"))
    if "tc2_off_ppm" in names:
        lines.append(tc_line("box TC after the two-insertion flow, insertions 1 C off",
                             column(samples, "tc2_off_ppm")))
    for name, label in (("vref_v", "code 0"), ("vref1_v", "one-insertion flow"), ("vref2_v", "two-insertion flow")):
        if name in names:
            lines.append(vref_line(label, column(samples, name)))
    if "chop_mv" in names:
        chops = column(samples, "chop_mv")
        mean, sigma, low, high = statistics(chops)
        outside = sum(abs(value) > CHOP_WINDOW_MV for value in chops)
        lines.append(f"chop step at 85 C: mean {mean:+.2f} mV, sigma {sigma:.2f} mV, {low:+.2f} to {high:+.2f} mV, "
                     f"{outside} of {len(chops)} outside the window of +-{CHOP_WINDOW_MV:g} mV")
    for name, label in (("generic_po_ohm", "res_generic_po unit"), ("high_po_ohm", "res_high_po unit")):
        if name in names:
            mean, sigma, _, _ = statistics(column(samples, name))
            lines.append(f"{label} at 27 C: mean {mean:.1f} Ohm, sigma {sigma / mean * 100:.2f} %")
    if not lines:
        raise SummaryError("no figure of the trim bench in the samples")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistics of a Monte Carlo of the trim bench")
    parser.add_argument("folder", help="the bench's run folder, holding NAME_sample_N folders")
    args = parser.parse_args(argv)
    try:
        lines = summary(read_samples(args.folder))
    except SummaryError as error:
        print(f"mc summary failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
