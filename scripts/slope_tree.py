#!/usr/bin/env python3
"""Types out the slope trim's tap ladder and switch tree of bgr_core, which cells/bgr_core.spice
holds between its SLOPE TAPS markers. Run with --check to compare the cell with this output."""

import argparse
import sys

BITS = 6
TAPS = 1 << BITS
LADDER = "sky130_fd_pr__res_high_po w=0.69 l=1"
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
BEGIN = "* SLOPE TAPS (typed out by scripts/slope_tree.py)"
END = "* END OF SLOPE TAPS"


def tap(index):
    return f"sl{index}"


def node(level, index):
    """Output of pair index at tree level (1 at the taps); the root is vref."""
    return "vref" if level == BITS else f"st{level}_{index}"


def lines():
    out = [BEGIN]
    for index in range(TAPS):
        upper = "top" if index == TAPS - 1 else tap(index + 1)
        out.append(f"xrl_{index + 1} {tap(index)} {upper} vss {LADDER}")
    for level in range(1, BITS + 1):
        inputs = [tap(i) for i in range(TAPS)] if level == 1 else \
            [node(level - 1, i) for i in range(TAPS >> (level - 1))]
        bit = level - 1
        for index in range(len(inputs) // 2):
            out.append(f"xsw{level}_{2 * index} {node(level, index)} tap{bit}b {inputs[2 * index]} vss {SWITCH}")
            out.append(f"xsw{level}_{2 * index + 1} {node(level, index)} tap{bit} {inputs[2 * index + 1]} vss {SWITCH}")
    out.append(END)
    return out


def section(text):
    rows = text.splitlines()
    try:
        first = rows.index(BEGIN)
        last = rows.index(END)
    except ValueError:
        raise SystemExit("the cell has no slope tap section")
    return rows[first:last + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", metavar="CELL", help="compare the section of CELL with this output")
    args = parser.parse_args(argv)
    if args.check:
        with open(args.check) as handle:
            if section(handle.read()) != lines():
                print(f"{args.check}: the slope tap section differs from scripts/slope_tree.py", file=sys.stderr)
                return 1
        return 0
    print("\n".join(lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
