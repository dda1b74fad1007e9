#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mc_summary import TC_BOUNDS, SAMPLE, SummaryError, column, read_figures, read_samples, statistics  # noqa: E402
from trim_bench import (SLOPE_CODES, SLOPE_PER_STEP_MV, SLOPE_TABLE, SLOPE_TARGET, STEP_TARGET_MV,  # noqa: E402
                        BenchError, code_from_ratios)

CORNER = re.compile(r"^\*\s*(\w+)\s+sample\s+\d+\s*$")
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
# signoff heads the cells file so when it simulates an extracted bgr_core: its own extraction, or the
# project's (the cell's extracted key, which carries the R4 heads)
EXTRACTED = ("* bgr_core, extracted by Magic", "* bgr_core, extracted by the project")
TYPICAL_FIGURES = ("tc_untrimmed_ppm", "vref_v", "step0_mv", "ratio0")
# Grids of the tuning: the slope target, and its change for each mV of knee step left over.
TARGET_GRID = [-0.130 + 0.0005 * index for index in range(81)]
PER_STEP_GRID = [-0.010 + 0.0025 * index for index in range(9)]
DEAD_BANDS_MV = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5)


# PER-DIE TABLE
def code_text(value):
    return f"{value:+.0f}" if value else "0"


# figure, heading, format
TABLE = (
    ("tc_untrimmed_ppm", "TC at code 0", "{:.2f}".format),
    ("code", "Knee, one insertion", code_text),
    ("tc_ppm", "TC, one insertion", "{:.2f}".format),
    ("knee2", "Knee, two insertions", code_text),
    ("slope2", "Slope code", code_text),
    ("tc2_ppm", "TC, two insertions", "{:.2f}".format),
    ("step0_mv", "Step at code 0 (mV)", "{:.2f}".format),
    ("chop_mv", "Chop step (mV)", "{:+.2f}".format),
    ("slope_m6off_uv_k", "Slope, M6 off (uV/K)", "{:+.1f}".format),
    ("best_slope", "Best slope code", code_text),
    ("tc_best_ppm", "TC at best", "{:.2f}".format),
)
CODE_FIGURES = ("code", "knee2", "slope2", "best_slope")
TC_FIGURES = (
    ("tc_untrimmed_ppm", "at code 0"),
    ("tc_ppm", "one insertion"),
    ("tc2_ppm", "two insertions"),
    ("tc_best_ppm", "best slope code at the two-insertion knee"),
)
VREF_FIGURES = (("vref_v", "at code 0"), ("vref1_v", "one insertion"), ("vref2_v", "two insertions"))


def tc_row(label, values):
    mean, sigma, _, largest = statistics(values)
    return (label, f"{mean:.2f}", f"{sigma:.2f}", f"{largest:.2f}",
            *(str(sum(value > bound for value in values)) for bound in TC_BOUNDS))


def vref_row(label, values):
    mean, sigma, low, high = statistics(values)
    return (label, f"{mean:.5f}", f"{sigma * 1e3:.2f}", f"{3 * sigma / mean * 100:.2f}", f"{low:.4f} to {high:.4f}")


def codes(samples, name):
    values = column(samples, name)
    if any(value != int(value) for value in values):
        raise SummaryError(f"{name} is not a code")
    return [int(value) for value in values]


def worse_count(samples, name):
    values = column(samples, name)
    if any(value not in (0, 1) for value in values):
        raise SummaryError(f"{name} is not 0 or 1")
    return int(sum(values))


# RUN FOLDERS
def sample_folders(folder):
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise SummaryError(f"{folder}: {error.strerror}")
    folders = {}
    for name in names:
        match = SAMPLE.search(name)
        if match:
            folders[int(match.group(1))] = os.path.join(folder, name)
    return folders


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}")


def one_match(path, pattern, lines):
    found = [match.group(1) for match in map(pattern.match, (line.strip() for line in lines)) if match]
    if len(found) != 1:
        raise SummaryError(f"{path}: {len(found)} lines match {pattern.pattern}, not one")
    return found[0]


def run_conditions(sample):
    """The corner and core of one sample folder, from the header and cells that signoff wrote."""
    header = os.path.join(sample, "header.spice")
    lines = read_lines(header)
    corner = (one_match(header, CORNER, lines[:1]), one_match(header, VDD, lines), one_match(header, TEMP, lines))
    cells = os.path.join(sample, "cells.spice")
    text = read_lines(cells)
    if any(marker in text for marker in EXTRACTED):
        core = "extracted"
    elif any(line.lower().startswith(".subckt bgr_core ") for line in text):
        core = "schematic"
    else:
        raise SummaryError(f"{cells}: no bgr_core")
    return corner, core


