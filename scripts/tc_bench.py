#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
import solver  # noqa: E402

COLUMNS = ["v(vref)", "v(xdut.vg)", "v(xdut.xea.out)", "v(vdda)"]


def tc_figures(table):
    """The tc rows' figures from a sweep with M6 on: box TC, lowest vg, lowest output of the folded
    cascode and its least headroom under vdda."""
    outputs = table["v(xdut.xea.out)"]
    return [("tc_ppm", figures.box_tc_ppm(table["temp-sweep"], table["v(vref)"])),
            ("vg_min_v", min(table["v(xdut.vg)"])), ("amp_out_min_v", min(outputs)),
            ("amp_top_v", min(top - out for top, out in zip(table["v(vdda)"], outputs)))]


def main():
    circuit = None
    try:
        folder = solver.environment("SIGNOFF_DIR")
        with open(solver.environment("SIGNOFF_HEADER")) as handle:
            header = handle.read()
        log = open(os.path.join(folder, "tc.log"), "w")
        circuit = solver.Circuit(folder, header, solver.environment("SIGNOFF_NETLIST"), os.getcwd(), log, {})
        # Only the points that the figures need: the extremes of VREF, the lowest vg, the lowest and
        # highest output of the folded cascode, each refined from a 10 C grid to the 5 C one.
        table = solver.sweep(circuit, solver.number("SIGNOFF_VDD"), solver.number("SIGNOFF_VCCD"), COLUMNS, refine=True,
                             extremes=[("v(xdut.xea.out)", max)])
        results = tc_figures(table)
    except (solver.SolverError, figures.FigureError, OSError) as error:
        print(f"tc bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if circuit is not None:
            circuit.close()
            circuit.log.close()
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
