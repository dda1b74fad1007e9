#!/usr/bin/env python3
"""Resistor-pair study: R4 and R1 (with R2 and R3) from the kit's poly resistors, box TC of VREF."""

import os
import re
import shutil
import subprocess
import sys

# sheet resistance (ohm/sq) and temperature coefficient (ppm/K) from the kit's models
MATERIALS = {
    "res_generic_po": (48.2, 892),
    "res_high_po": (325.0, 514),
    "res_xhigh_po": (2000.0, -2470),
}
CELLS = ["bgr_bias", "bgr_core", "bgr_ea", "bgr_mux", "bgr_buf", "bgr_ls"]
UNIT_R1 = 6100.0   # one of the three R1 units (and each R2, R3 unit)
UNIT_R4 = 320e3 / 62   # one of the 62 units of each R4 copy
CORNERS = ["tt", "ss_cold", "ff_hot"]


def size(material, resistance, width):
    sheet = MATERIALS[material][0]
    return width, round(resistance / sheet * width, 2)


def variant(core, r4, r1):
    width4, length4 = size(r4, UNIT_R4, 1.0)
    width1, length1 = size(r1, UNIT_R1, 2.0)
    # res_generic_po has two terminals; the other materials add the substrate
    body = "" if r4 == "res_generic_po" else "vss "
    core = re.sub(r"^(xr4[abc]_\d+ \S+ \S+) sky130_fd_pr__res_generic_po w=1 l=107.53$",
                  lambda match: f"{match.group(1)} {body}sky130_fd_pr__{r4} w={width4} l={length4}", core, flags=re.M)
    core = re.sub(r"sky130_fd_pr__res_high_po w=2 l=36.7",
                  f"sky130_fd_pr__{r1} w={width1} l={length1}", core)
    return core


def main():
    root = os.getcwd()
    out = os.path.join(root, "build", "study")
    shutil.rmtree(out, ignore_errors=True)
    core = open(os.path.join(root, "cells", "bgr_core.spice")).read()
    if len(re.findall(r"^xr4[abc]_\d+ .*res_generic_po w=1 l=107.53$", core, flags=re.M)) != 186 \
            or "res_high_po w=2 l=36.7" not in core:
        print("resistor_study: bgr_core no longer holds the baseline resistors", file=sys.stderr)
        return 1
    pairs = [(r4, r1) for r4 in MATERIALS for r1 in MATERIALS if MATERIALS[r4][1] > MATERIALS[r1][1]]
    rows = []
    for r4, r1 in pairs:
        name = f"{r4}_{r1}"
        folder = os.path.join(out, name)
        os.makedirs(folder)
        for cell in CELLS:
            shutil.copy(os.path.join(root, "cells", f"{cell}.spice"), folder)
        with open(os.path.join(folder, "bgr_core.spice"), "w") as handle:
            handle.write(variant(core, r4, r1))
        config = os.path.join(folder, "study.toml")
        with open(config, "w") as handle:
            handle.write('include = "signoff/bgr.limits.toml"\n[library]\n')
            handle.write(f"cells = {CELLS!r}\n".replace("'", '"'))
            handle.write(f'schematic = "build/study/{name}/{{cell}}.spice"\n')
            handle.write('[[bench]]\nname = "tc"\ndeck = "benches/tc.sp"\npost = "python3 scripts/figures.py tc"\n')
        for corner in CORNERS:
            result = subprocess.run(["signoff", "sim", config, "tc", "--corner", corner],
                                    capture_output=True, text=True, timeout=900)
            match = re.search(r"\btc_ppm=([0-9.eE+-]+)", result.stdout)
            figure = f"{float(match.group(1)):.1f}" if match else "no value"
            if not match:
                print(result.stdout + result.stderr, file=sys.stderr)
            rows.append((r4, r1, corner, figure))
            print(f"R4 {r4}, R1 {r1}, {corner}: tc_ppm {figure}", flush=True)
    with open(os.path.join(out, "results.md"), "w") as handle:
        handle.write("| R4 | R1, R2, R3 | corner | box TC (ppm/C) |\n|---|---|---|---|\n")
        for row in rows:
            handle.write("| " + " | ".join(row) + " |\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