def seed_text(seeds):
    ordered = sorted(seeds)
    if ordered == list(range(ordered[0], ordered[-1] + 1)):
        return f"{ordered[0]} to {ordered[-1]}"
    return ", ".join(str(seed) for seed in ordered)


def read_slope_table(path):
    """The TC of every slope code at the chosen knee code, as the study wrote it."""
    table = {}
    for number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        try:
            code, tc = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise SummaryError(f"{path}:{number}: not a code and a TC")
        if len(fields) != 2 or not math.isfinite(tc):
            raise SummaryError(f"{path}:{number}: not a code and a TC")
        table[code] = tc
    if sorted(table) != list(range(SLOPE_CODES[0], SLOPE_CODES[1] + 1)):
        raise SummaryError(f"{path}: not every slope code")
    return table


def read_study(folder, count):
    """Figures, seeds, slope tables and run conditions of every sample; all samples must share their
    conditions and have their own seeds."""
    samples = read_samples(folder)
    if len(samples) != count:
        raise SummaryError(f"{folder}: {len(samples)} samples, not {count}")
    folders = sample_folders(folder)
    conditions = {number: run_conditions(folders[number]) for number in sorted(samples)}
    seeds = dict(zip(sorted(samples), codes(samples, "seed")))
    if len(set(seeds.values())) != len(seeds):
        raise SummaryError(f"{folder}: samples share a seed")
    shared = set(conditions.values())
    if len(shared) != 1:
        raise SummaryError(f"{folder}: the samples ran at different corners or on different cores")
    (corner, core), = shared
    tables = {number: read_slope_table(os.path.join(folders[number], SLOPE_TABLE)) for number in samples}
    return samples, seeds, tables, corner, core


def read_typical(folder):
    figures = read_figures(os.path.join(folder, "command.log"))
    missing = [name for name in TYPICAL_FIGURES if name not in figures]
    if missing:
        raise SummaryError(f"{folder}: the nominal die gave no {', '.join(missing)}")
    return figures


# TUNING
def chosen_slope(figures, target, per_step):
    """The slope code that the two-insertion flow chooses with the given constants, from the ratios
    at the two codes read and the step left over at the chosen knee code."""
    wanted = target + per_step * (figures["step2_mv"] - STEP_TARGET_MV)
    try:
        return code_from_ratios(figures["ratio_bottom"], figures["ratio_top"], wanted)
    except BenchError as error:
        raise SummaryError(str(error))


def outcome(samples, tables, target, per_step):
    """Largest and mean TC over the dies with the given constants of the two-insertion flow."""
    tcs = [tables[number][chosen_slope(samples[number], target, per_step)[0]] for number in sorted(samples)]
    return max(tcs), sum(tcs) / len(tcs)


def tune(samples, tables):
    """The slope target and its change with the knee step left over that give the lowest largest TC
    over the dies, the mean breaking ties."""
    best = None
    for target in TARGET_GRID:
        for per_step in PER_STEP_GRID:
            largest, mean = outcome(samples, tables, target, per_step)
            key = (round(largest, 2), mean)
            if best is None or key < best[0]:
                best = (key, target, per_step)
    return best[1], best[2]


def dead_band(samples, band):
    """Mean TC of the one-insertion flow, and the dies it makes worse, when code 0 is kept for a step at
    code 0 within band of the target."""
    tcs, worse = [], 0
    for number in sorted(samples):
        figures = samples[number]
        keep = abs(figures["step0_mv"] - STEP_TARGET_MV) <= band
        tc = figures["tc_untrimmed_ppm"] if keep else figures["tc_ppm"]
        tcs.append(tc)
        worse += tc > figures["tc_untrimmed_ppm"]
    return sum(tcs) / len(tcs), max(tcs), worse


# DOCUMENT
def markdown(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(row) + " |" for row in rows[1:]]
    return lines


