#!/usr/bin/env python3
"""Figures of the test-path benches, computed from the tables that the decks write."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, in_run, phase_margin_deg, read_table  # noqa: E402

# BUFFER
BUFFER_LEVELS = ("0.45", "1.28")
BUFFER_TEMPS = ("-40", "27", "105")
LEVEL_TOLERANCE = 0.01   # V, tap against the bench's level
FOLLOW_TOLERANCE = 0.02  # V, a live buffer follows its input this closely


def operating_point(path, columns):
    table = read_table(path, columns)
    if len(table[columns[0]]) != 1:
        raise FigureError(f"{path}: expected one operating point")
    return {name: values[0] for name, values in table.items()}


def loop_from_closed(closed):
    # unity feedback: H = L / (1 + L)
    if closed == 1:
        raise FigureError("closed-loop gain of exactly 1 leaves the loop gain undefined")
    return closed / (1 - closed)


def buffer_case_pm(level, deg):
    point = operating_point(in_run(f"op_{level}_{deg}.txt"), ["v(tap)", "v(test)"])
    if abs(point["v(tap)"] - float(level)) > LEVEL_TOLERANCE:
        raise FigureError(f"tap at {point['v(tap)']:.4f} V, expected {level} V ({deg} C)")
    if abs(point["v(test)"] - point["v(tap)"]) > FOLLOW_TOLERANCE:
        raise FigureError(f"pin at {point['v(test)']:.4f} V does not follow the tap at {level} V ({deg} C)")
    table = read_table(in_run(f"h_{level}_{deg}.txt"), ["frequency", "h_re", "h_im"])
    gains = [loop_from_closed(complex(re, im)) for re, im in zip(table["h_re"], table["h_im"])]
    return phase_margin_deg(table["frequency"], gains)


def buffer_figures():
    margins = {(level, deg): buffer_case_pm(level, deg) for level in BUFFER_LEVELS for deg in BUFFER_TEMPS}
    worst_case = min(margins, key=margins.get)
    figures = [("pm_deg", margins[worst_case])]
    figures += [(f"pm_{level.replace('.', 'v')}_{deg.replace('-', 'm')}c_deg", value)
                for (level, deg), value in margins.items()]
    return figures


# TEST PATH
# a tap is judged only where the core runs and the tap lies where it belongs
TAPS = {"vref": ("v(vref)", (1.0, 1.4)), "vbe": ("v(xdut.vbe)", (0.35, 0.95)), "vptat": ("v(xdut.vptat)", (0.5, 1.3))}
TESTPATH_TEMPS = ("-40", "27", "105")


def tap_error_mv(select, deg):
    columns = ["v(test)"] + [column for column, _ in TAPS.values()]
    point = operating_point(in_run(f"tp_{select}_{deg}.txt"), columns)
    vref = point["v(vref)"]
    low, high = TAPS["vref"][1]
    if not low <= vref <= high:
        raise FigureError(f"VREF {vref:.4f} V leaves {low} to {high} V with {select} selected ({deg} C)")
    column, (low, high) = TAPS[select]
    tapped = point[column]
    if not low <= tapped <= high:
        raise FigureError(f"{select} at {tapped:.4f} V leaves {low} to {high} V ({deg} C)")
    return (point["v(test)"] - tapped) * 1e3


def testpath_figures():
    errors = {(select, deg): tap_error_mv(select, deg) for select in TAPS for deg in TESTPATH_TEMPS}
    worst_case = max(errors, key=lambda case: abs(errors[case]))
    figures = [("error_mv", abs(errors[worst_case]))]
    figures += [(f"error_{select}_{deg.replace('-', 'm')}c_mv", value) for (select, deg), value in errors.items()]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["buffer", "testpath"])
    args = parser.parse_args(argv)
    try:
        figures = buffer_figures() if args.bench == "buffer" else testpath_figures()
    except FigureError as error:
        print(f"testpath_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
