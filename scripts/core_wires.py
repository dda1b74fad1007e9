#!/usr/bin/env python3
"""What the drawn core's wiring adds at DC beyond the netlist that the benches simulate: bgr_core alone, with
vg swept to the balance of rb against qe1 (as benches/core.sp), once on Magic's resistance extraction and once
on the simulated extraction (capacitance only, with the R4 heads carried), at three temperatures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

TEMPS = (-40.0, 27.0, 105.0)
VDD = 3.3
SPAN_C = 145.0
TIMEOUT_S = 3600


class WiresError(Exception):
    pass


def core_subckt(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WiresError(f"{path}: {error.strerror}")
    match = re.search(r"^\.subckt bgr_core .*?^\.ends bgr_core", text, re.M | re.S)
    if not match:
        raise WiresError(f"{path}: no .subckt bgr_core")
    return match.group(0)


def deck(netlist, temp):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiresError("PDK_ROOT is not set")
    return "\n".join([
        "* bgr_core balance",
        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".option klu",
        f".temp {temp:g}",
        netlist,
        f"vsup vdda 0 {VDD}",
        "vgate vg 0 1.5",
        "xcore vdda 0 vg 0 0 0 vref vbe vptat 0 vdda 0 vdda 0 0 0 0 vdda",
        "+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 bgr_core",
        ".control",
        "dc vgate 2.8 0.3 -0.01",
        "meas dc vg_balance find v(vg) when v(xcore.rb)=v(xcore.qe1) cross=1",
        "meas dc vref_balance find v(vref) when v(xcore.rb)=v(xcore.qe1) cross=1",
        "echo \"balance $&vg_balance $&vref_balance\"",
        ".endc",
        ".end",
    ]) + "\n"


def parse_balance(text):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("balance ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise WiresError("the run printed no balance")
    try:
        gate, vref = (float(value) for value in found[0])
    except ValueError:
        raise WiresError(f"cannot read the balance '{' '.join(found[0])}'")
    figures.check_valid("VREF at the balance", [vref])
    return gate, vref


def balance(netlist, temp, folder):
    path = os.path.join(folder, f"core_{temp:g}.sp")
    with open(path, "w") as handle:
        handle.write(deck(netlist, temp))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WiresError(f"ngspice ran past {TIMEOUT_S} s at {temp:g} C")
    if result.returncode != 0:
        raise WiresError(f"ngspice exited {result.returncode} at {temp:g} C")
    return parse_balance(result.stdout)


def residual(simulated, wired):
    """VREF of the wired core less the simulated one at each temperature, and the box-TC change that the
    difference alone could make (its range over VREF and the 145 C span)."""
    if sorted(simulated) != sorted(wired) or len(simulated) < 2:
        raise WiresError("the two runs cover different temperatures")
    delta = {temp: wired[temp][1] - simulated[temp][1] for temp in simulated}
    vref = sum(value[1] for value in simulated.values()) / len(simulated)
    tc = (max(delta.values()) - min(delta.values())) / vref / SPAN_C * 1e6
    return delta, tc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wired", help="Magic's netlist of bgr_core with wire resistance")
    parser.add_argument("simulated", help="the netlist that the benches simulate")
    args = parser.parse_args(argv)
    try:
        netlists = {"simulated": core_subckt(args.simulated), "wired": core_subckt(args.wired)}
        runs = {}
        with tempfile.TemporaryDirectory() as folder:
            for name, netlist in netlists.items():
                runs[name] = {temp: balance(netlist, temp, folder) for temp in TEMPS}
        delta, tc = residual(runs["simulated"], runs["wired"])
    except (WiresError, figures.FigureError) as error:
        print(f"core_wires: {error}", file=sys.stderr)
        return 1
    print("temp_c vg_simulated_v vg_wired_v vref_simulated_v vref_wired_v vref_delta_mv")
    for temp in TEMPS:
        (gate_s, vref_s), (gate_w, vref_w) = runs["simulated"][temp], runs["wired"][temp]
        print(f"{temp:g} {gate_s:.5f} {gate_w:.5f} {vref_s:.6f} {vref_w:.6f} {delta[temp] * 1e3:+.3f}")
    print(f"tc_change_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