def document(samples, seeds, tables, corner, core, typical, command, set_name):
    for name, _, _ in TABLE:
        column(samples, name)
    for name in CODE_FIGURES:
        codes(samples, name)
    rows = [["Seed"] + [heading for _, heading, _ in TABLE]]
    for number in sorted(samples, key=seeds.get):
        rows.append([str(seeds[number])] + [form(samples[number][name]) for name, _, form in TABLE])
    tc_rows = [("TC", "Mean", "Sigma", "Largest", f"Over {TC_BOUNDS[0]:g}", f"Over {TC_BOUNDS[1]:g}")]
    tc_rows += [tc_row(label, column(samples, name)) for name, label in TC_FIGURES]
    vref_rows = [("VREF at 27 C", "Mean (V)", "Sigma (mV)", "3 sigma (%)", "Range (V)")]
    vref_rows += [vref_row(label, column(samples, name)) for name, label in VREF_FIGURES]
    exact = column(samples, "slope2_exact")
    exact_mean, exact_sigma, _, _ = statistics(exact)
    chop_mean, chop_sigma, chop_low, chop_high = statistics(column(samples, "chop_mv"))
    steps = [samples[number]["step2_mv"] - STEP_TARGET_MV for number in sorted(samples)]
    largest, mean = outcome(samples, tables, SLOPE_TARGET, SLOPE_PER_STEP_MV)
    target, per_step = tune(samples, tables)
    tuned_largest, tuned_mean = outcome(samples, tables, target, per_step)
    bands = [("Band (mV)", "Mean TC", "Largest TC", "Dies made worse")]
    bands += [(f"{band:g}", f"{m:.2f}", f"{big:.2f}", str(w)) for band, (m, big, w) in
              ((band, dead_band(samples, band)) for band in DEAD_BANDS_MV)]
    name, vdd, temp = corner

    lines = [f"Written by `make trim-study`, which ran `{command}` on the {core} core, "
             f"the {set_name} dies (seeds {seed_text(seeds.values())}), corner {name} ({vdd} V, {temp} C).", "",
             "# Trim flows over the Monte Carlo, per die", "",
             "Every die runs both written procedures, the one-insertion flow at 85 C and the two-insertion flow at "
             "85 C and 25 C, both at 3.3 V, then its TC is swept at the corner for each. TC figures are box-method, "
             "-40 to 105 C, in ppm/C. The m6off and chop steps are read at the test pin at 85 C, and the slope with "
             "M6 off is the straight line through VREF over a sweep at code 0. The best slope code is the one of "
             "lowest TC at the knee code that the two-insertion flow chose.", ""]
    lines += markdown(rows)
    lines += ["", "## Summary", ""]
    lines += markdown(tc_rows)
    lines += ["", f"The one-insertion flow makes {worse_count(samples, 'worse1')} of {len(samples)} dies worse than "
              f"at code 0, the two-insertion flow {worse_count(samples, 'worse2')}. Knee codes of the one-insertion "
              f"flow run from {code_text(min(codes(samples, 'code')))} to {code_text(max(codes(samples, 'code')))}, "
              f"slope codes from {code_text(min(codes(samples, 'slope2')))} to "
              f"{code_text(max(codes(samples, 'slope2')))}. Before rounding, the slope code has a mean of "
              f"{exact_mean:+.1f} and a sigma of {exact_sigma:.1f}, so four sigma reach "
              f"{exact_mean - 4 * exact_sigma:+.1f} to {exact_mean + 4 * exact_sigma:+.1f} against a range of "
              f"{SLOPE_CODES[0]} to {SLOPE_CODES[1]}.", ""]
    lines += markdown(vref_rows)
    lines += ["", "## Constants", "",
              f"The nominal die (no draws) at code 0 has a TC of {typical['tc_untrimmed_ppm']:.2f} ppm/C, VREF of "
              f"{typical['vref_v']:.5f} V at 27 C, an m6off step of {typical['step0_mv']:.3f} mV at 85 C and a slope "
              f"ratio of {typical['ratio0']:.4f}. The procedures ran with a step target of {STEP_TARGET_MV:g} mV, a "
              f"slope target of {SLOPE_TARGET:g} and {SLOPE_PER_STEP_MV:g} a mV of step left over.", "",
              f"With these constants the two-insertion flow gives {largest:.2f} ppm/C at most and {mean:.2f} on "
              f"average over these dies, from the TC of every slope code at each die's knee code. The grid search "
              f"over the slope target and its change with the step left over finds {target:.4f} and "
              f"{per_step:g} a mV, for {tuned_largest:.2f} ppm/C at most and {tuned_mean:.2f} on average. The "
              f"step left over at the knee code runs from {min(steps):+.2f} to {max(steps):+.2f} mV.", "",
              f"The chop step at 85 C has a mean of {chop_mean:+.2f} mV and a sigma of {chop_sigma:.2f} mV, from "
              f"{chop_low:+.2f} to {chop_high:+.2f} mV.", "",
              "A dead band around the step target, inside which the one-insertion flow keeps code 0, gives:", ""]
    lines += markdown(bands)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="per-die table of the trim flows and the constants they suggest")
    parser.add_argument("folder", help="the bench's run folder, holding NAME_sample_N folders")
    parser.add_argument("--typical", required=True, help="the nominal die's run folder")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples run")
    parser.add_argument("--command", required=True, help="the signoff command that ran the samples")
    parser.add_argument("--set", required=True, choices=("tuning", "judging"), help="which dies ran")
    parser.add_argument("--out", required=True, help="the table to write")
    args = parser.parse_args(argv)
    try:
        typical = read_typical(args.typical)
        samples, seeds, tables, corner, core = read_study(args.folder, args.samples)
        text = document(samples, seeds, tables, corner, core, typical, args.command, args.set)
    except SummaryError as error:
        print(f"trim study failed: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
